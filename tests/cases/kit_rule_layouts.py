# Generator of the small GDS layouts that tests/test_kit_rules.py checks

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

CASES = {}


def case(name, lu_baseline=True, wide_baseline=True):
    def register(draw):
        CASES[name] = (draw, lu_baseline, wide_baseline)
        return draw
    return register


# drawing helpers, in um

def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def polygon(cell, layer, points):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def square(cell, layer, outer, inner):
    # Draw a square ring about the origin.
    dbu = cell.layout().dbu
    ring = db.Region(db.DBox(-outer, -outer, outer, outer).to_itype(dbu))
    ring -= db.Region(db.DBox(-inner, -inner, inner, inner).to_itype(dbu))
    cell.shapes(cell.layout().layer(*layer)).insert(ring)


def tie(cell, x, y, contact=True):
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if contact:
        box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def nplus(cell, x1, y1, x2, y2):
    box(cell, ACTIV, x1, y1, x2, y2)


def line_pair(cell, layer, width, gap, run, neighbour=0.2, x=0.0, y=0.0, offset=0.0):
    # Draw a wide line with its neighbour to the right, raised by offset.
    box(cell, METAL[layer], x, y, x + width, y + run)
    left = x + width + gap
    box(cell, METAL[layer], left, y + offset, left + neighbour, y + offset + run)


# Place the baselines far from every case. Their LU.b distance of 6 um and Metal1
# margin of 1.78 um set a figure only where the case measures nothing worse.
def lu_baseline(cell):
    tie(cell, -1000, 0)
    nplus(cell, -994, 0, -993, 1)


def wide_baseline(cell):
    line_pair(cell, "Metal1", 1.0, 2.0, 5.0, x=-1000, y=100)


# LU.b

@case("lu_tie_19")
def lu_tie_19(cell):
    tie(cell, 0, 0)
    nplus(cell, 10, 0, 20, 1)


@case("lu_tie_21")
def lu_tie_21(cell):
    tie(cell, 0, 0)
    nplus(cell, 10, 0, 22, 1)


@case("lu_long_area")
def lu_long_area(cell):
    tie(cell, 0, 0)
    nplus(cell, 2, 0, 32, 1)


@case("lu_diagonal")
def lu_diagonal(cell):
    tie(cell, 0, 0)
    nplus(cell, 10, 10, 11, 11)


@case("lu_in_nwell")
def lu_in_nwell(cell):
    box(cell, NWELL, 48, -2, 54, 3)
    nplus(cell, 50, 0, 52, 1)


@case("lu_tie_without_contact")
def lu_tie_without_contact(cell):
    tie(cell, 0, 0)
    nplus(cell, 10, 0, 25, 1)
    tie(cell, 26, 0, contact=False)


@case("lu_ring_tie")
def lu_ring_tie(cell):
    square(cell, ACTIV, 30, 25)
    square(cell, PSD, 30.2, 24.8)
    box(cell, CONT, -27.58, -0.08, -27.42, 0.08)
    nplus(cell, -2, -2, 2, 2)


@case("lu_no_tie", lu_baseline=False)
def lu_no_tie(cell):
    nplus(cell, 0, 0, 2, 1)


@case("lu_no_activ", lu_baseline=False)
def lu_no_activ(cell):
    pass


# wide-metal spacing, just above and just below each limit

def spacing_case(name, layer, width, gap, run, neighbour=0.2, offset=0.0):
    @case(name)
    def draw(cell):
        line_pair(cell, layer, width, gap, run, neighbour, offset=offset)


spacing_case("m1_e_pass", "Metal1", 0.5, 0.23, 5.0)
spacing_case("m1_e_fail", "Metal1", 0.5, 0.21, 5.0)
for number in (2, 3, 4, 5):
    spacing_case(f"m{number}_e_pass", f"Metal{number}", 0.5, 0.25, 5.0)
    spacing_case(f"m{number}_e_fail", f"Metal{number}", 0.5, 0.23, 5.0)
spacing_case("m1_f_pass", "Metal1", 12.0, 0.61, 15.0, neighbour=1.0)
spacing_case("m1_f_fail", "Metal1", 12.0, 0.59, 15.0, neighbour=1.0)
spacing_case("m3_f_pass", "Metal3", 12.0, 0.61, 15.0, neighbour=1.0)
spacing_case("m3_f_fail", "Metal3", 12.0, 0.59, 15.0, neighbour=1.0)
spacing_case("tm2_pass", "TopMetal2", 6.0, 5.01, 60.0, neighbour=2.0)
spacing_case("tm2_fail", "TopMetal2", 6.0, 4.99, 60.0, neighbour=2.0)

# lines at the width threshold, and runs at the run threshold
spacing_case("m1_narrow", "Metal1", 0.3, 0.2, 5.0, neighbour=0.3)
spacing_case("m1_short_run", "Metal1", 0.5, 0.2, 5.0, offset=4.0)
spacing_case("m1_f_narrow", "Metal1", 10.0, 0.4, 15.0, neighbour=1.0)
spacing_case("m1_f_short_run", "Metal1", 12.0, 0.4, 10.0, neighbour=1.0)
spacing_case("tm2_narrow", "TopMetal2", 5.0, 4.0, 60.0, neighbour=2.0)
spacing_case("tm2_short_run", "TopMetal2", 6.0, 4.0, 50.0, neighbour=2.0)

# two wide lines, and a notch in one wide line
spacing_case("m2_two_wide", "Metal2", 0.5, 0.23, 5.0, neighbour=0.5)


@case("m2_notch")
def m2_notch(cell):
    polygon(cell, METAL["Metal2"], [(0, 0), (0, 5), (0.5, 5), (0.5, 0.5), (0.7, 0.5),
                                     (0.7, 5), (1.2, 5), (1.2, 0)])


@case("wide_no_pair", wide_baseline=False)
def wide_no_pair(cell):
    box(cell, METAL["Metal1"], 0, 0, 1, 5)


# devices matching tests/cases/kit_rule_devices.spice

@case("devices")
def devices(cell):
    # two n-channel fingers and their tie
    tie(cell, -3, 0)
    nplus(cell, 0, 0, 3, 1)
    box(cell, GATPOLY, 0.8, -0.2, 0.93, 1.2)
    box(cell, GATPOLY, 2.0, -0.2, 2.13, 1.2)

    # one p-channel device in its well
    box(cell, NWELL, -0.5, 3.5, 3.5, 5.5)
    box(cell, ACTIV, 0, 4, 3, 5)
    box(cell, PSD, -0.2, 3.8, 3.2, 5.2)
    box(cell, GATPOLY, 1.4, 3.8, 1.53, 5.2)

    # two MIM units
    box(cell, MIM, 10, 0, 15, 5)
    box(cell, MIM, 17, 0, 22, 5)


# writing

def write_case(name, folder):
    draw, with_lu, with_wide = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell)
    if with_lu:
        lu_baseline(cell)
    if with_wide:
        wide_baseline(cell)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_broken(folder):
    # Cut a good file short, and give a text file the GDS suffix.
    good = write_case("m1_e_pass", folder).read_bytes()
    (Path(folder) / "cut_short.gds").write_bytes(good[: len(good) // 3])
    (Path(folder) / "not_gds.gds").write_text("this is not a GDS stream\n")

    # Leave two top cells, neither named as the file.
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        lu_baseline(cell)
        wide_baseline(cell)
    layout.write(str(Path(folder) / "two_tops.gds"))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        write_case(name, folder)
    write_broken(folder)
    print(f"wrote {len(CASES) + 3} layouts to {folder}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit_rule_layouts.py FOLDER")
    main(sys.argv[1])
