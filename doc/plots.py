# linquad datasheet plots
#
# Generates doc/response.png, doc/lag_code.png, doc/mismatch.png and doc/drift.png from the run folders
# that `signoff run signoff/linquad.toml` leaves in build/signoff/linquad/spec (make plots).

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from linquad import measure  # noqa: E402
from linquad.drift import STEPS  # noqa: E402

CORNERS = ("typ", "slow", "fast", "slow_hot", "fast_cold")
RANGES = {0: "500 kHz", 1: "2 MHz"}
FREQUENCIES = {0: 500e3, 1: 2e6}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class PlotError(RuntimeError):
    pass


def figures(log):
    """Figures a bench printed, by name, in order."""
    if not log.is_file():
        raise PlotError(f"{log} does not exist; run signoff run signoff/linquad.toml first")
    found = {}
    for name, value in FIGURE.findall(log.read_text(errors="replace")):
        found.setdefault(name, []).append(float(value))
    return found


def transfer(path):
    frequencies, real, imaginary = measure.read_wrdata(path, 2)
    return frequencies, real + 1j * imaginary


def response(run, target):
    """Magnitude and lag against frequency at the trimmed code, both ranges, every corner."""
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex="col")
    for range_, label in RANGES.items():
        for corner in CORNERS:
            folder = run / "trim" / corner
            code = int(figures(folder / "command.log")["code"][range_])
            frequencies, values = transfer(folder / f"sweep{range_}_ac.txt")
            ratio = frequencies / FREQUENCIES[range_]
            axes[0, range_].semilogx(ratio, 20 * np.log10(np.abs(values)), label=f"{corner}, code {code}")
            axes[1, range_].semilogx(ratio, measure.ac_lag_deg(values), label=corner)
        axes[0, range_].set_title(f"range {range_}, f = {label}")
        axes[0, range_].set_ylabel("gain (dB)")
        axes[1, range_].set_ylabel("lag (deg)")
        axes[1, range_].set_xlabel("frequency / f")
        axes[1, range_].axhspan(86, 94, color="0.9")
        axes[0, range_].legend(fontsize=7)
        for axis in axes[:, range_]:
            axis.grid(True, which="both", linewidth=0.3)
            axis.set_xticks([0.2, 0.5, 1, 2, 3])
            axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
            axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def lag_code(run, target):
    """Lag at f against code, both ranges, every corner."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    for range_, label in RANGES.items():
        for corner in CORNERS:
            folder = run / "trim" / corner
            lags = [measure.ac_lag_deg(transfer(folder / f"search{range_}_ac{code}.txt")[1][0]) for code in range(16)]
            axes[range_].plot(range(16), lags, marker=".", label=corner)
        axes[range_].axhspan(86, 94, color="0.9")
        axes[range_].set_title(f"range {range_}, {label}")
        axes[range_].set_xlabel("CODE")
        axes[range_].grid(True, linewidth=0.3)
    axes[0].set_ylabel("lag at f (deg)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def mismatch(run, target):
    """Histogram of the lag at mid code over the mismatch samples at slow."""
    samples = sorted((run / "mismatch").glob("slow_sample_*"))
    if not samples:
        raise PlotError(f"no mismatch samples in {run / 'mismatch'}")
    values = {"phase_low_deg": [], "phase_high_deg": []}
    for sample in samples:
        found = figures(sample / "run.log")
        for name in values:
            if name not in found:
                raise PlotError(f"{sample / 'run.log'} prints no {name}")
            values[name].append(found[name][0])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for (name, lags), label in zip(values.items(), RANGES.values()):
        lags = np.array(lags)
        axis.hist(lags, bins=12, alpha=0.6, label=f"{label}: mean {lags.mean():.2f}, sigma {lags.std(ddof=1):.2f} deg")
    axis.set_xlabel("lag at f, code 8 (deg)")
    axis.set_ylabel("samples")
    axis.set_title(f"slow corner, {len(samples)} mismatch samples")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def drift(run, target):
    """Lag at f against temperature at the code trimmed at the typical corner and 27 C."""
    folder = run / "drift" / "typ"
    found = figures(folder / "command.log")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for range_, label in RANGES.items():
        lags = [measure.ac_lag_deg(transfer(folder / f"drift{range_}_t{index}.txt")[1][0])
                for index in range(len(STEPS))]
        code = int(found["code"][range_])
        axis.plot(STEPS, lags, marker=".", label=f"{label}, code {code}")
    axis.axhspan(86, 94, color="0.9")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("lag at f (deg)")
    axis.set_title("typical corner, code trimmed at 27 C")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/linquad/spec"
    try:
        for name, plot in (("response", response), ("lag_code", lag_code), ("mismatch", mismatch), ("drift", drift)):
            target = ROOT / "doc" / f"{name}.png"
            print(f"plots: drawing {target.name} from {run}", flush=True)
            plot(run, target)
    except (PlotError, measure.MeasurementError, OSError, KeyError, IndexError) as error:
        sys.exit(f"plots: failed: {error!r}")


if __name__ == "__main__":
    main()
