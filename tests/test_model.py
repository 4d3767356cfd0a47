# linquad model bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

# Import the package of this checkout, so that plain pytest works from any folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from linquad import model, trim  # noqa: E402
from linquad.measure import MeasurementError  # noqa: E402

RANGE = 0
OMEGA = 2 * np.pi * trim.FREQUENCIES[RANGE]

# one set of distinct values, so that a swapped pair or a factor of 2 shows
CORE = {"gm1": 41e-6, "gm2": 29e-6, "gm3": 11e-6, "gmb1": 7.3e-6, "gds1": 0.61e-6, "gds2": 0.37e-6,
        "gmb3": 2.3e-6, "gds3": 0.19e-6, "cpq_core": 0.83e-12, "cqr": 0.29e-12,
        "cp_core": 0.47e-12, "cq_core": 0.53e-12, "cr_core": 0.17e-12}
BANK = {"cpq_bank": 84.1e-12, "cp_bank": 6.7e-12, "cq_bank": 2.9e-12, "loss": 3.1e-9}
REST = {"gsink": 0.43e-6, "gsource": 0.23e-6, "gmirror": 13e-6, "mirror": 11.7, "gout": 0.31e-6,
        "cp_rest": 2.13e-12, "cq_rest": 0.41e-12, "cr_rest": 0.37e-12, "cout_rest": 0.27e-12,
        "coupling_pq": 0.7e-9}
GREF = 3.7e-6
LEVELS = {"p": 0.311, "q": 0.702, "r": 0.251, "out": 0.4}
DC = {"vkp": 1.3e-6, "vkq": -2.1e-6, "vkr": 0.9e-6, "vkvdd": -40e-6, "vbp": -1e-12, "vbq": 2e-12,
      "vxp": -1.3e-6, "vxq": 2.1e-6, "vxr": -0.9e-6, "vxout": -0.68e-6, "ref": 0.58}


def block_admittances():
    """Admittances into the core, the bank and the rest, from their nodal equations."""
    y = {(hold, excited): 0j for hold in model.HOLDS for excited in model.EXCITED}
    jw = 1j * OMEGA

    # M1: gate Q, source P, drain VDD; into P flows -Id
    y["vkp", "q"] += -CORE["gm1"]
    y["vkp", "p"] += CORE["gm1"] + CORE["gmb1"] + CORE["gds1"]
    y["vkp", "vdd"] += -CORE["gds1"]

    # M2: gate P, drain Q, source VSS
    y["vkq", "p"] += CORE["gm2"]
    y["vkq", "q"] += CORE["gds2"]

    # M3: gate Q, source R, drain VDD
    y["vkr", "q"] += -CORE["gm3"]
    y["vkr", "r"] += CORE["gm3"] + CORE["gmb3"] + CORE["gds3"]
    y["vkr", "vdd"] += -CORE["gds3"]

    # core capacitances
    for (a, b), c in ((("vkp", "vkq"), CORE["cpq_core"]), (("vkq", "vkr"), CORE["cqr"])):
        y[a, a[2:]] += jw * c
        y[b, b[2:]] += jw * c
        y[a, b[2:]] += -jw * c
        y[b, a[2:]] += -jw * c
    for hold, c in (("vkp", CORE["cp_core"]), ("vkq", CORE["cq_core"]), ("vkr", CORE["cr_core"])):
        y[hold, hold[2:]] += jw * c

    # bank
    y["vbp", "p"] += jw * (BANK["cpq_bank"] + BANK["cp_bank"]) + BANK["loss"]
    y["vbp", "q"] += -jw * BANK["cpq_bank"] - BANK["loss"]
    y["vbq", "q"] += jw * (BANK["cpq_bank"] + BANK["cq_bank"]) + BANK["loss"]
    y["vbq", "p"] += -jw * BANK["cpq_bank"] - BANK["loss"]

    # rest: sink, source, mirror and output, with a supply term that the extraction ignores
    y["vxp", "p"] += REST["gsink"] + jw * REST["cp_rest"]
    y["vxp", "q"] += REST["coupling_pq"]
    y["vxp", "vdd"] += 5e-6
    y["vxq", "q"] += REST["gsource"] + jw * REST["cq_rest"]
    y["vxq", "vdd"] += -4e-6
    y["vxr", "r"] += REST["gmirror"] + jw * REST["cr_rest"]
    y["vxout", "r"] += REST["mirror"] * REST["gmirror"]
    y["vxout", "out"] += REST["gout"] + jw * REST["cout_rest"]
    y["vxout", "ref"] += 2e-7

    # IREF as seen from its AC current source, through the source's 10 MOhm and 1 pF
    for excited in model.EXCITED:
        y["ref", excited] = 0j
    y["ref", "ref"] = 1 / (GREF + 1e-7 + jw * 1e-12)
    return y


def expected_parameters():
    return {
        "vp0": LEVELS["p"], "vq0": LEVELS["q"], "vr0": LEVELS["r"], "vout0": LEVELS["out"],
        "vref0": DC["ref"], "iout_dc": DC["vxout"], "iref0": 10e-6 - DC["ref"] / 10e6,
        "gm1": CORE["gm1"], "gm2": CORE["gm2"], "gm3": CORE["gm3"], "gmb1": CORE["gmb1"],
        "gds1": CORE["gds1"], "gds2": CORE["gds2"], "gmb3": CORE["gmb3"], "gds3": CORE["gds3"],
        "gsink": REST["gsink"], "gsource": REST["gsource"], "gmirror": REST["gmirror"],
        "mirror": REST["mirror"], "gout": REST["gout"], "gref": GREF,
        "cpq": CORE["cpq_core"] + BANK["cpq_bank"],
        "cp": CORE["cp_core"] + BANK["cp_bank"] + REST["cp_rest"],
        "cq": CORE["cq_core"] + BANK["cq_bank"] + REST["cq_rest"],
        "cqr": CORE["cqr"],
        "cr": CORE["cr_core"] + REST["cr_rest"],
        "cout": REST["cout_rest"],
    }


def write_blocks(folder, admittance, dc):
    """Write the wrdata files of a block run: i(hold) = -Y, then v(xref), each after its scale."""
    frequency = trim.FREQUENCIES[RANGE]
    paths = {"dc": folder / "dc.txt"}
    paths["dc"].write_text(" ".join(f"0 {dc[hold]:.15e}" for hold in model.HOLDS + ["ref"]) + "\n")
    for excited in model.EXCITED:
        values = [-admittance[hold, excited] for hold in model.HOLDS] + [admittance["ref", excited]]
        words = []
        for value in values:
            words += [f"{frequency:.15e} {value.real:.15e}", f"{frequency:.15e} {value.imag:.15e}"]
        paths[excited] = folder / f"{excited}.txt"
        paths[excited].write_text(" ".join(words) + "\n")
    return paths


def check_values(values, expected):
    assert set(values) == set(expected)
    for name, value in expected.items():
        print(f"{name}: {values[name]:.6g}, expected {value:.6g}")
        assert values[name] == pytest.approx(value, rel=1e-6, abs=1e-24), name


# parameter extraction

def test_parameters_from_nodal_equations():
    values, checks = model.parameters(RANGE, LEVELS, block_admittances(), DC)
    check_values(values, expected_parameters())
    print(f"checks: {checks}")
    assert checks["bank_loss_s"] == pytest.approx(BANK["loss"])
    assert checks["rest_pq_s"] == pytest.approx(REST["coupling_pq"])
    assert checks["dc_p_a"] == pytest.approx(DC["vkp"] + DC["vbp"] + DC["vxp"])


def test_parameters_at_the_high_range_use_its_frequency():
    # The same capacitances at 2 MHz give four times the susceptance
    admittance = {key: (value.real + 4j * value.imag if key[0] != "ref" else 0j)
                  for key, value in block_admittances().items()}
    admittance["ref", "ref"] = 1 / (GREF + 1e-7 + 4j * OMEGA * 1e-12)
    values, _ = model.parameters(1, LEVELS, admittance, DC)
    check_values(values, expected_parameters())


def test_parameters_through_the_wrdata_files(tmp_path):
    # The files hold the held sources' currents, so a lost sign turns every gm negative
    admittance = block_admittances()
    paths = write_blocks(tmp_path, admittance, DC)
    read, dc = model.read_blocks(paths)
    assert set(read) == set(admittance)
    for key, value in admittance.items():
        assert read[key] == pytest.approx(value, rel=1e-12, abs=1e-30), key
    assert dc == pytest.approx(DC)
    values, _ = model.parameters(RANGE, LEVELS, read, dc)
    check_values(values, expected_parameters())


def test_missing_admittance_fails():
    admittance = block_admittances()
    del admittance["vkq", "p"]
    with pytest.raises(KeyError):
        model.parameters(RANGE, LEVELS, admittance, DC)


def test_missing_block_file_fails(tmp_path):
    paths = write_blocks(tmp_path, block_admittances(), DC)
    paths["q"].unlink()
    with pytest.raises(MeasurementError):
        model.read_blocks(paths)


@pytest.mark.parametrize("garble", ["drop a column", "text", "nan", "empty"])
def test_garbled_block_file_fails(tmp_path, garble):
    paths = write_blocks(tmp_path, block_admittances(), DC)
    words = paths["p"].read_text().split()
    if garble == "drop a column":
        words = words[:-2]
    elif garble == "text":
        words[5] = "1.2e-0x5"
    elif garble == "nan":
        words[3] = "nan"
    else:
        words = []
    paths["p"].write_text(" ".join(words) + "\n")
    with pytest.raises(MeasurementError):
        model.read_blocks(paths)


# code scaling

EXPONENTS = {
    # name: (exponent below mid code, exponent above it)
    "gm1": (0.52, 0.61), "gm2": (0.58, 0.67), "gm3": (0.64, 0.73),
    "gsource": (1.08, 0.94),
    "cp": (0.031, 0.017), "cq": (-0.012, -0.024), "cr": (0.21, 0.13),
}
FITTED = {
    "alpha_gm": ("gm1", "gm2", "gm3"), "alpha_source": ("gsource",),
    "beta_p": ("cp",), "beta_q": ("cq",), "beta_r": ("cr",),
}


def scaled_values(range_, code, units):
    """Parameters that follow (units + code)^exponent about mid code, with other exponents below and above it."""
    base = expected_parameters()
    base["cpq"] = 84.9e-12 if range_ == 0 else 19.3e-12
    base["gm1"] *= 1 + 0.1 * range_
    ratio = (units + code) / (units + model.MID_CODE)
    for name, (below, above) in EXPONENTS.items():
        base[name] *= ratio ** (below if code < model.MID_CODE else above)
    return base


def by_code(units=7):
    return {code: {range_: scaled_values(range_, code, units) for range_ in trim.FREQUENCIES}
            for code in model.CARD_CODES}


@pytest.mark.parametrize("mode, units", [("iref", 7), ("track", 11)])
def test_scaling_exponents_from_three_codes(mode, units):
    cards = model.scaled_cards(by_code(units), mode)
    for range_, card in cards.items():
        for exponent, names in FITTED.items():
            below = np.mean([EXPONENTS[name][0] for name in names])
            above = np.mean([EXPONENTS[name][1] for name in names])
            print(f"range {range_} {exponent}: {card[exponent + '_low']:.6f} / {card[exponent + '_high']:.6f}, "
                  f"expected {below:.6f} / {above:.6f}")
            assert card[f"{exponent}_low"] == pytest.approx(below, rel=1e-9)
            assert card[f"{exponent}_high"] == pytest.approx(above, rel=1e-9)


def test_card_takes_the_mid_code_and_both_banks():
    found = by_code()
    cards = model.scaled_cards(found, "iref")
    for range_, card in cards.items():
        mid = found[model.MID_CODE][range_]
        assert card["gm1"] == pytest.approx(mid["gm1"])
        assert card["gsink"] == pytest.approx(mid["gsink"])
        for name in model.BANK:
            assert name not in card
            assert card[f"{name}_low"] == pytest.approx(found[model.MID_CODE][0][name])
            assert card[f"{name}_high"] == pytest.approx(found[model.MID_CODE][1][name])


def test_scaling_without_an_end_code_fails():
    found = by_code()
    del found[15]
    with pytest.raises(KeyError):
        model.scaled_cards(found, "iref")


def test_scaling_without_a_parameter_fails():
    found = by_code()
    del found[0][1]["cr"]
    with pytest.raises(KeyError):
        model.scaled_cards(found, "iref")


# The fit takes the logarithm of each ratio, so a zero, negative or NaN parameter must be refused
@pytest.mark.parametrize("garbled", [0.0, -2.3e-12, float("nan")])
def test_scaling_refuses_a_garbled_parameter(garbled):
    found = by_code()
    found[0][0]["cp"] = garbled
    with pytest.raises(model.ModelError):
        model.scaled_cards(found, "iref")


# modes

def test_dac_base_by_mode():
    assert model.dac_base("iref") == 7
    assert model.dac_base("track") == 11
    assert set(model.DAC_BASE) == set(trim.MODES)


@pytest.mark.parametrize("mode", ["internal", "TRACK", ""])
def test_unknown_mode_is_refused(mode):
    with pytest.raises(model.ModelError):
        model.dac_base(mode)
    with pytest.raises(model.ModelError):
        model.scaled_cards(by_code(), mode)


@pytest.mark.parametrize("arguments", [["--mode", "internal"], ["--mode"], ["--track"]])
def test_bench_refuses_a_bad_mode(monkeypatch, capsys, arguments):
    # The mode is read before anything is simulated, so the bench stops without its corner settings
    monkeypatch.setattr(sys, "argv", ["linquad.model", *arguments])
    with pytest.raises(SystemExit) as stopped:
        model.main()
    print(f"exit: {stopped.value.code}")
    assert "expected --mode" in str(stopped.value.code)


@pytest.mark.parametrize("mode, units, level", [("iref", 7, 0), ("track", 11, 1)])
def test_card_carries_the_mode(mode, units, level):
    for card in model.scaled_cards(by_code(units), mode).values():
        assert card["n0"] == units
        assert card["track_mode"] == level
        assert f"n0={units} " in model.card_line(card)
        assert f"track_mode={level} " in model.card_line(card)


def test_scaling_with_the_other_base_differs():
    # Exponents fitted with the IREF base from tracking-mode values come out wrong, so the base must follow the mode
    card = model.scaled_cards(by_code(16), "iref")[0]
    print(f"alpha_gm_low {card['alpha_gm_low']:.4f} with the wrong base")
    assert card["alpha_gm_low"] != pytest.approx(np.mean([EXPONENTS[name][0] for name in FITTED["alpha_gm"]]), rel=0.05)


# periphery and pins

CHAIN = """.subckt linquad_chain {ports}
xdrv VDD VSS RANGE TRACK CODE0 CODE1 CODE2 CODE3 RNG RNGB TRK TRKB C0 C0B C1 C1B C2 C2B C3 C3B linquad_drivers
xref VDD VSS TRK TRKB REF linquad_ref
xcore VDD VSS IIN Q R G linquad_core
xcap VDD VSS IIN Q RNG RNGB linquad_capbank
cest_q_route Q VSS 100f
.ends linquad_chain
"""
PORTS = "VDD VSS IIN IOUT IREF RANGE CODE0 CODE1 CODE2 CODE3 TRACK G"


def test_periphery_of_the_macro():
    lines = model.periphery()
    print(lines[0])
    assert lines[0] == ".subckt model_periphery VDD VSS IIN IOUT IREF RANGE CODE0 CODE1 CODE2 CODE3 TRACK Q R"
    assert lines[-1] == ".ends model_periphery"
    assert not any(line.lower().startswith(("xcore", "xcap")) for line in lines)
    assert any(line.startswith("xref ") for line in lines)


def test_periphery_keeps_the_reference(tmp_path, monkeypatch):
    path = tmp_path / "linquad.spice"
    path.write_text(CHAIN.format(ports=PORTS))
    monkeypatch.setattr(model, "TOP", path)
    lines = model.periphery()
    assert lines[1:-1] == [line for line in CHAIN.splitlines()[1:-1] if not line.startswith(("xcore", "xcap"))]


@pytest.mark.parametrize("ports", ["VDD VSS IIN IOUT IREF RANGE CODE0 CODE1 CODE2 CODE3 G",
                                   "VDD VSS IIN IOUT IREF RANGE CODE0 CODE1 CODE2 CODE3 G TRACK",
                                   "VDD VSS IIN IOUT IREF RANGE TRACK CODE0 CODE1 CODE2 CODE3 G"])
def test_periphery_refuses_other_ports(tmp_path, monkeypatch, ports):
    path = tmp_path / "linquad.spice"
    path.write_text(CHAIN.format(ports=ports))
    monkeypatch.setattr(model, "TOP", path)
    with pytest.raises(model.ModelError, match="ports"):
        model.periphery()


def write_pin_file(path, volts):
    """Write a wrdata file of PINS at one operating point."""
    path.write_text(" ".join(f"0 {level:.15e}" for level in volts) + "\n")
    return path


@pytest.mark.parametrize("mode, track", [("iref", 0.0), ("track", 1.2)])
def test_pins_carrying_code_and_mode_pass(tmp_path, mode, track):
    path = write_pin_file(tmp_path / "pins.txt", [1.2, 1.2, 0.0, 0.0, 1.2, track])
    model.check_pins(path, 9, mode, 1.2)


@pytest.mark.parametrize("mode, track", [("iref", 1.2), ("track", 0.0), ("track", 0.5)])
def test_pins_in_the_other_mode_fail(tmp_path, mode, track):
    path = write_pin_file(tmp_path / "pins.txt", [1.2, 1.2, 0.0, 0.0, 1.2, track])
    with pytest.raises(model.ModelError, match="TRACK"):
        model.check_pins(path, 9, mode, 1.2)


def test_pins_carrying_another_code_fail(tmp_path):
    path = write_pin_file(tmp_path / "pins.txt", [1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    with pytest.raises(model.ModelError, match="carry code 9"):
        model.check_pins(path, 8, "track", 1.2)


def test_fallen_back_operating_point_fails(tmp_path):
    # Every pin near 0 V reads as code 0 in IREF mode, so only the supply tells the failed operating point apart
    path = write_pin_file(tmp_path / "pins.txt", [-2e-12, -2e-12, -2e-12, -1e-12, -1e-12, -6.7e-11])
    with pytest.raises(model.ModelError, match="operating point failed"):
        model.check_pins(path, 0, "iref", 1.2)


def test_pin_file_without_track_fails(tmp_path):
    path = write_pin_file(tmp_path / "pins.txt", [1.2, 1.2, 0.0, 0.0, 1.2])
    with pytest.raises(MeasurementError):
        model.check_pins(path, 9, "iref", 1.2)
