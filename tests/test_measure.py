# linquad measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

# Import the package of this checkout, so that plain pytest works from any folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from linquad import measure  # noqa: E402
from linquad.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"
F = 500e3
CYCLES = 10
TIGHT_DEG = 0.05


def uniform_time(cycles=15, per_cycle=400, f=F):
    return np.arange(cycles * per_cycle + 1) / (per_cycle * f)


def ragged_time(cycles=15, f=F, seed=7):
    """Time points spaced at random between T/1000 and T/400, as an adaptive step gives."""
    steps = np.random.default_rng(seed).uniform(1 / 1000, 1 / 400, size=int(cycles * 700)) / f
    t = np.concatenate([[0], np.cumsum(steps)])
    return t[t <= cycles / f]


def sine(t, lag_deg=0.0, amplitude=1e-6, offset=0.0, f=F, harmonics=()):
    """A sine lagging sin(wt) by lag_deg, with (order, share) harmonics on the same phase."""
    angle = 2 * np.pi * f * t - np.radians(lag_deg)
    wave = np.sin(angle)
    for order, share in harmonics:
        wave = wave + share * np.sin(order * angle)
    return offset + amplitude * wave


# phase lag, both orders

@pytest.mark.parametrize("lag", [90.0, 30.0, -30.0, 150.0, -150.0, 179.0, 1.0])
def test_known_lag_both_orders(lag):
    t = uniform_time()
    reference, signal = sine(t), sine(t, lag, amplitude=2.3e-6, offset=9e-6)
    forward = measure.phase_lag_deg(t, reference, signal, F, CYCLES)
    backward = measure.phase_lag_deg(t, signal, reference, F, CYCLES)
    print(f"lag {lag:+.1f}: forward {forward:+.4f}, backward {backward:+.4f}")
    assert forward == pytest.approx(lag, abs=TIGHT_DEG)
    assert backward == pytest.approx(-lag, abs=TIGHT_DEG)


def test_lead_reads_negative():
    t = uniform_time()
    measured = measure.phase_lag_deg(t, sine(t), sine(t, -30.0), F, CYCLES)
    print(f"lead of 30 deg reads {measured:+.4f}")
    assert measured == pytest.approx(-30.0, abs=TIGHT_DEG)


def test_half_cycle_is_plus_180():
    t = uniform_time()
    measured = measure.phase_lag_deg(t, sine(t), -sine(t), F, CYCLES)
    print(f"inverted signal reads {measured:+.4f}")
    assert measured == pytest.approx(180.0, abs=TIGHT_DEG)


def test_only_the_last_cycles_count():
    # Corrupt the first cycles, which lie outside the window
    t = uniform_time()
    signal = sine(t, 90.0)
    signal[t < 4.5 / F] = 5e-6
    measured = measure.phase_lag_deg(t, sine(t), signal, F, CYCLES)
    print(f"lag with a disturbed start {measured:+.4f}")
    assert measured == pytest.approx(90.0, abs=TIGHT_DEG)


def test_lag_on_ragged_grid():
    t = ragged_time()
    print(f"{t.size} points, steps {np.diff(t).min() * F:.5f} T to {np.diff(t).max() * F:.5f} T")
    for lag in (90.0, -30.0):
        measured = measure.phase_lag_deg(t, sine(t), sine(t, lag), F, CYCLES)
        print(f"lag {lag:+.1f} on ragged grid reads {measured:+.4f}")
        assert measured == pytest.approx(lag, abs=TIGHT_DEG)


# distortion and averages

def test_thd_of_known_harmonics():
    t = uniform_time()
    signal = sine(t, 40.0, offset=3e-6, harmonics=[(2, 0.005), (3, 0.003)])
    expected = 100 * np.hypot(0.005, 0.003)
    measured = measure.thd_pct(t, signal, F, CYCLES)
    print(f"THD {measured:.5f} % against {expected:.5f} %")
    assert measured == pytest.approx(expected, abs=0.002)


def test_thd_on_ragged_grid():
    t = ragged_time()
    signal = sine(t, harmonics=[(2, 0.005), (3, 0.003)])
    expected = 100 * np.hypot(0.005, 0.003)
    measured = measure.thd_pct(t, signal, F, CYCLES)
    print(f"THD on ragged grid {measured:.5f} % against {expected:.5f} %")
    assert measured == pytest.approx(expected, abs=0.005)


def test_thd_of_pure_sine_is_small():
    t = ragged_time()
    measured = measure.thd_pct(t, sine(t), F, CYCLES)
    print(f"THD of a pure sine on ragged grid {measured:.5f} %")
    assert measured < 0.005


def test_average_over_whole_cycles():
    t = ragged_time()
    measured = measure.average(t, sine(t, 10.0, amplitude=5e-6, offset=-31e-6), F, CYCLES)
    print(f"average {measured * 1e6:.5f} uA")
    assert measured == pytest.approx(-31e-6, abs=1e-10)


# AC figures

def test_ac_lag():
    cases = {-1j: 90.0, np.exp(-1j * np.radians(30)): 30.0, np.exp(1j * np.radians(30)): -30.0,
             -1.0: 180.0, np.exp(1j * np.radians(170)): -170.0, np.exp(-1j * np.radians(170)): 170.0}
    for transfer, expected in cases.items():
        measured = measure.ac_lag_deg(2.5 * transfer)
        print(f"H = {transfer:.3f}: lag {measured:+.4f}")
        assert measured == pytest.approx(expected, abs=1e-9)
    lags = measure.ac_lag_deg(np.array(list(cases)))
    assert lags == pytest.approx(list(cases.values()), abs=1e-9)


def test_ripple():
    transfer = np.array([1.0, 2.0j, -0.5, 1.2])
    measured = measure.ripple_db(transfer)
    print(f"ripple {measured:.5f} dB")
    assert measured == pytest.approx(20 * np.log10(4), abs=1e-9)


def test_ac_rejects_zero_and_nan():
    with pytest.raises(MeasurementError):
        measure.ac_lag_deg(np.array([1.0, 0.0]))
    with pytest.raises(MeasurementError):
        measure.ripple_db([1.0, np.nan])
    with pytest.raises(MeasurementError):
        measure.ripple_db([])


# bad records

def test_truncated_record():
    t = uniform_time(cycles=9.5)
    with pytest.raises(MeasurementError, match="whole cycles"):
        measure.phase_lag_deg(t, sine(t), sine(t, 90.0), F, CYCLES)
    with pytest.raises(MeasurementError, match="whole cycles"):
        measure.thd_pct(t, sine(t), F, CYCLES)
    print("9.5 cycles refused where 10 are asked")


def test_exactly_enough_cycles():
    t = uniform_time(cycles=CYCLES)
    measured = measure.phase_lag_deg(t, sine(t), sine(t, 90.0), F, CYCLES)
    print(f"exactly {CYCLES} cycles read {measured:+.4f}")
    assert measured == pytest.approx(90.0, abs=TIGHT_DEG)


def test_empty_record():
    with pytest.raises(MeasurementError):
        measure.phase_lag_deg([], [], [], F, CYCLES)
    print("empty record refused")


def test_nan_and_inf():
    t = uniform_time()
    for bad in (np.nan, np.inf):
        signal = sine(t)
        signal[-100] = bad
        with pytest.raises(MeasurementError, match="NaN"):
            measure.phase_lag_deg(t, sine(t), signal, F, CYCLES)
        with pytest.raises(MeasurementError, match="NaN"):
            measure.average(t, signal, F, CYCLES)
    print("NaN and inf refused")


def test_time_not_increasing():
    t = uniform_time()
    repeated = t.copy()
    repeated[1000] = repeated[999]
    backwards = t.copy()
    backwards[[1000, 1001]] = backwards[[1001, 1000]]
    for bad in (repeated, backwards):
        with pytest.raises(MeasurementError, match="increasing"):
            measure.phase_lag_deg(bad, sine(t), sine(t, 90.0), F, CYCLES)
    print("repeated and reversed time points refused")


def test_mismatched_lengths():
    t = uniform_time()
    with pytest.raises(MeasurementError):
        measure.phase_lag_deg(t, sine(t), sine(t)[:-1], F, CYCLES)
    print("mismatched lengths refused")


def test_flat_signal_has_no_phase():
    t = uniform_time()
    with pytest.raises(MeasurementError, match="fundamental"):
        measure.phase_lag_deg(t, sine(t), np.full(t.size, 2e-6), F, CYCLES)
    print("flat signal refused")


# ngspice data files

def test_read_wrdata():
    t, first, second = measure.read_wrdata(CASES / "two_vectors.txt", 2)
    print(f"read {t.size} rows")
    assert t == pytest.approx([0, 1e-9, 2.5e-9, 4e-9])
    assert first == pytest.approx([0, 1e-6, 2e-6, 1.5e-6])
    assert second == pytest.approx([-3.3e-5, -3.2e-5, -3.1e-5, -3.0e-5])


@pytest.mark.parametrize("name, count, message", [
    ("unparsable_line.txt", 2, "unparsable"),
    ("wrong_columns.txt", 2, "columns"),
    ("cut_short.txt", 2, "columns"),
    ("empty.txt", 2, "no data"),
    ("two_vectors.txt", 3, "columns"),
    ("no_such_file.txt", 2, "cannot read"),
])
def test_garbled_wrdata(name, count, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / name, count)
    print(f"{name} refused")
