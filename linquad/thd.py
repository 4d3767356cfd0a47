# linquad short THD bench

from . import measure, trim


def progress(text):
    print(f"thd: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def thd_range(corner, range_):
    frequency = trim.FREQUENCIES[range_]
    progress(f"corner {corner.name}, range {range_}, code search at {frequency / 1e3:g} kHz")
    code, lags, branches, _ = trim.trimmed_code(corner, range_)
    progress(f"range {range_}, transient at code {code}, {trim.MEASURED_CYCLES} cycles measured "
             f"after {trim.settling_cycles(frequency)} settling")
    time, _, load, *_ = trim.transient(corner, range_, frequency, code)
    figure("range", range_)
    figure("code", code)
    figure("phase_lag_deg", lags[code])
    figure("ibranch_ua", 1e6 * branches[code])
    figure("thd_pct", measure.thd_pct(time, load, frequency, trim.MEASURED_CYCLES))


def main():
    trim.run_ranges("thd", thd_range)


if __name__ == "__main__":
    main()
