# linquad calibration record

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import calibrate, ngspice
from .calibrate import CalibrationError, checked
from .measure import MeasurementError
from .model import ModelError, card_line, compile_model
from .ngspice import SimulationError
from .trim import FREQUENCIES, ROOT

BENCH = ROOT / "benches/calibration"
SOURCES = ROOT / "benches/sources.spice"
RTL = ROOT / "rtl/linquad_trim.sv"
VERILOG = [RTL, BENCH / "phase_detector.sv", BENCH / "linquad_calibration.sv"]
CONFIG = "signoff/linquad.toml"
LIMITS = ROOT / "signoff/linquad.limits.toml"
BUILD = ROOT / "build/calibration"
RECORD = ROOT / "doc/calibration.rst"
BENCH_CARDS = ROOT / "build/signoff/linquad.sim.model/spec/model/{corner}/cards.json"
CORNERS = ("typ", "slow", "fast", "slow_hot", "fast_cold")
COMMAND = "python3 -m linquad.record"

CLOCK_HZ = 10e6
CYCLES = 16
LSB_DEG = 0.25
MEASUREMENTS = 6
STEPS_PER_CYCLE = 400
RESET_S = 1e-6
START_S = 6e-6
EDGE_S = 1e-9
BLANK_LIMIT_S = 10e-6

# RANGE rises during the search in one extra run at typ, with a settling time shorter than the
# blanking, so that the blanking decides when the first measurement after the edge is made
SWITCH_CORNER = "typ"
SWITCH_AT_S = 60e-6
SWITCH_SETTLE_CYCLES = 50

# d_cosim can't roll Icarus back. An output that lands more than its delay before the end
# of an analog step forces a shorter step, which can end behind Icarus' own time. Every
# step is held to half the delay, so that never happens.
COSIM_DELAY_S = 10e-9

EVENT = re.compile(r"calibration: (\w+) (.*)$")
EVENT_FORMS = {
    "start": re.compile(r"(-?[\d.]+)"),
    "range": re.compile(r"(-?[\d.]+) ([01])"),
    "request": re.compile(r"(-?[\d.]+) code (\d+)"),
    "answer": re.compile(r"(-?[\d.]+) err (-?\d+)"),
    "done": re.compile(r"(-?[\d.]+) code (\d+)"),
}
FINAL = re.compile(r"^(final_\w+) = (\S+)$", re.M)
FINALS = ("final_done", "final_pin0", "final_pin1", "final_pin2", "final_pin3")

# d_cosim and the Icarus shim report these and run on, but each means that Icarus and ngspice lost step
COSIM_TROUBLE = re.compile(
    r"(?i)time is behind vtime|event is in the past|impossible delay|time reversal|mismatched xspice|"
    r"cannot open|failed to load simulation|event queue overflow|requested output in the past"
)


class RecordError(RuntimeError):
    pass


def progress(text):
    print(f"record: {text}", flush=True)


def rtl_parameter(name):
    """Return the default of an integer parameter of the trim controller."""
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", RTL.read_text())
    if not found:
        raise RecordError(f"{RTL.name} has no integer parameter {name}")
    return int(found.group(1))


def specification():
    """Return the supply of every corner and the phase row's limits."""
    limits = tomllib.loads(LIMITS.read_text())
    supplies = {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise RecordError(f"{LIMITS.name} lacks the corners {', '.join(missing)}")
    rows = [row for row in limits.get("spec", []) if row.get("name") == "phase"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise RecordError(f"{LIMITS.name} has no single phase row with min and max")
    return supplies, (float(rows[0]["min"]), float(rows[0]["max"]))


def bench_cards(corner, folder):
    """Run the model bench at corner and keep a copy of its cards."""
    log = folder / f"{corner}.log"
    source = Path(str(BENCH_CARDS).format(corner=corner))
    began = time.time()
    progress(f"{corner}: signoff sim {CONFIG} model --corner {corner}, log in {log.relative_to(ROOT)}")
    with open(log, "w") as stream:
        done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner], cwd=ROOT,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RecordError(f"the model bench at {corner} exited with status {done.returncode}, see {log}")
    if not source.is_file() or source.stat().st_mtime < began:
        raise RecordError(f"the model bench at {corner} left no new {source.relative_to(ROOT)}")
    shutil.copyfile(source, folder / f"{corner}.json")
    progress(f"{corner}: model bench took {time.time() - began:.0f} s")


def read_cards(corner, folder):
    """Return the model card of each range at corner and the model's lag at every code, from the copy in folder."""
    path = folder / f"{corner}.json"
    if not path.is_file():
        raise RecordError(f"{path.relative_to(ROOT)} does not exist")
    try:
        content = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path.name}: {error}") from None
    if content.get("corner") != corner:
        raise RecordError(f"{path.name} holds the cards of corner {content.get('corner')!r}")
    cards = {}
    for range_ in FREQUENCIES:
        card = content.get("cards", {}).get(str(range_))
        if not isinstance(card, dict) or not card:
            raise RecordError(f"{path.name} has no card for range {range_}")
        if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in card.values()):
            raise RecordError(f"{path.name}: the card of range {range_} holds a value that is not a finite number")
        lags = content.get("lags", {}).get(str(range_))
        if not isinstance(lags, list) or len(lags) != 16:
            raise RecordError(f"{path.name} has no lag at every code for range {range_}")
        try:
            lags = [checked(code, lag) for code, lag in enumerate(lags)]
        except CalibrationError as error:
            raise RecordError(f"{path.name}, range {range_}: {error}") from None
        cards[range_] = card, lags
    return cards


def compile_controller(folder, settle_cycles):
    """Compile the controller with the detector for d_cosim and return the vvp file."""
    if shutil.which("iverilog") is None:
        raise RecordError("iverilog is not on PATH")
    target = folder / f"linquad_calibration_{settle_cycles}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "linquad_calibration", f"-Plinquad_calibration.CYCLES={CYCLES}",
               f"-Plinquad_calibration.SETTLE_CYCLES={settle_cycles}", "-o", str(target), *map(str, VERILOG)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise RecordError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-600:]}")
    return target


def write_spiceinit(folder, osdi):
    """Write the start-up file of a run folder, with only the model's OSDI file."""
    lines = ["set num_threads=1", "set ng_nomodcheck", f"osdi '{osdi.resolve()}'"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def stop_time(range_, settle_cycles, switch_at):
    """Latest time the search may end: every measurement with its settling, its wait for an edge and its window."""
    period = 1 / FREQUENCIES[range_]
    one = (settle_cycles + 10) / CLOCK_HZ + (CYCLES + 2) * period
    begin = START_S if switch_at is None else switch_at + 2 * BLANK_LIMIT_S
    return begin + MEASUREMENTS * one + 5e-6


def calibration_deck(title, range_, vdd, card, vvp, settle_cycles, switch_at):
    frequency = FREQUENCIES[range_]
    step = min(1 / frequency / STEPS_PER_CYCLE, COSIM_DELAY_S / 2)

    # start in the other range and let the fixture flip RANGE at switch_at
    start_range = f"range={range_}" if switch_at is None else f"range={1 - range_} t_edge={switch_at:g}"
    control = [
        f"tran {step:.6g} {stop_time(range_, settle_cycles, switch_at):.6g} 0 {step:.6g}",
        "let final_done = v(done_level)[length(time) - 1]",
        *(f"let final_pin{bit} = v(pin{bit})[length(time) - 1]" for bit in range(4)),
        "print " + " ".join(FINALS),
    ]
    lines = [
        f"* linquad power-up calibration on the model, {title}",
        f'.include "{SOURCES}"',
        f".param vdd={vdd:g} {start_range} code=0 f_sig={frequency:g} cycles={CYCLES}",
        f".param t_reset={RESET_S:g} t_go={START_S:g} t_logic_edge={EDGE_S:g}",
        card_line(card),
        f'.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={COSIM_DELAY_S:g}',
        f'.include "{BENCH / "bench.spice"}"',
        ".option method=gear reltol=1e-4",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_events(log):
    """Return the controller's events from the bench log, by kind, times in s."""
    events = {kind: [] for kind in EVENT_FORMS}
    for line in log.splitlines():
        found = EVENT.search(line)
        if not found:
            if "calibration:" in line:
                raise RecordError(f"unparsed bench line {line.strip()[:80]!r}")
            continue
        kind, rest = found.groups()
        form = EVENT_FORMS.get(kind)
        fields = form.fullmatch(rest.strip()) if form else None
        if fields is None:
            raise RecordError(f"unparsed bench line {line.strip()[:80]!r}")
        values = fields.groups()
        events[kind].append((float(values[0]) * 1e-9, *map(int, values[1:])))
    return events


def read_finals(log):
    finals = {name: value for name, value in FINAL.findall(log)}
    missing = [name for name in FINALS if name not in finals]
    if missing:
        raise RecordError(f"the bench printed no {', '.join(missing)}")
    try:
        return {name: float(finals[name]) for name in FINALS}
    except ValueError:
        raise RecordError(f"unparsed final values {finals}") from None


def search(events, finals, vdd):
    """Check the controller's sequence and return what it measured, its final code and its times."""
    starts, requests, answers, dones = (events[kind] for kind in ("start", "request", "answer", "done"))
    edges = [moment for moment, _ in events["range"] if moment > 0]
    if len(starts) != 1:
        raise RecordError(f"start rose {len(starts)} times, not once")
    if not requests:
        raise RecordError("the controller made no measure request")
    if answers and answers[0][0] < requests[0][0]:
        raise RecordError("an answer came before the first request")
    if not all(-128 <= err <= 127 for _, err in answers):
        raise RecordError("an answer lies outside the 8-bit range")

    # pair every request with its answer; only a RANGE edge may leave one unanswered
    measured = []
    for number, (asked, code) in enumerate(requests):
        later = requests[number + 1][0] if number + 1 < len(requests) else np.inf
        replies = [err for moment, err in answers if asked < moment < later]
        if len(replies) > 1:
            raise RecordError(f"the request at {asked * 1e6:.3f} us got {len(replies)} answers")
        if not replies and not any(asked < edge < later for edge in edges):
            raise RecordError(f"the request at {asked * 1e6:.3f} us got no answer")
        reading = 90 + LSB_DEG * replies[0] if replies else None
        measured.append((asked, code, reading))

    if len(dones) != 1:
        raise RecordError(f"done rose {len(dones)} times, not once")
    done_time, final_code = dones[0]
    if done_time < requests[-1][0]:
        raise RecordError("done rose before the last request")
    if finals["final_done"] < vdd / 2:
        raise RecordError(f"done is low at the end of the run ({finals['final_done']:.3f} V)")
    pins = sum(2**bit for bit in range(4) if finals[f"final_pin{bit}"] > vdd / 2)
    if pins != final_code:
        raise RecordError(f"the controller reports code {final_code} but the CODE pins carry {pins}")
    return {"measured": measured, "final": final_code, "start": starts[0][0], "done": done_time,
            "edges": [edge for edge in edges if starts[0][0] < edge < done_time]}


def run_one(corner, range_, vdd, card, lags, vvp, osdi, settle_cycles, limits, switch_at=None):
    name = f"{corner}_{range_}" if switch_at is None else f"{corner}_switch"
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)
    result = {"corner": corner, "range": range_, "switch": switch_at is not None}
    title = f"corner {corner}, range {range_}" if switch_at is None else \
        f"corner {corner}, RANGE rising at {switch_at * 1e6:g} us"

    # run the search in time
    began = time.time()
    log = ngspice.run(calibration_deck(title, range_, vdd, card, vvp, settle_cycles, switch_at), folder, "calibration")
    trouble = [line.strip() for line in log.splitlines() if COSIM_TROUBLE.search(line)]
    if trouble:
        raise SimulationError(f"d_cosim: {trouble[0][:120]!r}, see {folder / 'calibration.log'}")
    found = search(read_events(log), read_finals(log), vdd)
    edge = found["edges"][-1] if found["edges"] else None
    if switch_at is not None and edge is None:
        raise RecordError("the controller saw no RANGE edge during the search")
    if switch_at is None and edge is not None:
        raise RecordError(f"the controller saw a RANGE edge at {edge * 1e6:.3f} us during the search")

    # keep the measurements made after the edge apart
    before = [code for moment, code, _ in found["measured"] if edge is not None and moment < edge]
    after = [(moment, code, reading) for moment, code, reading in found["measured"] if edge is None or moment > edge]
    codes = " ".join(map(str, before)) + " | " if before else ""
    codes += " ".join(str(code) for _, code, _ in after)
    final_code = found["final"]
    result.update(codes=codes, final=final_code, time_us=(found["done"] - found["start"]) * 1e6,
                  bench_s=time.time() - began,
                  readings=[(code, reading) for _, code, reading in after if reading is not None])
    if edge is not None:
        result["edge_us"] = edge * 1e6
        result["blank_us"] = (after[0][0] - edge) * 1e6 if after else None
    progress(f"{name}: codes {codes}, final {final_code}, done after {result['time_us']:.2f} us, "
             f"bench {result['bench_s']:.1f} s")

    # the procedure on the model's own curve, from the model bench
    python_code, python_measured = calibrate.calibrate(lambda code: lags[code])
    if not result["readings"]:
        raise RecordError("no measurement was answered in the final range")
    detector = max(abs(reading - lags[code]) for code, reading in result["readings"])
    result.update(lags=lags, python=python_code, python_codes=[code for code, _ in python_measured],
                  lag=lags[final_code], detector_deg=detector)

    # judge the run
    problems = []
    if final_code != python_code:
        problems.append(f"final code {final_code} (model lag {lags[final_code]:.2f} deg) where the procedure takes "
                        f"{python_code} ({lags[python_code]:.2f} deg)")
        rounded = [90 + LSB_DEG * max(-128, min(127, math.floor((lag - 90) / LSB_DEG + 0.5))) for lag in lags]
        rounded_code, _ = calibrate.calibrate(lambda code: rounded[code])
        if rounded_code == final_code:
            problems.append(f"on the lags rounded to the {LSB_DEG} degree LSB of err the procedure takes "
                            f"{rounded_code} as well")
    if not limits[0] <= lags[final_code] <= limits[1]:
        problems.append(f"lag {lags[final_code]:.2f} deg at the final code lies outside {limits[0]:g} to {limits[1]:g}")
    if edge is not None and (result["blank_us"] is None or result["blank_us"] < BLANK_LIMIT_S * 1e6):
        problems.append("no measurement after the RANGE edge" if result["blank_us"] is None else
                        f"first measurement {result['blank_us']:.2f} us after the RANGE edge")
    result["problems"] = problems
    result["status"] = "fail" if problems else "pass"
    progress(f"{name}: procedure {python_code}, lag at final code {lags[final_code]:.2f} deg, "
             f"detector within {detector:.3f} deg of AC, {result['status']}")
    return result


def table(header, rows):
    """Return an RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def label(result):
    return f"{result['corner']}, RANGE 0 to 1" if result.get("switch") else f"{result['corner']}, range {result['range']}"


def write_record(results, reused, settle_cycles, limits, path):
    fixed = [result for result in results if not result.get("switch")]
    switched = [result for result in results if result.get("switch")]
    failed = [result for result in results if result["status"] != "pass"]
    cards = ("the cards of an earlier model bench run, kept in ``build/calibration/cards``"
             if reused else "the cards that the model bench wrote in the same run")
    lines = [
        "Power-up calibration on the model",
        "=================================",
        "",
        f"This page is generated by ``make calibration``, which runs ``{COMMAND}``. "
        "Rerun the target rather than editing it. To rerun only the benches on the cards that an earlier "
        f"run kept, use ``{COMMAND} --reuse-cards``.",
        "",
        "The trim controller (``rtl/linquad_trim.sv``) runs in Icarus inside ngspice through d_cosim, "
        f"clocked at {CLOCK_HZ / 1e6:g} MHz by a digital clock in the deck, with reset and start driven by the deck. "
        "The Verilog-A model stands for the macro at each corner, with the card that the model bench "
        f"(``signoff sim {CONFIG} model --corner CORNER``) takes from block simulations at that corner. "
        f"This record uses {cards}. "
        "The controller's code reaches the CODE pins through dac_bridge outputs with 1 ns edges and 1 kOhm, "
        "as the fixture drives them, and RANGE is held for the whole run. "
        "The excitation is the fixture's 1 uA peak sine through 1 MOhm in parallel with 2 pF.",
        "",
        "A behavioural phase detector stands for the demodulator outside the macro "
        "(``benches/calibration``). On each meas_req it clears its sums, waits for a rising zero crossing "
        "of the source current, demodulates i(vsrc) and i(vload) against an oscillator at f over whole source "
        "cycles, and then answers with err and a single err_valid pulse.",
        "",
        *table(["Setting", "Value"], [
            ["Controller clock", f"{CLOCK_HZ / 1e6:g} MHz"],
            ["SETTLE_CYCLES (default of the RTL)", f"{settle_cycles} ({settle_cycles / CLOCK_HZ * 1e6:g} us)"],
            ["Detector window", f"{CYCLES} source cycles ({CYCLES / FREQUENCIES[0] * 1e6:g} us low range, "
                                f"{CYCLES / FREQUENCIES[1] * 1e6:g} us high range)"],
            ["err", f"lag minus 90 degrees, {LSB_DEG} degree per LSB, saturated at -128 and 127"],
            ["rst_n released, start asserted", f"{RESET_S * 1e6:g} us, {START_S * 1e6:g} us"],
            ["Largest time step", f"1/{STEPS_PER_CYCLE} of a source cycle, and at most "
                                  f"{COSIM_DELAY_S / 2 * 1e9:g} ns"],
        ]),
        "",
        "A run passes when done is asserted exactly once with the CODE pins on the reported code, "
        "the final code equals the code that ``linquad/calibrate.py`` picks from the model's AC lag at all "
        f"16 codes (from the same model bench run), and the model's lag at the final code lies within the phase row ({limits[0]:g} to "
        f"{limits[1]:g} degrees).",
        "",
        "Results",
        "-------",
        "",
        "Each figure below comes from ``make calibration``. The codes are listed in the order that the "
        "controller measured them, and the lag at the final code is the model's AC lag.",
        "",
    ]

    def outcome(result):
        if "python" not in result:
            return ["", "", "", "", "", result["status"]]
        return [result["codes"], result["final"], result["python"], f"{result['lag']:.2f}",
                f"{result['time_us']:.2f}", result["status"]]

    lines += table(["Corner", "Range", "Codes measured", "Final code", "Procedure's code",
                    "Model lag at final code, deg", "Time to done, us", "Result"],
                   [[result["corner"], result["range"], *outcome(result)] for result in fixed])

    if switched:
        lines += [
            "", "RANGE edge during the search", "----------------------------", "",
            f"One more run at {SWITCH_CORNER} starts in the low range with the excitation at "
            f"{FREQUENCIES[1] / 1e6:g} MHz and raises RANGE at {SWITCH_AT_S * 1e6:g} us, during the search. "
            f"SETTLE_CYCLES is cut to {SWITCH_SETTLE_CYCLES} ({SWITCH_SETTLE_CYCLES / CLOCK_HZ * 1e6:g} us) for "
            "this run, so that the blanking after the edge, not the settling time, sets the time of the first "
            "measurement after it. The controller must discard measurements for at least "
            f"{BLANK_LIMIT_S * 1e6:g} us after a RANGE edge. The codes before the bar were measured in the low range "
            "and are dropped when the search restarts.",
            "",
        ]
        rows = []
        for result in switched:
            blank = f"{result['blank_us']:.2f}" if result.get("blank_us") is not None else ""
            edge = f"{result['edge_us']:.2f}" if "edge_us" in result else ""
            rows.append([edge, blank, *outcome(result)])
        lines += table(["RANGE edge, us", "Edge to first request, us", "Codes measured", "Final code",
                        "Procedure's code", "Model lag at final code, deg", "Time to done, us", "Result"], rows)

    lines += ["", "Detector", "--------", "",
              "The detector's readings are compared below with the model's AC lag at the same codes, in the range "
              "that the run ends in. The readings are rounded to the LSB.", ""]
    rows = []
    for result in results:
        if "detector_deg" in result:
            readings = ", ".join(f"{code}: {reading:.2f}" for code, reading in result["readings"])
            rows.append([label(result), readings, f"{result['detector_deg']:.3f}"])
    lines += table(["Run", "Code: detector lag, deg", "Largest difference from AC, deg"], rows)

    lines += ["", "Failures", "--------", ""]
    if failed:
        for result in failed:
            reason = "; ".join(result["problems"])
            lines.append(f"- {label(result)}: {reason}.")
    else:
        lines.append("Every run passed.")
    path.write_text("\n".join(str(line) for line in lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog=COMMAND, description="power-up calibration record on the model")
    parser.add_argument("--reuse-cards", action="store_true",
                        help="use the cards in build/calibration/cards instead of running the model bench")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                        help="run only these corners; the record then goes to build/calibration")
    arguments = parser.parse_args()
    began = time.time()

    try:
        supplies, limits = specification()
        settle_cycles = rtl_parameter("SETTLE_CYCLES")
        BUILD.mkdir(parents=True, exist_ok=True)
        osdi = compile_model(BUILD)
        vvp = compile_controller(BUILD, settle_cycles)
        switch_vvp = compile_controller(BUILD, SWITCH_SETTLE_CYCLES)
    except (RecordError, ModelError, OSError) as error:
        sys.exit(f"record: failed: {error}")
    progress(f"model {osdi.relative_to(ROOT)}, controller {vvp.relative_to(ROOT)} with a {CYCLES}-cycle detector, "
             f"SETTLE_CYCLES {settle_cycles}")

    # take every corner's cards, then run the benches
    card_folder = BUILD / "cards"
    card_folder.mkdir(exist_ok=True)
    results = []
    for corner in arguments.corners:
        try:
            if not arguments.reuse_cards:
                bench_cards(corner, card_folder)
            cards = read_cards(corner, card_folder)
        except (RecordError, OSError) as error:
            progress(f"{corner}: failed: {error}")
            results += [{"corner": corner, "range": range_, "status": "error", "problems": [str(error)]}
                        for range_ in FREQUENCIES]
            if corner == SWITCH_CORNER:
                results.append({"corner": corner, "range": 1, "switch": True, "status": "error",
                                "problems": [str(error)]})
            continue

        runs = [(range_, vvp, settle_cycles, None) for range_ in FREQUENCIES]
        if corner == SWITCH_CORNER:
            runs.append((1, switch_vvp, SWITCH_SETTLE_CYCLES, SWITCH_AT_S))
        for range_, program, settle, switch_at in runs:
            try:
                results.append(run_one(corner, range_, supplies[corner], *cards[range_], program, osdi, settle,
                                       limits, switch_at))
            except (RecordError, SimulationError, MeasurementError, CalibrationError, OSError) as error:
                result = {"corner": corner, "range": range_, "switch": switch_at is not None,
                          "status": "error", "problems": [str(error)]}
                progress(f"{label(result)}: failed: {error}")
                results.append(result)

    # write the record, failures too
    whole = list(arguments.corners) == list(CORNERS)
    path = RECORD if whole else BUILD / "calibration.rst"
    write_record(results, arguments.reuse_cards, settle_cycles, limits, path)
    (BUILD / "record.json").write_text(json.dumps(results, indent=1) + "\n")
    failed = [result for result in results if result["status"] != "pass"]
    progress(f"record written to {path.relative_to(ROOT)}, {len(results) - len(failed)} of {len(results)} runs "
             f"passed, {time.time() - began:.0f} s in all")
    if failed:
        sys.exit(f"record: {len(failed)} of {len(results)} runs failed: "
                 + "; ".join(label(result) for result in failed))


if __name__ == "__main__":
    main()
