# power-up calibration tests

import math
from pathlib import Path

import pytest

from linquad.calibrate import CalibrationError, calibrate, read_lag_curves

CURVES = Path(__file__).parent / "cases/lag_curves.txt"


def line(start, slope):
    """Lag falling by slope degrees a code from start at code 0."""
    return lambda code: start - slope * code


def strict(lags):
    """Lag lookup that fails on any code outside 0 to 15 instead of wrapping."""
    def lag_at(code):
        if not 0 <= code <= 15:
            raise AssertionError(f"code {code} was measured")
        return lags[code]
    return lag_at


def test_curves_reach_the_nearest_code():
    curves = read_lag_curves(CURVES)
    assert len(curves) == 10
    for (corner, range_), lags in curves.items():
        nearest = min(range(16), key=lambda code: (abs(lags[code] - 90), code))
        code, measured = calibrate(strict(lags))
        print(f"{corner} range {range_}: code {code}, nearest {nearest}, measured {[c for c, _ in measured]}")
        assert code == nearest
        assert len(measured) <= 6


def test_crossing_nearer_the_lower_code():
    # 90.5 at code 6 and 87.5 at code 7
    code, _ = calibrate(line(108.5, 3))
    print(f"lower code nearer: {code}")
    assert code == 6


def test_crossing_nearer_the_upper_code():
    # 92.5 at code 6 and 89.5 at code 7
    code, _ = calibrate(line(110.5, 3))
    print(f"upper code nearer: {code}")
    assert code == 7


def test_crossing_at_every_code():
    for target in range(16):
        for offset in (-0.4, 0.4):
            code, _ = calibrate(line(90 + 2 * target + offset, 2))
            assert code == target, (target, offset, code)
    print("every code reached from both sides")


def test_equal_errors_keep_the_lower_code():
    code, _ = calibrate(line(91 + 2 * 5, 2))
    print(f"91 and 89 degrees at codes 5 and 6: {code}")
    assert code == 5


def test_all_positive_stops_at_code_15():
    code, measured = calibrate(strict([120 - code for code in range(16)]))
    print(f"all lag above 90: code {code}, measured {[c for c, _ in measured]}")
    assert code == 15
    assert [c for c, _ in measured] == [8, 12, 14, 15]


def test_all_negative_stops_at_code_0():
    code, measured = calibrate(strict([80 - code for code in range(16)]))
    print(f"all lag below 90: code {code}, measured {[c for c, _ in measured]}")
    assert code == 0
    assert [c for c, _ in measured] == [8, 4, 2, 1, 0]


def test_search_order():
    _, measured = calibrate(line(108.5, 3))
    print(f"measured {[c for c, _ in measured]}")
    assert [c for c, _ in measured] == [8, 4, 6, 7, 6, 7]


@pytest.mark.parametrize("bad", [None, "", "eighty", "90.0.1", math.nan, math.inf, -math.inf, True, [90.0]])
def test_missing_or_garbled_phase_fails(bad):
    lags = [100 - 2 * code for code in range(16)]
    lags[6] = bad
    print(f"phase {bad!r} at code 6")
    with pytest.raises(CalibrationError):
        calibrate(lambda code: lags[code])


@pytest.mark.parametrize("text", ["typ 0 3 90.1\n", "typ 0 x 90.1\n", "typ 0 3\n", "typ 0 3 ninety\n",
                                  "typ 0 3 90.1\ntyp 0 3 90.2\n"])
def test_garbled_curve_file_fails(tmp_path, text):
    path = tmp_path / "curves.txt"
    path.write_text("# corner range code lag_deg\n" + text)
    print(f"curve file {text!r}")
    with pytest.raises(CalibrationError):
        read_lag_curves(path)


def test_numeric_text_is_read():
    code, _ = calibrate(lambda code: f"{100 - 2 * code:.3f}")
    assert code == 5
