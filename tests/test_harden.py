# Flow report readers

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("harden", ROOT / "flow" / "harden.py")
harden = importlib.util.module_from_spec(spec)
spec.loader.exec_module(harden)


def test_route_markers_match_the_router_log():
    assert harden.count_route_drc(CASES / "route_drc_27.rpt") == 27
    assert harden.count_route_log_drc(CASES / "route_27.log") == 27


def test_clean_route_report_is_empty(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert harden.count_route_drc(report) == 0


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(harden.FlowError):
        harden.count_route_drc(tmp_path / "5_route_drc.rpt")


def test_garbled_route_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net:a net:b\nsomething else\n")
    with pytest.raises(harden.FlowError):
        harden.count_route_drc(report)


def test_router_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(harden.FlowError):
        harden.count_route_log_drc(log)


def antenna_log(tmp_path, nets, pins):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 40 net violations.\n[INFO ANT-0001] Found 52 pin violations.\n"
                   "[INFO DRT-0195] Start detail routing.\n"
                   f"[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n")
    return log


def test_last_antenna_summary_counts(tmp_path):
    assert harden.count_antenna_log(antenna_log(tmp_path, 1, 2)) == (1, 2)


def test_antenna_summary_missing_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(harden.FlowError):
        harden.count_antenna_log(log)


# antenna report

@pytest.mark.parametrize("name, nets, pins", [("drt_antennas_3.log", 3, 3), ("drt_antennas_9.log", 9, 11)])
def test_antenna_report_counts_nets(name, nets, pins):
    counted = harden.count_antenna_report(CASES / name)
    print(f"{name}: {counted[0]} nets, {counted[1]} pins")
    assert counted == (nets, pins)


def test_clean_antenna_report_is_empty(tmp_path):
    report = tmp_path / "drt_antennas.log"
    report.write_text("")
    assert harden.count_antenna_report(report) == (0, 0)


def test_missing_antenna_report_fails(tmp_path):
    with pytest.raises(harden.FlowError):
        harden.count_antennas(antenna_log(tmp_path, 0, 0), tmp_path / "drt_antennas.log")


@pytest.mark.parametrize("old, new", [
    ("Required ratio:   30.00 (Cumulative area) (VIOLATED)", "Required ratio:   30.00 (Cumulative area) (VIOLATE"),
    ("Partial area ratio:  158.01", "Partial area ratio:  nan"),
    ("Net: range\n", ""),
    ("  Pin:   input10/A (sg13g2_buf_1)\n", ""),
    ("    Layer: Metal2\n", "    Layer: Metal2\n[WARNING ANT-0010] net range has no routing\n"),
])
def test_garbled_antenna_report_fails(tmp_path, old, new):
    text = (CASES / "drt_antennas_3.log").read_text()
    assert old in text
    report = tmp_path / "drt_antennas.log"
    report.write_text(text.replace(old, new, 1))
    with pytest.raises(harden.FlowError):
        harden.count_antenna_report(report)


def test_antenna_report_must_match_the_summary(tmp_path):
    report = CASES / "drt_antennas_9.log"
    assert harden.count_antennas(antenna_log(tmp_path, 9, 11), report) == (9, 11)
    with pytest.raises(harden.FlowError):
        harden.count_antennas(antenna_log(tmp_path, 0, 0), report)


def flow_reports(tmp_path, antenna_report, nets, pins):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text(antenna_report)
    (logs / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 0.\n" + antenna_log(tmp_path, nets, pins).read_text())
    return reports, logs


def test_antenna_nets_count_as_violations(tmp_path):
    # 9 nets with 11 violated pins among them
    reports, logs = flow_reports(tmp_path, (CASES / "drt_antennas_9.log").read_text(), 9, 11)
    assert harden.count_violations(reports, logs) == 9


def test_route_markers_and_antenna_nets_add(tmp_path):
    reports, logs = flow_reports(tmp_path, (CASES / "drt_antennas_3.log").read_text(), 3, 3)
    (reports / "5_route_drc.rpt").write_text((CASES / "route_drc_27.rpt").read_text())
    (logs / "5_2_route.log").write_text((CASES / "route_27.log").read_text() + antenna_log(tmp_path, 3, 3).read_text())
    assert harden.count_violations(reports, logs) == 30


def test_violations_without_antenna_report_fail(tmp_path):
    reports, logs = flow_reports(tmp_path, "", 0, 0)
    (reports / "drt_antennas.log").unlink()
    with pytest.raises(harden.FlowError):
        harden.count_violations(reports, logs)


TIMING = """linquad: slack setup slow 77.3756
linquad: slack hold slow 0.2070
linquad: slack setup fast 78.8040
linquad: slack hold fast 0.1277
linquad: cells 313 4604.94
"""


def test_timing_lines_are_read(tmp_path):
    slacks, cells, area = harden.parse_timing(TIMING, tmp_path / "timing.log")
    assert slacks["setup", "slow"] == pytest.approx(77.3756)
    assert slacks["hold", "fast"] == pytest.approx(0.1277)
    assert (cells, area) == (313, pytest.approx(4604.94))


@pytest.mark.parametrize("broken", [
    TIMING.replace("linquad: slack hold fast 0.1277\n", ""),
    TIMING.replace("0.1277", "INF"),
    TIMING.replace("0.1277", "1e+30"),
    TIMING.replace("0.1277", "nan"),
    TIMING + "linquad: surprise 1\n",
])
def test_broken_timing_fails(tmp_path, broken):
    with pytest.raises(harden.FlowError):
        harden.parse_timing(broken, tmp_path / "timing.log")


def test_check_setup_warning_fails(tmp_path):
    report = tmp_path / "check_setup.rpt"
    report.write_text("Warning: There are 7 unconstrained endpoints.\n  busy\n")
    with pytest.raises(harden.FlowError):
        harden.check_constraints(report)


# worst slack of the two corners

@pytest.mark.parametrize("slow, fast", [((77.31, 0.201), (78.94, 0.135)), ((78.94, 0.135), (77.31, 0.201)),
                                        ((-1.25, 0.201), (78.94, -0.05)), ((78.94, -0.05), (-1.25, 0.201))])
def test_worst_slack_of_both_orders(slow, fast):
    slacks = {("setup", "slow"): slow[0], ("hold", "slow"): slow[1],
              ("setup", "fast"): fast[0], ("hold", "fast"): fast[1]}
    worst = harden.worst_slacks(slacks)
    print(f"slow {slow}, fast {fast}: worst setup {worst['setup']}, hold {worst['hold']}")
    assert worst == {"setup": min(slow[0], fast[0]), "hold": min(slow[1], fast[1])}


def test_worst_slack_from_timing_lines(tmp_path):
    slacks, _, _ = harden.parse_timing(TIMING, tmp_path / "timing.log")
    assert harden.worst_slacks(slacks) == {"setup": pytest.approx(77.3756), "hold": pytest.approx(0.1277)}


@pytest.mark.parametrize("garble", ["missing", "nan", "text", "none"])
def test_worst_slack_of_garbled_slacks_fails(garble):
    slacks = {("setup", "slow"): 77.31, ("hold", "slow"): 0.201, ("setup", "fast"): 78.94, ("hold", "fast"): 0.135}
    if garble == "missing":
        del slacks["hold", "fast"]
    else:
        slacks["hold", "slow"] = {"nan": float("nan"), "text": "0.201", "none": None}[garble]
    with pytest.raises(harden.FlowError):
        harden.worst_slacks(slacks)
