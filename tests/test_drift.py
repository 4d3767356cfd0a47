# drift window tests

import math

import pytest

from linquad.drift import window
from linquad.measure import MeasurementError

STEPS = [-40, -20, 0, 20, 40, 60, 85]


def test_rising_lag():
    # 0.2 deg per C through 90 deg at 25 C, so 86 and 94 deg fall at 5 and 45 C
    lags = [90 + 0.2 * (t - 25) for t in STEPS]
    low, high = window(STEPS, lags, 27)
    print(f"rising lag: window {low:.3f} to {high:.3f} C")
    assert low == pytest.approx(5)
    assert high == pytest.approx(45)


def test_falling_lag():
    lags = [90 - 0.1 * (t - 10) for t in STEPS]
    low, high = window(STEPS, lags, 27)
    print(f"falling lag: window {low:.3f} to {high:.3f} C")
    assert low == pytest.approx(-30)
    assert high == pytest.approx(50)


def test_window_reaching_the_ends():
    lags = [88 + 0.02 * t for t in STEPS]
    low, high = window(STEPS, lags, 27)
    print(f"flat lag: window {low} to {high} C")
    assert (low, high) == (-40, 85)


def test_unequal_sides_in_both_orders():
    steep_cold = [70, 80, 89, 90, 91, 92, 93.5]
    steep_hot = [86.5, 88, 89, 90, 91, 100, 110]
    cold_low, cold_high = window(STEPS, steep_cold, 27)
    hot_low, hot_high = window(STEPS, steep_hot, 27)
    print(f"steep cold side {cold_low:.2f} to {cold_high:.2f} C, steep hot side {hot_low:.2f} to {hot_high:.2f} C")
    assert cold_low == pytest.approx(-20 + 20 * 6 / 9)
    assert cold_high == 85
    assert hot_low == -40
    assert hot_high == pytest.approx(40 + 20 * 3 / 9)


def test_start_outside_the_window_fails():
    with pytest.raises(MeasurementError):
        window(STEPS, [95 + t / 100 for t in STEPS], 27)


@pytest.mark.parametrize("case", ["nan", "short", "unsorted", "outside"])
def test_garbled_input_fails(case):
    steps, lags, start = list(STEPS), [90.0] * len(STEPS), 27
    if case == "nan":
        lags[3] = math.nan
    elif case == "short":
        lags = lags[:-1]
    elif case == "unsorted":
        steps[2], steps[3] = steps[3], steps[2]
    else:
        start = 100
    print(f"garbled drift: {case}")
    with pytest.raises(MeasurementError):
        window(steps, lags, start)
