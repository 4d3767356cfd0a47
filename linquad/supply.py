# linquad supply shift bench

from . import measure, trim
from .trim import TrimError

SUPPLIES = (1.08, 1.32)
SUPPLY_TOLERANCE = 1e-6


def progress(text):
    print(f"supply: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def check_point(name, path, supply, code):
    """Raise TrimError unless an operating point's wrdata of v(vdd) and the CODE pins holds supply and code."""
    _, vdd, *bits = measure.read_wrdata(path, 5)
    if abs(vdd[0] - supply) > SUPPLY_TOLERANCE:
        raise TrimError(f"{name}: VDD reads {vdd[0]:.6g} V where {supply} V was set")
    carried = sum(2**bit for bit, volts in enumerate(bits) if volts[0] > supply / 2)
    if carried != code:
        raise TrimError(f"{name}: the CODE pins carry code {carried}, not {code}, at {supply} V")


def lags_at(corner, range_, code):
    """Return the lag at f for code at each supply of SUPPLIES, from one ngspice run."""
    frequency = trim.FREQUENCIES[range_]
    control = []
    for index, supply in enumerate(SUPPLIES):
        control += [
            f"alterparam vdd={supply}",
            "reset",
            "op",
            f"wrdata {{op{index}}} v(vdd) v(code0) v(code1) v(code2) v(code3)",
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let hr = real({trim.TRANSFER})",
            f"let hi = imag({trim.TRANSFER})",
            f"wrdata {{ac{index}}} hr hi",
        ]
    outputs = [f"{kind}{index}" for index in range(len(SUPPLIES)) for kind in ("op", "ac")]
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": code}
    paths = corner.simulate(f"supply{range_}", f"supply shift, range {range_}, code {code}", params, control, outputs)

    # Check the supply and the pins of every point, so a lost alterparam can't pass as a flat line
    lags = []
    for index, supply in enumerate(SUPPLIES):
        check_point(f"supply{range_}", paths[f"op{index}"], supply, code)
        _, real, imaginary = measure.read_wrdata(paths[f"ac{index}"], 2)
        lags.append(float(measure.ac_lag_deg(complex(real[0], imaginary[0]))))
    return lags


def shift_range(corner, range_):
    progress(f"corner {corner.name}, range {range_}, trim at {corner.vdd:g} V")
    code, trimmed_lags, _, _ = trim.trimmed_code(corner, range_)
    lag = float(trimmed_lags[code])
    progress(f"range {range_} holds code {code} ({lag:.2f} deg at {corner.vdd:g} V), supply to "
             + " and ".join(f"{supply:g} V" for supply in SUPPLIES))
    lags = lags_at(corner, range_, code)
    progress(f"range {range_} lag " + ", ".join(f"{value:.2f} deg at {supply:g} V" for supply, value in zip(SUPPLIES, lags)))

    everything = [lag, *lags]
    figure("range", range_)
    figure("code", code)
    figure("lag_low_supply_deg", lags[0])
    figure("lag_high_supply_deg", lags[-1])
    figure("supply_shift_deg", max(everything) - min(everything))


def main():
    trim.run_ranges("supply", shift_range)


if __name__ == "__main__":
    main()
