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


def test_last_antenna_summary_counts(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
                   "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")
    report = tmp_path / "drt_antennas.log"
    report.write_text("")
    assert harden.count_antennas(log, report) == (1, 2)


def test_antenna_summary_missing_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    report = tmp_path / "drt_antennas.log"
    report.write_text("")
    with pytest.raises(harden.FlowError):
        harden.count_antennas(log, report)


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
