# linquad temperature drift bench

import os
import re
import sys

from . import measure, ngspice, trim
from .measure import MeasurementError
from .ngspice import SimulationError
from .trim import TrimError

COLD = -40
HOT = 85
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def progress(text):
    print(f"drift: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def analysis_temperatures(log):
    return [float(value) for value in TEMPERATURE_LINE.findall(log)]


def lags_at(corner, range_, code, trim_temperature):
    """Return the lag at f at COLD and HOT for code, from one ngspice run."""
    frequency = trim.FREQUENCIES[range_]
    control = list(trim.OPERATING_POINT)
    for label, temperature in (("cold", COLD), ("hot", HOT)):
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
    paths = corner.simulate(name, f"drift, range {range_}, code {code}", params, control, ["op", "cold", "hot"])
    corner.operating_point(paths["op"], code)

    # Read back the temperature of every analysis from the log, so a lost setting can't pass
    seen = analysis_temperatures((corner.folder / f"{name}.log").read_text(errors="replace"))
    expected = [trim_temperature, COLD, HOT]
    if seen != expected:
        raise TrimError(f"{name}: analyses ran at {seen} C, not {expected} C")

    lags = {}
    for label in ("cold", "hot"):
        _, real, imaginary = measure.read_wrdata(paths[label], 2)
        lags[label] = measure.ac_lag_deg(complex(real[0], imaginary[0]))
    return lags["cold"], lags["hot"]


def main():
    try:
        corner = trim.Corner()
        try:
            trim_temperature = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise TrimError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']!r} is not a number") from None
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
            progress(f"range {range_}, AC at {frequency / 1e3:g} kHz, code {code}, at {COLD} C and {HOT} C")
            cold, hot = lags_at(corner, range_, code, trim_temperature)
            figure("lag_cold_deg", cold)
            figure("lag_hot_deg", hot)
    except (TrimError, SimulationError, MeasurementError) as error:
        sys.exit(f"drift: failed: {error}")


if __name__ == "__main__":
    main()
