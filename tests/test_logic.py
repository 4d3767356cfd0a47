# linquad trim controller bench tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# Import the package of this checkout, so that plain pytest works from any folder
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linquad import logic  # noqa: E402
from linquad.calibrate import calibrate, read_lag_curves  # noqa: E402
from linquad.logic import LogicError  # noqa: E402

FINISH = "linquad_trim_tb.sv:289: $finish called at 31686150000 (1ps)"


def require_icarus():
    # CI installs Icarus, so a missing one fails here rather than skipping
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be installed"


# total parser
def test_total_is_read():
    assert logic.parse_total(["case typ range 0: code 6 expected 6 ok", "failures = 3", FINISH]) == 3


def test_zero_total_is_read():
    assert logic.parse_total(["failures = 0"]) == 0


def test_missing_total_fails():
    with pytest.raises(LogicError, match="without printing"):
        logic.parse_total(["case typ range 0: code 6 expected 6 ok", FINISH])


def test_empty_output_fails():
    with pytest.raises(LogicError):
        logic.parse_total([])


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = 1.5", "failures = -1",
                                  "failures: 0", "failures = 0 of 95", "failures = 00x"])
def test_garbled_total_fails(line):
    with pytest.raises(LogicError, match="unparsed"):
        logic.parse_total([line])


def test_two_totals_fail():
    with pytest.raises(LogicError, match="2 totals"):
        logic.parse_total(["failures = 0", "failures = 0"])


# Icarus runs
def test_compile_error_fails(tmp_path):
    require_icarus()
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n    initial begin\n        $display(\"failures = 0\")\n    end\nendmodule\n")
    with pytest.raises(LogicError, match="does not compile"):
        logic.compile_bench("broken", [source], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError, match="does not exist"):
        logic.compile_bench("missing", [tmp_path / "missing.sv"], tmp_path)


def test_bench_without_total_fails(tmp_path):
    require_icarus()
    source = tmp_path / "silent.sv"
    source.write_text("module silent;\n    initial begin\n        $display(\"case one: ok\");\n"
                      "        $finish;\n    end\nendmodule\n")
    executable = logic.compile_bench("silent", [source], tmp_path)
    with pytest.raises(LogicError, match="without printing"):
        logic.run_bench("silent", executable, tmp_path)


def test_bench_that_stops_with_an_error_fails(tmp_path):
    require_icarus()
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal;\n    initial begin\n        $display(\"failures = 0\");\n"
                      "        $fatal(1, \"stopped\");\n    end\nendmodule\n")
    executable = logic.compile_bench("fatal", [source], tmp_path)
    with pytest.raises(LogicError, match="exited with status"):
        logic.run_bench("fatal", executable, tmp_path)


def test_real_bench_agrees_with_the_python_trim(tmp_path):
    # The failure count itself is the logic_bench row's to judge, so only its form is checked here
    require_icarus()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "linquad.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stderr
    assert logic.TOTAL.fullmatch(lines[-1])

    # compare every corner curve with the Python procedure on the same lags
    reached = {}
    for line in lines:
        if line.startswith("curve "):
            _, corner, range_, _, code = line.split()
            reached[corner, int(range_)] = int(code)
    curves = read_lag_curves(logic.CURVES)
    assert reached.keys() == curves.keys()
    for key, lags in curves.items():
        code, _ = calibrate(lambda code: lags[code])
        print(f"{key[0]} range {key[1]}: controller {reached[key]}, Python {code}")
        assert reached[key] == code
