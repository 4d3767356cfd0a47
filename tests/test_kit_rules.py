# Kit rule script tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"
GENERATOR = Path(__file__).parent / "cases" / "kit_rule_layouts.py"

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = ["lu_b_worst_um", "lu_b_violations", "wide_space_worst_margin_um", "wide_space_violations"]

# figures of the baselines that the generator adds to every case
BASELINE_LU_B_UM = 6.0
BASELINE_MARGIN_UM = 1.78


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_rules")
    print(f"generating test layouts in {folder}")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def run(folder, *names):
    paths = [str(folder / f"{name}.gds") for name in names]
    result = subprocess.run([sys.executable, str(SCRIPT), *paths],
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def measured(folder, *names):
    result, figures = run(folder, *names)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert sorted(figures) == sorted(FIGURES)
    return figures


# LU.b

@pytest.mark.parametrize("name, distance, violations", [
    ("lu_tie_19", 19.0, 0),
    ("lu_tie_21", 21.0, 1),
])
def test_tie_distance(layouts, name, distance, violations):
    print(f"{name}: farthest N+ point {distance} um from the tie")
    figures = measured(layouts, name)
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.002)
    assert figures["lu_b_violations"] == violations


def test_farthest_point_decides(layouts):
    print("N+ strip 1 um from the tie at its near end and 31 um at its far end")
    figures = measured(layouts, "lu_long_area")
    assert figures["lu_b_worst_um"] == pytest.approx(31.0, abs=0.002)
    assert figures["lu_b_violations"] == 1


def test_distance_is_euclidean(layouts):
    print("N+ corner 10 um right of and 10 um above the tie corner")
    figures = measured(layouts, "lu_diagonal")
    assert figures["lu_b_worst_um"] == pytest.approx(200 ** 0.5, abs=0.002)


def test_nplus_in_nwell_ignored(layouts):
    print("N+ inside NWell with no tie near it")
    figures = measured(layouts, "lu_in_nwell")
    assert figures["lu_b_worst_um"] == pytest.approx(BASELINE_LU_B_UM, abs=0.002)
    assert figures["lu_b_violations"] == 0


def test_tie_needs_contact(layouts):
    print("p+ area with no contact next to the N+ area is no tie")
    figures = measured(layouts, "lu_tie_without_contact")
    assert figures["lu_b_worst_um"] == pytest.approx(24.0, abs=0.002)
    assert figures["lu_b_violations"] == 1


def test_ring_tie_grows_inwards(layouts):
    print("N+ square in the middle of a 50 um ring tie")
    figures = measured(layouts, "lu_ring_tie")
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)
    assert figures["lu_b_violations"] == 1


# wide-metal spacing

@pytest.mark.parametrize("name, margin, violations", [
    ("m1_e_pass", 0.01, 0), ("m1_e_fail", -0.01, 1),
    ("m2_e_pass", 0.01, 0), ("m2_e_fail", -0.01, 1),
    ("m3_e_pass", 0.01, 0), ("m3_e_fail", -0.01, 1),
    ("m4_e_pass", 0.01, 0), ("m4_e_fail", -0.01, 1),
    ("m5_e_pass", 0.01, 0), ("m5_e_fail", -0.01, 1),
    ("m1_f_pass", 0.01, 0), ("m1_f_fail", -0.01, 1),
    ("m3_f_pass", 0.01, 0), ("m3_f_fail", -0.01, 1),
    ("tm2_pass", 0.01, 0), ("tm2_fail", -0.01, 1),
])
def test_spacing_limit(layouts, name, margin, violations):
    print(f"{name}: spacing {margin:+.2f} um from the limit")
    figures = measured(layouts, name)
    assert figures["wide_space_worst_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("name, margin", [
    ("m1_narrow", BASELINE_MARGIN_UM),
    ("m1_short_run", BASELINE_MARGIN_UM),
    ("m1_f_narrow", 0.18),
    ("m1_f_short_run", 0.18),
    ("tm2_narrow", BASELINE_MARGIN_UM),
    ("tm2_short_run", BASELINE_MARGIN_UM),
])
def test_threshold_not_held(layouts, name, margin):
    print(f"{name}: line at the width threshold or run at the run threshold")
    figures = measured(layouts, name)
    assert figures["wide_space_worst_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("name, margin", [("m2_two_wide", -0.01), ("m2_notch", -0.04)])
def test_wide_to_wide(layouts, name, margin):
    print(f"{name}: spacing between two wide edges counted once")
    figures = measured(layouts, name)
    assert figures["wide_space_worst_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == 1


def test_two_cells(layouts):
    print("worst of two cells, as the drawn core and bank are run")
    figures = measured(layouts, "lu_tie_21", "m1_e_fail")
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)
    assert figures["lu_b_violations"] == 1
    assert figures["wide_space_worst_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert figures["wide_space_violations"] == 1


# failures

@pytest.mark.parametrize("names", [
    ("no_such_cell",),
    ("m1_e_pass", "no_such_cell"),
    ("cut_short",),
    ("not_gds",),
    ("two_tops",),
    ("lu_no_tie",),
    ("lu_no_activ",),
    ("wide_no_pair",),
])
def test_unmeasurable_fails(layouts, names):
    print(f"{' '.join(names)}: must fail with no figures")
    result, figures = run(layouts, *names)
    print(result.stderr)
    assert result.returncode != 0
    assert figures == {}
    assert "error" in result.stderr


@pytest.mark.parametrize("name, status", [("m1_e_pass", 0), ("m1_e_fail", 2), ("lu_tie_21", 2)])
def test_check_option_judges_counts(layouts, name, status):
    print(f"{name}: --check exits {status}")
    result = subprocess.run([sys.executable, str(SCRIPT), "--check", str(layouts / f"{name}.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == status
    assert "wide_space_violations = " in result.stdout


# drawn devices against the netlist

DEVICES = (Path(__file__).parent / "cases" / "kit_rule_devices.spice").read_text()


def with_netlist(folder, text, *names):
    netlist = folder / "netlist.spice"
    netlist.write_text(text)
    paths = [str(folder / f"{name}.gds") for name in names]
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), *paths],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    print(result.stderr)
    figures = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    return result, figures


def test_matching_netlist_passes(layouts, tmp_path):
    print("two n-channel fingers, one p-channel device and two MIM units, drawn and listed")
    result, figures = with_netlist(tmp_path, DEVICES, layouts / "devices")
    assert result.returncode == 0, result.stderr
    assert len(figures) == len(FIGURES)
    assert "devices: drawn 2 nmos, 1 pmos, 2 cap_cmim" in result.stdout
    assert "devices: netlist 2 nmos, 1 pmos, 2 cap_cmim" in result.stdout


def test_fingers_counted_from_ng(layouts, tmp_path):
    print("both n-channel fingers as one device with ng=2")
    text = DEVICES.replace("X1 VSS G A VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0\n", "")
    text = text.replace("w=1u l=0.13u pre_layout=0", "w=1u l=0.13u\n+ ng=2 pre_layout=0", 1)
    result, figures = with_netlist(tmp_path, text, layouts / "devices")
    assert result.returncode == 0, result.stderr
    assert len(figures) == len(FIGURES)


def test_two_cells_need_both_subcircuits(layouts, tmp_path):
    print("devices and m1_e_pass against one netlist")
    result, figures = with_netlist(tmp_path, DEVICES + ".subckt m1_e_pass A\n.ends m1_e_pass\n",
                                   layouts / "devices", layouts / "m1_e_pass")
    assert result.returncode == 0, result.stderr
    assert len(figures) == len(FIGURES)


def remove_line(text, start):
    lines = text.splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith(start))


@pytest.mark.parametrize("case, text", [
    ("n-channel finger missing", remove_line(DEVICES, "X1 ")),
    ("p-channel device missing", remove_line(DEVICES, "X2 ")),
    ("MIM unit missing", remove_line(DEVICES, "X4 ")),
    ("extra MIM unit", DEVICES.replace("X4 A B", "X5 A B cap_cmim l=5u w=5u\nX4 A B")),
    ("p-channel listed as n-channel", DEVICES.replace("VDD sg13_lv_pmos", "VDD sg13_lv_nmos")),
    ("three fingers from ng", DEVICES.replace("w=1u l=0.13u", "w=1u l=0.13u ng=2", 1)),
    ("cell missing", DEVICES.replace("devices", "other")),
    ("empty netlist", ""),
    ("text, not a netlist", "this is not a netlist\n"),
    ("cut short", DEVICES[: DEVICES.index("X3 ")]),
    ("garbled device line", DEVICES.replace("X2 B G VDD VDD sg13_lv_pmos", "X2 sg13_lv_pmos")),
    ("garbled line", DEVICES.replace("X3 A B", "#%! A B")),
    ("unknown model", DEVICES.replace("cap_cmim l=5u w=5u\nX4", "rppd l=5u w=5u\nX4")),
    ("finger count not a number", DEVICES.replace("w=1u l=0.13u", "w=1u l=0.13u ng=two", 1)),
    ("stray .ends", ".ends\n" + DEVICES),
    ("cell listed twice", DEVICES + DEVICES),
])
def test_netlist_mismatch_fails(layouts, tmp_path, case, text):
    print(f"{case}: must fail with no figures")
    result, figures = with_netlist(tmp_path, text, layouts / "devices")
    assert result.returncode != 0
    assert figures == []
    assert "error" in result.stderr


def test_second_cell_missing_fails(layouts, tmp_path):
    print("devices and m1_e_pass against a netlist without m1_e_pass")
    result, figures = with_netlist(tmp_path, DEVICES, layouts / "devices", layouts / "m1_e_pass")
    assert result.returncode != 0
    assert figures == []
    assert "m1_e_pass" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["--netlist", "tests/cases/no_such_netlist.spice"],
    ["--netlist", "layout"],
    ["--netlist"],
    ["--netlist", "tests/cases/kit_rule_devices.spice", "--frobnicate"],
])
def test_netlist_option_fails(layouts, arguments):
    print(f"{' '.join(arguments)}: must fail with no figures")
    if arguments[-1] == "--netlist":
        arguments = [str(layouts / "devices.gds"), *arguments]
    else:
        arguments = [*arguments, str(layouts / "devices.gds")]
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr)
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    assert "error" in result.stderr
