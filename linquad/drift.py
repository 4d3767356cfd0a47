# linquad temperature drift bench

import math
import re
import sys

from . import measure, ngspice, trim
from .measure import MeasurementError
from .ngspice import SimulationError
from .trim import TrimError

COLD = -40
HOT = 85
STEPS = (-40, -20, 0, 10, 20, 30, 40, 50, 60, 85)
WINDOW_DEG = (86.0, 94.0)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def progress(text):
    print(f"drift: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def analysis_temperatures(log):
    return [float(value) for value in TEMPERATURE_LINE.findall(log)]


def lags_at(corner, range_, code, trim_temperature):
    """Return the lag at f for code at every temperature of STEPS, from one ngspice run."""
    frequency = trim.FREQUENCIES[range_]
    control = list(trim.OPERATING_POINT)
    labels = [f"t{index}" for index in range(len(STEPS))]
    for label, temperature in zip(labels, STEPS):
        # Set the temperature with no reset after it, because reset restores the deck's .temp
        control += [
            f"option temp={temperature}",
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let hr = real({trim.TRANSFER})",
            f"let hi = imag({trim.TRANSFER})",
            f"wrdata {{{label}}} hr hi",
        ]
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": code}
    name = f"drift{range_}"
    paths = corner.simulate(name, f"drift, range {range_}, code {code}", params, control, ["op", *labels])
    corner.operating_point(paths["op"], code)

    # Read back the temperature of every analysis from the log, so a lost setting can't pass
    seen = analysis_temperatures((corner.folder / f"{name}.log").read_text(errors="replace"))
    expected = [trim_temperature, *STEPS]
    if seen != expected:
        raise TrimError(f"{name}: analyses ran at {seen} C, not {expected} C")

    lags = []
    for label in labels:
        _, real, imaginary = measure.read_wrdata(paths[label], 2)
        lags.append(float(measure.ac_lag_deg(complex(real[0], imaginary[0]))))
    return lags


def window(temperatures, lags, start, bounds=WINDOW_DEG):
    """Return the temperatures, interpolated, between which the lag stays within bounds around start."""
    temperatures = [float(value) for value in temperatures]
    lags = [float(value) for value in lags]
    if len(temperatures) != len(lags) or len(lags) < 2:
        raise MeasurementError(f"{len(lags)} lags against {len(temperatures)} temperatures")
    if not all(map(math.isfinite, temperatures + lags)):
        raise MeasurementError("NaN or inf in the drift")
    if any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise MeasurementError("temperatures are not strictly increasing")
    if not temperatures[0] <= start <= temperatures[-1]:
        raise MeasurementError(f"{start} C lies outside the steps")
    low, high = bounds

    def inside(lag):
        return low <= lag <= high

    def crossing(index, other):
        lag, next_lag = lags[index], lags[other]
        bound = low if next_lag < low else high
        share = (bound - lag) / (next_lag - lag)
        return temperatures[index] + share * (temperatures[other] - temperatures[index])

    # start from the step at or below the trim temperature
    here = max(index for index, temperature in enumerate(temperatures) if temperature <= start)
    if not inside(lags[here]):
        raise MeasurementError(f"the lag at {temperatures[here]:g} C is {lags[here]:.2f} deg, outside the window")
    edges = []
    for step in (-1, 1):
        index = here
        while 0 <= index + step < len(lags) and inside(lags[index + step]):
            index += step
        edges.append(temperatures[index] if not 0 <= index + step < len(lags) else crossing(index, index + step))
    return edges[0], edges[1]


def main():
    try:
        corner = trim.Corner()
        trim_temperature = corner.temperature
        ngspice.write_spiceinit(corner.folder)

        for range_, frequency in trim.FREQUENCIES.items():
            # trim at the corner's own temperature
            progress(f"corner {corner.name}, range {range_}, code search at {frequency / 1e3:g} kHz "
                     f"and {trim_temperature:g} C")
            code, lags, *_ = trim.trimmed_code(corner, range_)
            figure("range", range_)
            figure("code", code)
            progress(f"range {range_} trims to code {code}, {lags[code]:.2f} deg at {trim_temperature:g} C")

            # hold the code at both ends of the temperature range
            progress(f"range {range_}, AC at {frequency / 1e3:g} kHz, code {code}, from {COLD} C to {HOT} C")
            lags = lags_at(corner, range_, code, trim_temperature)
            progress(f"range {range_} lag in deg at " + ", ".join(f"{t:g} C {lag:.2f}" for t, lag in zip(STEPS, lags)))
            figure("lag_cold_deg", lags[STEPS.index(COLD)])
            figure("lag_hot_deg", lags[STEPS.index(HOT)])
            below, above = window(STEPS, lags, trim_temperature)
            figure("window_low_c", below)
            figure("window_high_c", above)
    except (TrimError, SimulationError, MeasurementError) as error:
        sys.exit(f"drift: failed: {error}")


if __name__ == "__main__":
    main()
