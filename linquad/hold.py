# linquad one-trim hold bench

import sys

from . import drift, measure, ngspice, trim
from . import supply as supply_bench
from .measure import MeasurementError
from .ngspice import SimulationError
from .trim import TrimError

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, -20, 0, 27, 50, 85)


def progress(text):
    print(f"hold: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def lags_at(corner, range_, code, trim_temperature):
    """Return {(supply, temperature): lag at f} for code over SUPPLIES and TEMPERATURES, from one ngspice run."""
    frequency = trim.FREQUENCIES[range_]
    control, points = [], []
    for supply in SUPPLIES:
        # Set the supply first, because reset restores the deck's .temp
        label = f"op{len(points)}"
        control += [f"alterparam vdd={supply}", "reset", "op",
                    f"wrdata {{{label}}} v(vdd) v(code0) v(code1) v(code2) v(code3)"]
        for temperature in TEMPERATURES:
            points.append((supply, temperature))
            control += [
                f"option temp={temperature}",
                f"ac lin 1 {frequency:g} {frequency:g}",
                f"let hr = real({trim.TRANSFER})",
                f"let hi = imag({trim.TRANSFER})",
                f"wrdata {{ac{len(points) - 1}}} hr hi",
            ]
    checks = [f"op{index * len(TEMPERATURES)}" for index in range(len(SUPPLIES))]
    outputs = checks + [f"ac{index}" for index in range(len(points))]
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": code}
    name = f"hold{range_}"
    paths = corner.simulate(name, f"hold, range {range_}, code {code}", params, control, outputs)

    # Check the supply, the pins and the temperature of every analysis, so a lost setting can't pass
    for supply, check in zip(SUPPLIES, checks):
        supply_bench.check_point(name, paths[check], supply, code)
    seen = drift.analysis_temperatures((corner.folder / f"{name}.log").read_text(errors="replace"))
    expected = [trim_temperature, *TEMPERATURES] * len(SUPPLIES)
    if seen != expected:
        raise TrimError(f"{name}: analyses ran at {seen} C, not {expected} C")

    lags = {}
    for index, point in enumerate(points):
        _, real, imaginary = measure.read_wrdata(paths[f"ac{index}"], 2)
        lags[point] = float(measure.ac_lag_deg(complex(real[0], imaginary[0])))
    return lags


def main():
    try:
        corner = trim.Corner()
        trim_temperature = corner.temperature
        progress(f"{corner.mode} mode")
        ngspice.write_spiceinit(corner.folder)

        for range_, frequency in trim.FREQUENCIES.items():
            # trim once at the corner's own temperature and supply
            progress(f"corner {corner.name}, range {range_}, code search at {frequency / 1e3:g} kHz, "
                     f"{trim_temperature:g} C and {corner.vdd:g} V")
            code, trimmed_lags, *_ = trim.trimmed_code(corner, range_)
            figure("range", range_)
            figure("code", code)
            progress(f"range {range_} trims to code {code}, {trimmed_lags[code]:.2f} deg")

            # hold the code over the supply and temperature ranges
            lags = lags_at(corner, range_, code, trim_temperature)
            for supply in SUPPLIES:
                progress(f"range {range_} lag in deg at {supply:g} V: "
                         + ", ".join(f"{temperature:g} C {lags[supply, temperature]:.2f}" for temperature in TEMPERATURES))
            for lag in lags.values():
                figure("lag_deg", lag)
            figure("lag_min_deg", min(lags.values()))
            figure("lag_max_deg", max(lags.values()))
    except (TrimError, SimulationError, MeasurementError) as error:
        sys.exit(f"hold: failed: {error}")


if __name__ == "__main__":
    main()
