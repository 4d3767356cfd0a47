# linquad trim bench

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import calibrate, measure, ngspice
from .measure import MeasurementError
from .ngspice import SimulationError

ROOT = Path(__file__).absolute().parent.parent
FREQUENCIES = {0: 500e3, 1: 2e6}
CODES = range(16)
TARGET_DEG = 90.0

SWEEP_POINTS_PER_DECADE = 60
RAMP = 2e-6
START = 4e-6
# The bias lines take several us to settle after the supply ramp, which 5 cycles at 2 MHz left in the measured cycles,
# so the transient waits as long as the trim controller waits after a code change (SETTLE_CYCLES at 10 MHz)
SETTLING_TIME = 20e-6
MEASURED_CYCLES = 10
STEPS_PER_CYCLE = 400
PEAK_INPUT = 1e-6

TRANSFER = "i(vload)/i(vsrc)"
# M2 is drawn and renumbered by extraction, so its current is read from the Q source that feeds it
BRANCH = "+".join(f"@n.xdut.xchain.xbias.xmq{unit}.nsg13_lv_pmos[ids]" for unit in range(1, 5))
OPERATING_POINT = ["op", f"let ibranch = {BRANCH}", "wrdata {op} ibranch v(code0) v(code1) v(code2) v(code3)"]

# TRACK pin level by mode: IREF copies the external reference, track the internal one
MODES = {"iref": 0, "track": 1}


class TrimError(RuntimeError):
    pass


def number(name):
    """Return the environment variable name as a number."""
    try:
        return float(os.environ[name])
    except ValueError:
        raise TrimError(f"{name}={os.environ[name]!r} is not a number") from None


def mode_from_arguments(arguments):
    """Return the mode named by --mode MODE among arguments, iref when none is given."""
    if not arguments:
        return "iref"
    if len(arguments) != 2 or arguments[0] != "--mode" or arguments[1] not in MODES:
        raise TrimError(f"arguments {' '.join(arguments)!r}: expected --mode followed by one of {', '.join(MODES)}")
    return arguments[1]


class Corner:
    """The sign-off tool's settings for one corner, from the environment, and the mode from the command line."""

    def __init__(self, arguments=None):
        self.mode = mode_from_arguments(sys.argv[1:] if arguments is None else arguments)
        names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "SEED")
        missing = [f"SIGNOFF_{name}" for name in names if f"SIGNOFF_{name}" not in os.environ]
        if missing:
            raise TrimError(f"{', '.join(missing)} not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = number("SIGNOFF_VDD")
        self.temperature = number("SIGNOFF_TEMP")
        for path in (self.header, self.netlist, ROOT / "spice/linquad.spice", ROOT / "benches/fixture.spice"):
            if not path.is_file():
                raise TrimError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, params, control, circuit=None):
        """Return a deck of the macro in its fixture, or of the given circuit lines in place of the fixture."""
        fixture = [f'.include "{ROOT / "benches/fixture.spice"}"'] if circuit is None else circuit
        params = {**params, "track": MODES[self.mode]}
        lines = [
            f"* linquad trim {title}, corner {self.name}, {self.mode} mode",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT / "spice/linquad.spice"}"',
            *fixture,
            ".option method=gear reltol=1e-4",
            ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
            ".control",
            # Write wrdata files with 15 digits, because 8 can merge the close time points of a breakpoint
            "set numdgt=15",
            *control,
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def simulate(self, name, title, params, control, outputs, circuit=None):
        """Run one deck and return the wrdata files it must write, by name."""
        paths = {output: self.folder / f"{name}_{output}.txt" for output in outputs}
        for path in paths.values():
            path.unlink(missing_ok=True)
        control = [line.format(**{output: path.name for output, path in paths.items()}) for line in control]
        ngspice.run(self.deck(title, params, control, circuit), self.folder, name)
        for path in paths.values():
            if not path.is_file():
                raise TrimError(f"{name}: ngspice wrote no {path.name}, see {name}.log")
        return paths

    def operating_point(self, path, code):
        """Return the branch current of an operating point, once the CODE pins are seen to carry code."""
        _, branch, *bits = measure.read_wrdata(path, 5)
        carried = sum(2**bit for bit, volts in enumerate(bits) if volts[0] > self.vdd / 2)
        if carried != code:
            raise TrimError(f"{path.name}: the CODE pins carry code {carried}, not {code}")
        return branch[0]


def progress(text):
    print(f"trim: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def search_codes(corner, range_, frequency):
    """Return the branch current and the AC transfer at frequency for every code, from one ngspice run."""
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset"]
        control += [line.replace("{op}", f"{{op{code}}}") for line in OPERATING_POINT]
        control += [
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let hr = real({TRANSFER})",
            f"let hi = imag({TRANSFER})",
            f"wrdata {{ac{code}}} hr hi",
        ]
    outputs = [f"{kind}{code}" for code in CODES for kind in ("op", "ac")]
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": 0}
    paths = corner.simulate(f"search{range_}", f"code search, range {range_}", params, control, outputs)

    # Read the pins at every code, because alterparam must re-evaluate the bit params of the fixture
    branches, transfers = [], []
    for code in CODES:
        branches.append(corner.operating_point(paths[f"op{code}"], code))
        _, real, imaginary = measure.read_wrdata(paths[f"ac{code}"], 2)
        transfers.append(complex(real[0], imaginary[0]))
    return np.array(branches), np.array(transfers)


def sweep(corner, range_, frequency, code, low=None, high=None, points=SWEEP_POINTS_PER_DECADE, params=None, name=None):
    """Return the branch current, the frequencies and the transfer from low to high, f/5 to 3f unless given."""
    low = frequency / 5 if low is None else low
    high = 3 * frequency if high is None else high
    control = [
        *OPERATING_POINT,
        f"ac dec {points} {low:g} {high:g}",
        f"let hr = real({TRANSFER})",
        f"let hi = imag({TRANSFER})",
        "wrdata {ac} hr hi",
    ]
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": code, **(params or {})}
    name = name or f"sweep{range_}"
    extra = "".join(f", {key} {value}" for key, value in params.items() if key not in ("range", "f_sig", "code"))
    paths = corner.simulate(name, f"AC sweep, range {range_}, code {code}{extra}", params, control, ["op", "ac"])

    branch = corner.operating_point(paths["op"], code)
    frequencies, real, imaginary = measure.read_wrdata(paths["ac"], 2)
    return branch, frequencies, real + 1j * imaginary


def trimmed_code(corner, range_):
    """Search the codes and return the trimmed code with its lag, the lags and the branch currents."""
    frequency = FREQUENCIES[range_]
    branches, transfers = search_codes(corner, range_, frequency)
    lags = measure.ac_lag_deg(transfers)
    try:
        code, measured = calibrate.calibrate(lambda code: lags[code], TARGET_DEG)
    except calibrate.CalibrationError as error:
        raise TrimError(f"calibration: {error}") from None
    progress(f"range {range_} calibration measured codes " + " ".join(str(code) for code, _ in measured))
    return code, lags, branches, transfers


def transient(corner, range_, frequency, code):
    """Return time, source, load, supply and IREF currents, ending on whole cycles of frequency."""
    period = 1 / frequency
    stop = START + (settling_cycles(frequency) + MEASURED_CYCLES) * period
    step = period / STEPS_PER_CYCLE
    control = [
        "save i(vsrc) i(vload) i(vdd) i(viref)",
        f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
        "wrdata {tran} i(vsrc) i(vload) i(vdd) i(viref)",
    ]
    params = {"range": range_, "f_sig": f"{frequency:g}", "code": code, "i_peak": f"{PEAK_INPUT:g}",
              "t_ramp": f"{RAMP:g}", "t_start": f"{START:g}"}
    paths = corner.simulate(f"tran{range_}", f"transient, range {range_}, code {code}", params, control, ["tran"])
    return measure.read_wrdata(paths["tran"], 4)


def settling_cycles(frequency):
    """Return the whole cycles of frequency that cover SETTLING_TIME."""
    return math.ceil(SETTLING_TIME * frequency - 1e-9)


def next_code(code):
    """Return the code above code, or code 15 itself at the top."""
    return min(code + 1, CODES[-1])


def pin_supply_ua(path):
    """Return the current drawn from VDD in uA from a wrdata file of i(vdd), which ngspice gives negative."""
    _, supply = measure.read_wrdata(path, 1)
    if supply.size != 1:
        raise TrimError(f"{Path(path).name}: {supply.size} points where one operating point gives one")
    return -1e6 * float(supply[0])


def supply_at(corner, range_, code):
    """Return the VDD pin current in uA by operating point at code, once the CODE pins are seen to carry it."""
    control = [*OPERATING_POINT, "wrdata {idd} i(vdd)"]
    params = {"range": range_, "f_sig": f"{FREQUENCIES[range_]:g}", "code": code}
    paths = corner.simulate(f"supply{range_}", f"VDD pin current, range {range_}, code {code}", params, control,
                            ["op", "idd"])
    corner.operating_point(paths["op"], code)
    return pin_supply_ua(paths["idd"])


def supply_ua(time, supply, frequency):
    """Mean current drawn from VDD in uA, from i(vdd), which ngspice gives negative for a drawn current."""
    return -1e6 * measure.average(time, supply, frequency, MEASURED_CYCLES)


def total_supply_ua(time, supply, reference, frequency):
    """Mean current drawn from VDD plus the current sunk into IREF (i(viref), positive into the pin), in uA."""
    return supply_ua(time, supply, frequency) + 1e6 * measure.average(time, reference, frequency, MEASURED_CYCLES)


def trim_range(corner, range_):
    frequency = FREQUENCIES[range_]

    # search the codes
    progress(f"corner {corner.name}, range {range_}, code search at {frequency / 1e3:g} kHz")
    code, lags, branches, transfers = trimmed_code(corner, range_)
    progress(f"range {range_} branch current in uA by code 0 to 15: " + " ".join(f"{1e6 * branch:.2f}" for branch in branches))
    progress(f"range {range_} lag in deg by code 0 to 15: " + " ".join(f"{lag:.2f}" for lag in lags))
    figure("range", range_)
    figure("code", code)
    figure("phase_lag_deg", lags[code])

    # sweep the trimmed code
    progress(f"range {range_}, AC sweep {frequency / 5e3:g} kHz to {3 * frequency / 1e3:g} kHz at code {code}")
    branch, _, sweep_transfer = sweep(corner, range_, frequency, code)
    figure("ripple_db", measure.ripple_db(sweep_transfer))
    figure("gain_db", 20 * np.log10(abs(transfers[code])))

    # run the whole chain in time
    progress(f"range {range_}, transient at code {code}, {MEASURED_CYCLES} cycles measured "
             f"after {settling_cycles(frequency)} settling")
    time, source, load, supply, reference = transient(corner, range_, frequency, code)
    figure("phase_lag_deg", measure.phase_lag_deg(time, source, load, frequency, MEASURED_CYCLES))
    figure("thd_pct", measure.thd_pct(time, load, frequency, MEASURED_CYCLES))
    figure("idd_ua", supply_ua(time, supply, frequency))
    figure("idd_total_ua", total_supply_ua(time, supply, reference, frequency))
    figure("load_dc_ua", 1e6 * measure.average(time, load, frequency, MEASURED_CYCLES))

    # take the VDD pin at the next code, where a part near the code boundary may trim
    above = next_code(code)
    progress(f"range {range_}, VDD pin current by operating point at code {above}")
    figure("next_code", above)
    figure("idd_next_ua", supply_at(corner, range_, above))

    # report the core branch
    progress(f"range {range_}, branch current at code {code}")
    figure("ibranch_ua", 1e6 * branch)


def run_ranges(name, per_range):
    """Run per_range(corner, range_) for both ranges at the sign-off tool's corner, exiting non-zero on a failure."""
    try:
        corner = Corner()
        print(f"{name}: {corner.mode} mode", flush=True)
        ngspice.write_spiceinit(corner.folder)
        for range_ in FREQUENCIES:
            per_range(corner, range_)
    except (TrimError, SimulationError, MeasurementError) as error:
        sys.exit(f"{name}: failed: {error}")


def main():
    run_ranges("trim", trim_range)


if __name__ == "__main__":
    main()
