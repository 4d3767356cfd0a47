# linquad trim bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

# Import the package of this checkout, so that plain pytest works from any folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from linquad import trim  # noqa: E402
from linquad.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "trim"
OPERATING_POINT = CASES / "op_code6.txt"
NEXT_SUPPLY = CASES / "idd_code7.txt"
F = trim.FREQUENCIES[0]


@pytest.fixture
def corner(tmp_path, monkeypatch):
    # Give the corner its settings as the sign-off tool would, with empty deck files
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    settings = {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "netlist.spice", "DIR": tmp_path / "run",
                "CORNER": "typ", "VDD": "1.2", "TEMP": "27", "SEED": "1"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return trim.Corner([])


def write_pins(path, volts):
    """Copy the code 6 operating point with the CODE pins set to volts."""
    words = OPERATING_POINT.read_text().split()
    for bit, level in enumerate(volts):
        words[3 + 2 * bit] = f"{level:.15e}"
    path.write_text(" ".join(words) + "\n")
    return path


# CODE pins

def test_pins_carrying_the_code_give_the_branch(corner):
    branch = corner.operating_point(OPERATING_POINT, 6)
    print(f"branch current at code 6: {1e6 * branch:.4f} uA")
    assert branch == pytest.approx(21.31219750321916e-6, rel=1e-12)


@pytest.mark.parametrize("code", [7, 14, 2, 9, 0])
def test_pins_carrying_another_code_fail(corner, code):
    with pytest.raises(trim.TrimError, match="carry code 6"):
        corner.operating_point(OPERATING_POINT, code)


@pytest.mark.parametrize("volts, carried", [((1.2, 1.2, 1.2, 0.0), 7), ((0.0, 0.0, 0.0, 1.2), 8),
                                            ((0.55, 0.65, 0.0, 0.0), 2)])
def test_pins_read_against_half_the_supply(corner, tmp_path, volts, carried):
    path = write_pins(tmp_path / "op.txt", volts)
    assert corner.operating_point(path, carried) > 0
    with pytest.raises(trim.TrimError, match=f"carry code {carried}"):
        corner.operating_point(path, 6)


def test_missing_operating_point_fails(corner, tmp_path):
    with pytest.raises(MeasurementError):
        corner.operating_point(tmp_path / "search0_op6.txt", 6)


@pytest.mark.parametrize("garble", ["no branch", "text", "nan", "empty"])
def test_garbled_operating_point_fails(corner, tmp_path, garble):
    words = OPERATING_POINT.read_text().split()
    if garble == "no branch":
        words = words[2:]
    elif garble == "text":
        words[1] = "2.13e-05uA"
    elif garble == "nan":
        words[5] = "nan"
    else:
        words = []
    path = tmp_path / "op.txt"
    path.write_text(" ".join(words) + "\n")
    with pytest.raises(MeasurementError):
        corner.operating_point(path, 6)


# settling before the measured cycles

@pytest.mark.parametrize("frequency, cycles", [(500e3, 10), (2e6, 40), (1.5e6, 30), (1e6 / 3, 7)])
def test_settling_covers_the_controller_wait(frequency, cycles):
    assert trim.settling_cycles(frequency) == cycles
    assert cycles / frequency >= trim.SETTLING_TIME - 1e-12


# supply current at the next code

@pytest.mark.parametrize("code, above", [(6, 7), (0, 1), (14, 15), (15, 15)])
def test_next_code_stops_at_the_top(code, above):
    assert trim.next_code(code) == above


def test_pin_supply_reads_positive():
    measured = trim.pin_supply_ua(NEXT_SUPPLY)
    print(f"i(vdd) at code 7 reads {measured:.6f} uA")
    assert measured == pytest.approx(101.4074469497697, rel=1e-12)


def test_pin_supply_fed_back_reads_negative(tmp_path):
    path = tmp_path / "idd.txt"
    path.write_text(" 1.2e+00  3.5e-06\n")
    assert trim.pin_supply_ua(path) == pytest.approx(-3.5, rel=1e-12)


@pytest.mark.parametrize("garble", ["two points", "text", "nan", "empty", "two vectors"])
def test_garbled_pin_supply_fails(tmp_path, garble):
    line = NEXT_SUPPLY.read_text().strip()
    text = {"two points": f"{line}\n{line}\n", "text": "1.2 -101uA\n", "nan": "1.2 nan\n", "empty": "",
            "two vectors": f"{line} {line}\n"}[garble]
    path = tmp_path / "idd.txt"
    path.write_text(text)
    with pytest.raises((MeasurementError, trim.TrimError)):
        trim.pin_supply_ua(path)


def test_missing_pin_supply_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim.pin_supply_ua(tmp_path / "supply0_idd.txt")


# supply current

def record(drawn=90e-6, sunk=10e-6, cycles=15, per_cycle=400):
    """Time, i(vdd) and i(viref) for a supply that draws drawn and an IREF pin that sinks sunk, with ripple."""
    time = np.arange(cycles * per_cycle + 1) / (per_cycle * F)
    ripple = 3e-6 * np.sin(2 * np.pi * F * time) + 1e-6 * np.sin(4 * np.pi * F * time + 0.3)
    return time, -(drawn + ripple), sunk + 0.01 * ripple


def test_drawn_supply_reads_positive():
    time, supply, _ = record()
    measured = trim.supply_ua(time, supply, F)
    print(f"i(vdd) of -90 uA reads {measured:.6f} uA")
    assert measured == pytest.approx(90.0, abs=1e-6)


def test_total_adds_the_reference_sunk_into_the_pin():
    time, supply, reference = record(drawn=80.21e-6, sunk=9.97e-6)
    total = trim.total_supply_ua(time, supply, reference, F)
    print(f"80.21 uA from VDD and 9.97 uA into IREF read {total:.6f} uA")
    assert total == pytest.approx(90.18, abs=1e-6)
    assert trim.supply_ua(time, supply, F) == pytest.approx(80.21, abs=1e-6)


def test_supply_fed_back_reads_negative():
    # A circuit that returns current into VDD is not clipped to zero
    time, supply, reference = record(drawn=-5e-6, sunk=10e-6)
    assert trim.supply_ua(time, supply, F) == pytest.approx(-5.0, abs=1e-6)
    assert trim.total_supply_ua(time, supply, reference, F) == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("garble", ["nan in supply", "nan in reference", "short reference", "empty", "few cycles"])
def test_garbled_supply_record_fails(garble):
    time, supply, reference = record()
    if garble == "nan in supply":
        supply[-100] = np.nan
    elif garble == "nan in reference":
        reference[-100] = np.nan
    elif garble == "short reference":
        reference = reference[:-1]
    elif garble == "empty":
        time, supply, reference = np.array([]), np.array([]), np.array([])
    else:
        time, supply, reference = record(cycles=trim.MEASURED_CYCLES - 1)
    with pytest.raises(MeasurementError):
        trim.total_supply_ua(time, supply, reference, F)
    if garble != "nan in reference" and garble != "short reference":
        with pytest.raises(MeasurementError):
            trim.supply_ua(time, supply, F)


def test_mode_defaults_to_iref():
    assert trim.mode_from_arguments([]) == "iref"


def test_mode_track():
    assert trim.mode_from_arguments(["--mode", "track"]) == "track"


@pytest.mark.parametrize("arguments", [["--mode"], ["--mode", "internal"], ["--track"], ["--mode", "track", "extra"]])
def test_mode_refuses_other_arguments(arguments):
    with pytest.raises(trim.TrimError):
        trim.mode_from_arguments(arguments)


def test_deck_sets_the_track_pin(corner):
    assert ".param range=0 track=0" in corner.deck("test", {"range": 0}, [])
    corner.mode = "track"
    assert ".param range=0 track=1" in corner.deck("test", {"range": 0}, [])
