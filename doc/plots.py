# linquad datasheet plots

import argparse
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
from linquad.hold import SUPPLIES as HOLD_SUPPLIES, TEMPERATURES as HOLD_TEMPERATURES  # noqa: E402

CONFIG = "signoff/linquad.toml"
CORNERS = ("typ", "slow", "fast", "slow_hot", "fast_cold")
RANGES = {0: "500 kHz", 1: "2 MHz"}
FREQUENCIES = {0: 500e3, 1: 2e6}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
AT = re.compile(r"^(\w+?)_temp_[-\d.]+_vdd_[\d.]+$")
DPI = 90
CAPTION_INCHES = 0.4


class PlotError(RuntimeError):
    pass


class Run:
    """A run folder of signoff, and the command that made it, for the captions."""

    def __init__(self, folder, command):
        self.spec = folder / "spec"
        if not self.spec.is_dir():
            raise PlotError(f"{folder} holds no spec/ folder of a signoff sim or signoff run")
        self.command = command or self.guess_command(folder)

    def guess_command(self, folder):
        if (folder / "report.json").is_file():
            return f"signoff run {CONFIG}"
        benches = sorted(path.name for path in self.spec.iterdir() if path.is_dir())
        command = f"signoff sim {CONFIG} {' '.join(benches)}"
        found = {tuple(self.corners(bench)) for bench in benches}
        return command + f" --corner {','.join(found.pop())}" if len(found) == 1 else command

    def bench(self, name):
        folder = self.spec / name
        if not folder.is_dir():
            raise PlotError(f"{self.spec} holds no {name} run; add {name} to the benches of signoff sim")
        return folder

    def folders(self, name):
        """Run folders of a bench by corner, a list of samples for each."""
        found = {}
        for path in self.bench(name).iterdir():
            sample = SAMPLE.match(path.name) or AT.match(path.name)
            corner = sample[1] if sample else path.name
            if path.is_dir() and corner in CORNERS:
                found.setdefault(corner, []).append(path)
        if not found:
            raise PlotError(f"{self.bench(name)} holds no corner of the {name} bench")
        return found

    def corners(self, name):
        """Corners of a bench found in the run, in the order of the specification."""
        found = self.folders(name)
        return [corner for corner in CORNERS if corner in found]

    def caption(self, figure, text):
        text = f"{text}.\nRun: {self.command}. Drawn by doc/plots.py."
        figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def figures(log):
    """Figures a bench printed, by name, in order."""
    if not log.is_file():
        raise PlotError(f"{log} does not exist")
    found = {}
    for name, value in FIGURE.findall(log.read_text(errors="replace")):
        found.setdefault(name, []).append(float(value))
    return found


def transfer(path):
    frequencies, real, imaginary = measure.read_wrdata(path, 2)
    return frequencies, real + 1j * imaginary


def listed(corners):
    return corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]


def save(figure, target):
    figure.tight_layout(rect=(0, CAPTION_INCHES / figure.get_figheight(), 1, 1))
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def response(run, target):
    """Magnitude and lag against frequency at the trimmed code, both ranges, every corner found."""
    corners = run.corners("trim")
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.8), sharex="col")
    for range_, label in RANGES.items():
        for corner in corners:
            folder = run.bench("trim") / corner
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
    run.caption(figure, f"Trim bench, AC sweep at the trimmed code, {listed(corners)}")
    save(figure, target)


def lag_code(run, target):
    """Lag at f against code, both ranges, every corner found."""
    corners = run.corners("trim")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), sharey=True)
    for range_, label in RANGES.items():
        for corner in corners:
            folder = run.bench("trim") / corner
            lags = [measure.ac_lag_deg(transfer(folder / f"search{range_}_ac{code}.txt")[1][0]) for code in range(16)]
            axes[range_].plot(range(16), lags, marker=".", label=corner)
        axes[range_].axhspan(86, 94, color="0.9")
        axes[range_].set_title(f"range {range_}, {label}")
        axes[range_].set_xlabel("CODE")
        axes[range_].set_xticks(range(16))
        axes[range_].grid(True, linewidth=0.3)
    axes[0].set_ylabel("lag at f (deg)")
    axes[1].legend(fontsize=7)
    run.caption(figure, f"Trim bench, code search, {listed(corners)}")
    save(figure, target)


def mismatch(run, target):
    """Histograms of the lag at mid code over the mismatch samples, one panel a range, one row a corner."""
    samples = {}
    for corner, folders in run.folders("mismatch").items():
        samples[corner] = [folder for folder in folders if SAMPLE.match(folder.name)]
    corners = [corner for corner in CORNERS if samples.get(corner)]
    if not corners:
        raise PlotError(f"no mismatch samples in {run.bench('mismatch')}")

    figure, axes = plt.subplots(len(corners), 2, figsize=(8, 0.4 + 2.8 * len(corners)), squeeze=False)
    for row, corner in enumerate(corners):
        lags = {"phase_low_deg": [], "phase_high_deg": []}
        for sample in samples[corner]:
            found = figures(sample / "run.log")
            for name in lags:
                if name not in found:
                    raise PlotError(f"{sample / 'run.log'} prints no {name}")
                lags[name].append(found[name][0])
        for axis, (name, values), label in zip(axes[row], lags.items(), RANGES.values()):
            values = np.array(values)
            mean, sigma = values.mean(), values.std(ddof=1)
            axis.hist(values, bins=12, color="C0" if name == "phase_low_deg" else "C1")
            axis.axvline(mean, color="k", linewidth=0.8)
            axis.set_title(f"{label}, {corner}: mean {mean:.2f} deg, sigma {sigma:.2f} deg", fontsize=9)
            axis.set_xlabel("lag at f, code 8 (deg)")
            axis.set_ylabel("samples")
            axis.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    count = sum(len(samples[corner]) for corner in corners)
    run.caption(figure, f"Mismatch bench, {count} fixed-seed samples at {listed(corners)}")
    save(figure, target)


def drift(run, target):
    """Lag at f against temperature at the code trimmed at the typical corner and 27 °C."""
    folder = run.bench("drift") / "typ"
    found = figures(folder / "command.log")
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for range_, label in RANGES.items():
        lags = [measure.ac_lag_deg(transfer(folder / f"drift{range_}_t{index}.txt")[1][0])
                for index in range(len(STEPS))]
        code = int(found["code"][range_])
        axis.plot(STEPS, lags, marker=".", label=f"{label}, code {code}")
    axis.axhspan(86, 94, color="0.9")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("lag at f (deg)")
    axis.set_title("typ, code trimmed at 27 °C", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    run.caption(figure, "Drift bench, typ")
    save(figure, target)


def hold(run, target):
    """Tracking mode: lag at f against temperature with the code trimmed once at 27 °C and 1.2 V."""
    folders = run.folders("hold_track")
    corners = run.corners("hold_track")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axis, (range_, label) in zip(axes, RANGES.items()):
        for corner in corners:
            folder = folders[corner][0]
            found = figures(folder / "command.log")
            code = int(found["code"][range_])
            lags = np.array([measure.ac_lag_deg(transfer(folder / f"hold{range_}_ac{index}.txt")[1][0])
                             for index in range(len(HOLD_SUPPLIES) * len(HOLD_TEMPERATURES))])
            lags = lags.reshape(len(HOLD_SUPPLIES), len(HOLD_TEMPERATURES))
            middle = HOLD_SUPPLIES.index(1.2)
            line, = axis.plot(HOLD_TEMPERATURES, lags[middle], marker=".", label=f"{corner}, code {code}")
            axis.fill_between(HOLD_TEMPERATURES, lags.min(axis=0), lags.max(axis=0), color=line.get_color(), alpha=0.35, linewidth=0)
        axis.axhspan(86, 94, color="0.9", zorder=0)
        axis.set_xlabel("temperature (°C)")
        axis.set_title(label, fontsize=10)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("lag at f (deg)")
    run.caption(figure, "Hold bench in the tracking mode, trimmed at 27 °C and 1.2 V, with the line at 1.2 V and a band over 1.08 to 1.32 V")
    save(figure, target)


def main():
    parser = argparse.ArgumentParser(description="Draw response.png, lag_code.png, mismatch.png, drift.png and hold.png "
                                     "into doc/ from the corners and samples found in a signoff run folder.")
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build/plots",
                        help="the run's folder, the --out of signoff sim (default build/plots)")
    parser.add_argument("--run", help="the command that made the folder, for the captions")
    parser.add_argument("--into", type=Path, default=ROOT / "doc", help="folder for the pictures (default doc)")
    args = parser.parse_args()
    try:
        run = Run(args.folder, args.run)
        plots = (("response", response), ("lag_code", lag_code), ("mismatch", mismatch), ("drift", drift),
                 ("hold", hold))
        for name, plot in plots:
            target = args.into / f"{name}.png"
            print(f"plots: drawing {target.name} from {run.spec}", flush=True)
            plot(run, target)
    except (PlotError, measure.MeasurementError, OSError, KeyError, IndexError) as error:
        sys.exit(f"plots: failed: {error}")


if __name__ == "__main__":
    main()
