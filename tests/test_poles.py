# linquad pole finder tests

import sys
from pathlib import Path

import numpy as np
import pytest

# Import the package of this checkout, so that plain pytest works from any folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from linquad import poles  # noqa: E402
from linquad.measure import MeasurementError  # noqa: E402

F = 2e6
TIGHT = 0.005


def band(f=F, points_per_decade=40):
    decades = np.log10(poles.SWEEP_ABOVE * poles.SWEEP_BELOW)
    return np.geomspace(f / poles.SWEEP_BELOW, poles.SWEEP_ABOVE * f, int(decades * points_per_decade) + 1)


def chain(frequencies, pole_ratios, f=F, zero_ratio=1.0, doublets=(), gain=-1.0):
    """An all-pass zero at zero_ratio f over real poles at pole_ratios f, with (pole, zero) doublets."""
    s = 2j * np.pi * np.asarray(frequencies)
    w = 2 * np.pi * f
    transfer = gain * (1 - s / (zero_ratio * w))
    for ratio in pole_ratios:
        transfer = transfer / (1 + s / (ratio * w))
    for pole, zero in doublets:
        transfer = transfer * (1 + s / (zero * w)) / (1 + s / (pole * w))
    return transfer


def resonance(frequencies, ratio, damping, f=F):
    s = 2j * np.pi * np.asarray(frequencies)
    w = 2 * np.pi * ratio * f
    return 1 / ((s / w) ** 2 + 2 * damping * s / w + 1)


def write_sweep(path, frequencies, transfer):
    rows = [f" {f:.15e}  {h.real:.15e}  {f:.15e}  {h.imag:.15e} " for f, h in zip(frequencies, transfer)]
    path.write_text("\n".join(rows) + "\n")
    return rows


# known poles, both orders

@pytest.mark.parametrize("ratios", [(1.0, 22.0), (22.0, 1.0), (1.15, 14.2), (14.2, 1.15), (0.9, 6.3), (6.3, 0.9)])
def test_known_poles_both_orders(ratios):
    frequencies = band()
    main, second, *_ = poles.pole_ratios(frequencies, chain(frequencies, ratios), F)
    print(f"poles {ratios}: main {main:.5f} f, second {second:.5f} f")
    assert main == pytest.approx(min(ratios), rel=TIGHT)
    assert second == pytest.approx(max(ratios), rel=TIGHT)


@pytest.mark.parametrize("f", [500e3, 2e6])
def test_both_ranges(f):
    frequencies = band(f)
    main, second, *_ = poles.pole_ratios(frequencies, chain(frequencies, (1.06, 56.6), f), f)
    print(f"f {f:g}: main {main:.5f} f, second {second:.5f} f")
    assert main == pytest.approx(1.06, rel=TIGHT)
    assert second == pytest.approx(56.6, rel=TIGHT)


def test_half_or_double_second_pole_is_told_apart():
    frequencies = band()
    found = [poles.pole_ratios(frequencies, chain(frequencies, (1.0, ratio)), F)[1] for ratio in (11.0, 22.0, 44.0)]
    print("second poles found: " + ", ".join(f"{ratio:.4f}" for ratio in found))
    assert found[0] == pytest.approx(11.0, rel=TIGHT)
    assert found[1] == pytest.approx(22.0, rel=TIGHT)
    assert found[2] == pytest.approx(44.0, rel=TIGHT)


def test_third_pole_is_not_second():
    frequencies = band()
    main, second, found, *_ = poles.pole_ratios(frequencies, chain(frequencies, (40.0, 1.0, 12.0)), F)
    print(f"poles 1, 12, 40: main {main:.5f} f, second {second:.5f} f")
    assert main == pytest.approx(1.0, rel=TIGHT)
    assert second == pytest.approx(12.0, rel=TIGHT)
    assert sorted(abs(found) / F) == pytest.approx([1.0, 12.0, 40.0], rel=TIGHT)


def test_complex_pair_counts_by_magnitude():
    frequencies = band()
    transfer = chain(frequencies, (1.27,)) * resonance(frequencies, 6.3, 0.4)
    main, second, found, *_ = poles.pole_ratios(frequencies, transfer, F)
    print(f"pole 1.27 and a pair at 6.3: main {main:.5f} f, second {second:.5f} f")
    assert main == pytest.approx(1.27, rel=TIGHT)
    assert second == pytest.approx(6.3, rel=TIGHT)
    assert np.count_nonzero(found.imag) == 2


# doublets

def test_doublet_is_shown_but_not_counted():
    frequencies = band()
    transfer = chain(frequencies, (1.15, 14.2), doublets=[(1.54, 1.51), (7.24, 7.47)])
    main, second, found, zeros, doublets, *_ = poles.pole_ratios(frequencies, transfer, F)
    print(f"doublets at 1.54 and 7.24: main {main:.5f} f, second {second:.5f} f")
    assert main == pytest.approx(1.15, rel=TIGHT)
    assert second == pytest.approx(14.2, rel=TIGHT)
    assert sorted(abs(pole) / F for pole, _ in doublets) == pytest.approx([1.54, 7.24], rel=TIGHT)


def test_pole_apart_from_its_zero_counts():
    frequencies = band()
    transfer = chain(frequencies, (1.0, 8.0), doublets=[(4.0, 6.0)])
    main, second, *_ = poles.pole_ratios(frequencies, transfer, F)
    print(f"pole 4 with a zero at 6: second {second:.5f} f")
    assert second == pytest.approx(4.0, rel=TIGHT)


def test_pole_below_the_main_one_is_not_the_main_one():
    frequencies = band()
    transfer = chain(frequencies, (1.24, 17.4), doublets=[(0.243, 0.268)])
    main, second, *_ = poles.pole_ratios(frequencies, transfer, F)
    print(f"damper pair at 0.243 and 0.268: main {main:.5f} f, second {second:.5f} f")
    assert main == pytest.approx(1.24, rel=TIGHT)
    assert second == pytest.approx(17.4, rel=TIGHT)


def test_right_half_plane_zero_does_not_hide_the_main_pole():
    frequencies = band()
    main, second, *_ = poles.pole_ratios(frequencies, chain(frequencies, (1.0, 22.0), zero_ratio=1.02), F)
    assert main == pytest.approx(1.0, rel=TIGHT)
    assert second == pytest.approx(22.0, rel=TIGHT)


def test_mirrored_zeros_of_a_sharp_resonance_are_not_a_doublet():
    frequencies = band()
    s = 2j * np.pi * frequencies
    w = 2 * np.pi * 6.3 * F
    transfer = chain(frequencies, (1.0,)) * ((s / w) ** 2 - 0.06 * s / w + 1) * resonance(frequencies, 6.3, 0.03)
    main, second, *_ = poles.pole_ratios(frequencies, transfer, F)
    print(f"pair at 6.3 with mirrored zeros: second {second:.5f} f")
    assert second == pytest.approx(6.3, rel=TIGHT)


# sweeps that must fail

def test_one_pole_is_not_enough():
    frequencies = band()
    with pytest.raises(MeasurementError, match="two needed"):
        poles.pole_ratios(frequencies, chain(frequencies, (1.0,)), F)


def test_main_pole_far_from_f():
    frequencies = band()
    with pytest.raises(MeasurementError, match="not near f"):
        poles.pole_ratios(frequencies, chain(frequencies, (0.2, 22.0)), F)


def test_no_pole_above_the_main_one():
    frequencies = band()
    with pytest.raises(MeasurementError, match="no pole above"):
        poles.pole_ratios(frequencies, chain(frequencies, (0.1, 1.0)), F)


def test_noise_has_no_fit():
    frequencies = band()
    random = np.random.default_rng(3)
    transfer = random.uniform(0.5, 1.5, frequencies.size) * np.exp(1j * random.uniform(-3, 3, frequencies.size))
    with pytest.raises(MeasurementError, match="no fit"):
        poles.pole_ratios(frequencies, transfer, F)


@pytest.mark.parametrize("damage", ["empty", "short", "nan", "inf", "zero", "unsorted", "negative", "lengths"])
def test_damaged_sweep(damage):
    frequencies = band()
    transfer = chain(frequencies, (1.0, 22.0))
    if damage == "empty":
        frequencies, transfer = frequencies[:0], transfer[:0]
    elif damage == "short":
        frequencies, transfer = frequencies[:5], transfer[:5]
    elif damage == "nan":
        transfer[40] = np.nan
    elif damage == "inf":
        frequencies[40] = np.inf
    elif damage == "zero":
        transfer[40] = 0
    elif damage == "unsorted":
        frequencies[[40, 41]] = frequencies[[41, 40]]
    elif damage == "negative":
        frequencies = frequencies - frequencies[3]
    elif damage == "lengths":
        transfer = transfer[:-1]
    with pytest.raises(MeasurementError):
        poles.pole_ratios(frequencies, transfer, F)


def test_sweep_file_round_trip(tmp_path):
    frequencies = band()
    write_sweep(tmp_path / "sweep.txt", frequencies, chain(frequencies, (1.0, 22.0)))
    read_frequencies, transfer = poles.read_sweep(tmp_path / "sweep.txt")
    main, second, *_ = poles.pole_ratios(read_frequencies, transfer, F)
    assert main == pytest.approx(1.0, rel=TIGHT)
    assert second == pytest.approx(22.0, rel=TIGHT)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        poles.read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage", ["garbled", "cut", "reversed", "one_vector"])
def test_damaged_sweep_file(tmp_path, damage):
    frequencies = band()
    rows = write_sweep(tmp_path / "sweep.txt", frequencies, chain(frequencies, (1.0, 22.0)))
    if damage == "garbled":
        rows[20] = rows[20][:30] + "#" + rows[20][31:]
    elif damage == "cut":
        rows[-1] = rows[-1][:40]
    elif damage == "reversed":
        rows = rows[::-1]
    elif damage == "one_vector":
        rows = [" ".join(row.split()[:2]) for row in rows]
    (tmp_path / "sweep.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        poles.read_sweep(tmp_path / "sweep.txt")
