# linquad short THD bench

import sys

from . import measure, ngspice, trim
from .measure import MeasurementError
from .ngspice import SimulationError
from .trim import TrimError


def progress(text):
    print(f"thd: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def thd_range(corner, range_):
    frequency = trim.FREQUENCIES[range_]
    progress(f"corner {corner.name}, range {range_}, code search at {frequency / 1e3:g} kHz")
    code, lags, branches, _ = trim.trimmed_code(corner, range_)
    progress(f"range {range_}, transient at code {code}, {trim.MEASURED_CYCLES} cycles measured "
             f"after {trim.SETTLING_CYCLES} settling")
    time, _, load, *_ = trim.transient(corner, range_, frequency, code)
    figure("range", range_)
    figure("code", code)
    figure("phase_lag_deg", lags[code])
    figure("ibranch_ua", 1e6 * branches[code])
    figure("thd_pct", measure.thd_pct(time, load, frequency, trim.MEASURED_CYCLES))


def main():
    try:
        corner = trim.Corner()
        ngspice.write_spiceinit(corner.folder)
        for range_ in trim.FREQUENCIES:
            thd_range(corner, range_)
    except (TrimError, SimulationError, MeasurementError) as error:
        sys.exit(f"thd: failed: {error}")


if __name__ == "__main__":
    main()
