#!/usr/bin/env python3
"""Trim controller through the stock flow."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "linquad_trim"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
CORES = 2


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def stage_dirs(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {kind: work / kind / tail for kind in ("logs", "objects", "reports", "results")}


def make_command(flow_home, config, work, *targets):
    return [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={config}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}",
        *targets,
    ]


def run_make(flow_home, config, work, target, log):
    command = make_command(flow_home, config, work, target)
    with open(log, "a") as handle:
        handle.write(f"\n### {' '.join(command)}\n")
        handle.flush()
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode


def flow_settings(flow_home, config, work, names):
    # Ask the flow's own make for its settings, so config.mk stays the one source
    command = make_command(flow_home, config, work, *(f"print-{name}" for name in names))
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"cannot read the flow settings:\n{result.stdout}{result.stderr}")
    settings = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.split()
    for name in names:
        if len(settings.get(name, [])) != 1:
            raise FlowError(f"expected one file in {name}, got {settings.get(name)}")
        need(Path(settings[name][0]))
    return {name: settings[name][0] for name in names}


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def count_route_drc(report):
    # Count the detailed router's markers, one "violation type" line each
    text = need(report).read_text(errors="replace")
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith(("\t", " ")):
            raise FlowError(f"unparsed line in {report.name}: {line.strip()}")
    return count


def count_route_log_drc(log):
    # Take the last iteration's total from the detailed router's log
    found = re.findall(r"Number of violations = (\d+)", need(log).read_text(errors="replace"))
    if not found:
        raise FlowError(f"no violation count in {log.name}")
    return int(found[-1])


def count_antenna_log(log):
    # Read the final check_antennas summary
    text = need(log).read_text(errors="replace")
    nets = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\]\s+Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError(f"no antenna summary in {log.name}")
    return int(nets[-1]), int(pins[-1])


ANTENNA_LINE = re.compile(
    r"Net: (?P<net>\S+)"
    r"|  Pin: +(?P<pin>\S+) \(\S+\)"
    r"|    Layer: \S+"
    r"|      (Partial|Cumulative) area ratio: +\d+\.\d+"
    r"|      Required ratio: +\d+\.\d+ \((Gate|Side|Cumulative|Cumulative side) area\)(?P<violated> \(VIOLATED\))?"
)


def count_antenna_report(report):
    # Count the nets and pins with a violated ratio in the check_antennas report
    nets, pins = set(), set()
    net = pin = None
    for line in need(report).read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        found = ANTENNA_LINE.fullmatch(line.rstrip())
        if found is None:
            raise FlowError(f"unparsed line in {report.name}: {line.strip()}")
        if found["net"]:
            net, pin = found["net"], None
        elif net is None:
            raise FlowError(f"{report.name}: line before the first net: {line.strip()}")
        elif found["pin"]:
            pin = (net, found["pin"])
        elif pin is None:
            raise FlowError(f"{report.name}: line before the first pin of {net}: {line.strip()}")
        elif found["violated"]:
            nets.add(net)
            pins.add(pin)
    return len(nets), len(pins)


def count_antennas(log, report):
    # Take the nets from the report, checked against the summary of the same check
    counted = count_antenna_report(report)
    logged = count_antenna_log(log)
    if counted != logged:
        raise FlowError(f"{report.name} holds {counted[0]} nets and {counted[1]} pins with antenna violations, "
                        f"the summary in {log.name} {logged[0]} and {logged[1]}")
    return counted


def count_violations(reports, logs):
    """Return the detailed router's DRC markers plus the nets with antenna violations."""
    route_markers = count_route_drc(reports / "5_route_drc.rpt")
    route_total = count_route_log_drc(logs / "5_2_route.log")
    if route_markers != route_total:
        raise FlowError(f"5_route_drc.rpt holds {route_markers} markers, the router's log {route_total}")
    antenna_nets, antenna_pins = count_antennas(logs / "5_2_route.log", reports / "drt_antennas.log")
    say(f"detailed route DRC {route_total}, antenna nets {antenna_nets}, antenna pins {antenna_pins}")
    return route_total + antenna_nets


def check_constraints(report):
    # Fail on any check_setup warning, since an untimed path has no slack
    lines = [line for line in need(report).read_text(errors="replace").splitlines() if line.strip()]
    if lines:
        raise FlowError(f"check_setup in {report}:\n" + "\n".join(lines[:20]))


def run_timing(flow_dir, dirs, settings, log):
    results = dirs["results"]
    env = dict(os.environ)
    env.update({
        "LINQUAD_ODB": str(need(results / "6_final.odb")),
        "LINQUAD_SPEF": str(need(results / "6_final.spef")),
        "LINQUAD_SDC": settings["SDC_FILE"],
        "LINQUAD_SLOW_LIB": settings["SLOW_LIB_FILES"],
        "LINQUAD_FAST_LIB": settings["FAST_LIB_FILES"],
        "LINQUAD_REPORTS": str(dirs["reports"]),
    })
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
               str(flow_dir / "timing.tcl")]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing run failed, see {log}\n{tail(log)}")
    return parse_timing(result.stdout, log)


def parse_timing(text, log):
    slacks = {}
    cells = None
    area = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "linquad:":
            continue
        if words[1] == "slack" and len(words) == 5:
            slacks[(words[2], words[3])] = parse_number(words[4], line)
        elif words[1] == "cells" and len(words) == 4:
            cells = int(words[2])
            area = parse_number(words[3], line)
        else:
            raise FlowError(f"unparsed timing line: {line}")
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    if missing or cells is None:
        raise FlowError(f"timing run gave no {', '.join(missing) or 'cell count'}, see {log}")
    return slacks, cells, area


def parse_number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"unparsed number in: {line}") from None
    if math.isnan(value):
        raise FlowError(f"no number in: {line}")
    # OpenSTA reports an untimed corner as a huge slack
    if abs(value) > 1e6:
        raise FlowError(f"no timed path: {line}")
    return value


def worst_slacks(slacks):
    """Return the worst setup and hold slack over the corners."""
    worst = {}
    for check in ("setup", "hold"):
        values = [slacks.get((check, corner)) for corner in CORNERS]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise FlowError(f"{check} slack by corner {', '.join(CORNERS)} is {values}")
        worst[check] = min(values)
    return worst


def main():
    root = Path.cwd()
    flow_dir = root / "flow"
    config = need(flow_dir / "config.mk")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    need(flow_home / "Makefile")

    # Start from an empty run folder
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else root / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    dirs = stage_dirs(work)
    for kind in dirs:
        shutil.rmtree(work / kind, ignore_errors=True)
    make_log = work / "flow.log"
    make_log.write_text("")
    say(f"running in {work} on {CORES} cores, log {make_log}")
    settings = flow_settings(flow_home, config, work, ["VERILOG_FILES", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"])

    # Run the stages one by one
    start = time.monotonic()
    for stage in STAGES:
        begin = time.monotonic()
        say(f"{stage} ...")
        if run_make(flow_home, config, work, stage, make_log) != 0:
            raise FlowError(f"stage {stage} failed, see {make_log} and {dirs['logs']}\n{tail(make_log)}")
        say(f"{stage} done in {time.monotonic() - begin:.0f} s")
    say(f"whole flow took {time.monotonic() - start:.0f} s")

    # Count routing and antenna violations
    reports = dirs["reports"]
    violations = count_violations(reports, dirs["logs"])

    # Time the routed block at both corners with the derate
    say("timing 6_final.odb at slow and fast ...")
    slacks, cells, area = run_timing(flow_dir, dirs, settings, work / "timing.log")
    check_constraints(reports / "check_setup.rpt")
    for (check, corner), value in sorted(slacks.items()):
        say(f"{check} slack at {corner}: {value:.3f} ns")

    worst = worst_slacks(slacks)
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"violations = {violations}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    say(f"reports in {reports}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        say(f"error: {error}")
        sys.exit(1)
