#!/usr/bin/env python3
# Kit rule checks on drawn cells

import math
import re
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers, from the kit's layer map and its KLayout DRC deck. Every Activ is
# doped N+ unless pSD covers it, and nSD:block keeps both implants out. The p-well is
# everywhere outside NWell and PWell:block. A substrate tie is p+ Activ in the p-well
# that holds at least one contact.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
POLYRES = (128, 0)
RES = (24, 0)

LU_B_LIMIT_UM = 20.0

# wide-metal rules: name, layer, line wider than, run above, spacing, all in um
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# Neighbours farther than this from a wide line are not paired with it. The worst
# margin only needs the nearest pair, and a longer reach multiplies the pairs.
REACH_UM = 20.0


class CheckError(Exception):
    pass


def say(text):
    print(text, flush=True)


def count_of(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


# reading

def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read as GDS ({error})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path}: holds no cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if len(named) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise CheckError(f"{path}: several top cells ({names}) and none is named {path.stem}")
        tops = named
    top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path}: top cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# drawn and extracted devices

DEVICE_KINDS = ("nmos", "pmos", "cap_cmim")


def drawn_devices(layout, top):
    # Count one MOS per gate, as the extraction splits fingers into devices, and
    # take pSD over the gate as p-channel, as the kit's LVS deck does.
    gates = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    gates -= region(layout, top, POLYRES) + region(layout, top, RES)
    psd = region(layout, top, PSD)
    return {"nmos": gates.not_overlapping(psd).count(),
            "pmos": gates.overlapping(psd).count(),
            "cap_cmim": region(layout, top, MIM).count()}


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no netlist file of that name")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a text netlist") from None

    # join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))

    subcircuits = {}
    name = None
    for number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise CheckError(f"{where}: unexpected .subckt")
            name = words[1].lower()
            if name in subcircuits:
                raise CheckError(f"{where}: subcircuit {name} is defined twice")
            subcircuits[name] = {kind: 0 for kind in DEVICE_KINDS}
        elif keyword == ".ends":
            if name is None:
                raise CheckError(f"{where}: .ends outside a subcircuit")
            name = None
        elif name is None:
            # only control lines stand between subcircuits
            if not keyword.startswith("."):
                raise CheckError(f"{where}: cannot read the line '{line}' outside a subcircuit")
        elif keyword[0] in "cr":
            # parasitic wire capacitors and resistors
            continue
        elif keyword[0] == "x":
            kind, count = device(words, where)
            subcircuits[name][kind] += count
        else:
            raise CheckError(f"{where}: cannot read the line '{line}'")
    if name is not None:
        raise CheckError(f"{path}: subcircuit {name} has no .ends")
    return subcircuits


def device(words, where):
    positional = [word for word in words[1:] if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) < 2:
        raise CheckError(f"{where}: device {words[0]} has no nodes or no model")
    model = positional[-1].lower()
    if model == "cap_cmim":
        kind = "cap_cmim"
    elif model.endswith("_nmos") or model.endswith("_pmos"):
        kind = model[-4:]
    else:
        raise CheckError(f"{where}: device {words[0]} of model {model} is not counted on the drawn layers")

    count = 1
    for key in ("m", "ng") if kind != "cap_cmim" else ("m",):
        value = values.get(key, "1")
        if not re.fullmatch(r"[1-9]\d*", value):
            raise CheckError(f"{where}: device {words[0]} has {key}={value}, not a whole number")
        count *= int(value)
    return kind, count


def describe(counts):
    return ", ".join(f"{counts[kind]} {kind}" for kind in DEVICE_KINDS)


def compare_devices(layout, top, subcircuits, path):
    label = top.name
    drawn = drawn_devices(layout, top)
    say(f"  {label}: drawn {describe(drawn)}")
    extracted = subcircuits.get(label.lower())
    if extracted is None:
        raise CheckError(f"{label}: no subcircuit of that name in {path}")
    say(f"  {label}: netlist {describe(extracted)}")
    if drawn != extracted:
        raise CheckError(f"{label}: drawn devices differ from the netlist in {path}, "
                         "so the layout is not the circuit that was simulated")


# LU.b

def circle(radius):
    # Place the vertices on the circle with at most half a grid step of sag, so the
    # distance found is exact to about one grid step.
    count = max(16, math.ceil(math.pi / math.acos(1.0 - 0.5 / max(radius, 1))))
    return [(round(radius * math.cos(2 * math.pi * k / count)),
             round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]


def convex_hull(points):
    points = sorted(set(points))

    def cross(origin, a, b):
        return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])

    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and cross(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and cross(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return lower[:-1] + upper[:-1]


def grow(pieces, radius):
    # Sum each convex piece with the circle as the hull of all vertex sums, which is
    # exact for convex shapes and far faster than the general Minkowski sum.
    ring = circle(radius)
    grown = db.Region()
    for piece in pieces:
        sums = [(corner.x + x, corner.y + y) for corner in piece.each_point_hull() for x, y in ring]
        grown.insert(db.Polygon([db.Point(x, y) for x, y in convex_hull(sums)]))
    grown.merge()
    return grown


def covers(nplus, pieces, radius):
    return (nplus - grow(pieces, radius)).is_empty()


def lu_b(layout, top, label):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        say(f"  {label}: no Activ, so no N+ area")
        return None

    well_free = db.Region(top.bbox().enlarged(1, 1))
    well_free -= region(layout, top, NWELL)
    well_free -= region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)

    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & well_free
    nplus.merge()
    ptap = (activ & psd) & well_free
    ptap.merge()
    ties = ptap.interacting(region(layout, top, CONT))
    areas = nplus.count()
    say(f"  {label}: {count_of(areas, 'N+ area')} outside NWell, "
        f"{count_of(ties.count(), 'substrate tie')}, "
        f"{count_of(ptap.count() - ties.count(), 'p+ area')} without contact")
    if areas == 0:
        return None
    if ties.is_empty():
        raise CheckError(f"{label}: N+ areas but no substrate tie, so LU.b has no distance")

    # Split the ties into convex pieces first, because a ring tie around a device
    # must grow inwards as well.
    pieces = list(ties.decompose_convex_to_region().each())

    # count areas with a part beyond the limit
    limit = to_dbu(LU_B_LIMIT_UM, dbu)
    violations = nplus.interacting(nplus - grow(pieces, limit)).count()

    # bracket, then bisect on the radius that covers every N+ area
    box = nplus.bbox() + ties.bbox()
    ceiling = 2 * int(math.hypot(box.width(), box.height())) + 2
    low, high = 0, limit
    while not covers(nplus, pieces, high):
        if high >= ceiling:
            raise CheckError(f"{label}: LU.b cover not found within the cell")
        low, high = high, min(2 * high, ceiling)
    while high - low > 1:
        middle = (low + high) // 2
        if covers(nplus, pieces, middle):
            high = middle
        else:
            low = middle
    worst = high * dbu
    say(f"  {label}: LU.b worst distance {worst:.3f} um, "
        f"{count_of(violations, 'area')} beyond {LU_B_LIMIT_UM:g} um")
    return worst, violations


# wide-metal spacing

def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def wide_spacing(layout, top, label):
    dbu = layout.dbu
    margins = []
    violations = 0
    metals = {}
    for name, layer_name, layer, width, run, space in WIDE_RULES:
        metal = metals.setdefault(layer, region(layout, top, layer))
        if metal.is_empty():
            continue

        # Keep the parts wider than the width, as the kit's deck does, by
        # shrinking and regrowing by half of it.
        half = to_dbu(width / 2, dbu)
        source = metal - region(layout, top, IND) if layer_name == "TopMetal2" else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            say(f"  {label}: {name}: no {layer_name} line wider than {width:g} um")
            continue

        # Pair every facing edge within reach, unshielded, since shielding drops pairs
        # of two wide lines whose edges coincide with the metal's own.
        pairs = metal.separation_check(wide, to_dbu(space + REACH_UM, dbu), False,
                                       db.Region.Projection, None, to_dbu(run, dbu) + 1,
                                       None, False)
        seen = set()
        required = to_dbu(space, dbu)
        rule_margins = []
        rule_violations = 0
        for pair in pairs.each():
            key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
            if key in seen:
                continue
            seen.add(key)
            distance = pair.distance()
            rule_margins.append((distance - required) * dbu)
            if distance < required:
                rule_violations += 1
        if rule_margins:
            say(f"  {label}: {name}: {count_of(len(rule_margins), 'pair')}, worst margin "
                f"{min(rule_margins):.3f} um, {rule_violations} below {space:g} um")
        else:
            say(f"  {label}: {name}: no neighbour within {REACH_UM:g} um of a wide "
                f"{layer_name} line over a run above {run:g} um")
        margins += rule_margins
        violations += rule_violations

    if not any(not shapes.is_empty() for shapes in metals.values()):
        say(f"  {label}: no metal on Metal1 to Metal5 or TopMetal2")
    return margins, violations


def main(arguments):
    usage = "usage: kit_rules.py [--check] [--netlist NETLIST] CELL.gds [CELL.gds ...]"
    judge = False
    netlist = None
    paths = []
    words = iter(arguments)
    for word in words:
        if word == "--check":
            judge = True
        elif word == "--netlist":
            netlist = next(words, None)
            if not netlist:
                raise CheckError(usage)
        elif word.startswith("-"):
            raise CheckError(f"unknown option {word}; {usage}")
        else:
            paths.append(word)
    if not paths:
        raise CheckError(usage)

    # compare the devices of every cell before measuring any of them
    cells = []
    if netlist is None:
        say("no --netlist given, so the drawn devices are not compared with a netlist")
    else:
        subcircuits = read_netlist(netlist)
        say(f"reading {netlist}: {count_of(len(subcircuits), 'subcircuit')}")
    for path in paths:
        layout, top = load(path)
        say(f"reading {path}: top cell {top.name}, database unit {layout.dbu:g} um")
        if netlist is not None:
            compare_devices(layout, top, subcircuits, netlist)
        cells.append((layout, top))

    lu_b_worst = None
    lu_b_violations = 0
    margins = []
    wide_violations = 0
    for layout, top in cells:
        label = top.name
        say(f"checking LU.b on {label}")
        found = lu_b(layout, top, label)
        if found is not None:
            lu_b_worst = found[0] if lu_b_worst is None else max(lu_b_worst, found[0])
            lu_b_violations += found[1]

        say(f"checking wide-metal spacing on {label}")
        cell_margins, cell_violations = wide_spacing(layout, top, label)
        margins += cell_margins
        wide_violations += cell_violations

    if lu_b_worst is None:
        raise CheckError("no N+ area outside NWell in any cell, so LU.b measured nothing")
    if not margins:
        raise CheckError("no wide line has a neighbour in any cell, so the wide-metal spacing measured nothing")

    print(f"lu_b_worst_um = {lu_b_worst:.3f}")
    print(f"lu_b_violations = {lu_b_violations}")
    print(f"wide_space_worst_margin_um = {min(margins):.3f}")
    print(f"wide_space_violations = {wide_violations}")

    # judge the counts only when asked, since the sign-off judges the figures
    if judge and (lu_b_violations or wide_violations):
        print("kit_rules: LU.b or wide-metal spacing violated", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        sys.exit(1)
