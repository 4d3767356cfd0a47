# linquad capacitor bank layout

UNIT = 35.9
PLATE_MARGIN = 0.6
GAP = 2.6
PITCH = UNIT + 2 * PLATE_MARGIN + GAP
ROWS, COLUMNS = 4, 11
FIXED_ROWS = range(1, 3)
FIXED_COLUMNS = range(3, 8)

# Dummy strips ring the array at its own gap, so each outer unit sees a MIM edge across the same space as
# inside. Their width is a judgement, since the kit only asks 1.14 um and 1.3 um2 of a MIM (MIM.a, MIM.f).
STRIP = 7.0
STRIP_PITCH = STRIP + 2 * PLATE_MARGIN + GAP

BRIDGE = 10.0
LINE = 1.0

# switch and ties below the array
DEVICE_TOP = -STRIP_PITCH - PLATE_MARGIN - 6.0
SWITCH_FINGER = 10.0
TIE_WIDTH = 4.0
SHORT = 0.13
GATE_TRACKS = {"RNGB": DEVICE_TOP + 1.5, "RNG": DEVICE_TOP + 2.5}
LOWER_TRACKS = {"P": DEVICE_TOP - SWITCH_FINGER - 1.5, "S": DEVICE_TOP - SWITCH_FINGER - 2.5,
                "Q": DEVICE_TOP - SWITCH_FINGER - 3.5}
TAP = DEVICE_TOP - SWITCH_FINGER - 5.5


def unit_origin(row, column):
    x = -STRIP_PITCH if column < 0 else column * PITCH
    y = -STRIP_PITCH if row < 0 else row * PITCH
    return x, y


def unit_size(row, column):
    """MIM width and length of a unit, the dummies at the edge being strips."""
    width = STRIP if column in (-1, COLUMNS) else UNIT
    length = STRIP if row in (-1, ROWS) else UNIT
    return width, length


def role(row, column):
    if row < 0 or row >= ROWS or column < 0 or column >= COLUMNS:
        return "dummy"
    if row in FIXED_ROWS and column in FIXED_COLUMNS:
        return "fixed"
    return "section"


def plate(row, column):
    """Bottom plate (Metal5) of a unit."""
    x, y = unit_origin(row, column)
    width, length = unit_size(row, column)
    return x - PLATE_MARGIN, y - PLATE_MARGIN, x + width + PLATE_MARGIN, y + length + PLATE_MARGIN


def bottom_net(row, column):
    return {"fixed": "P", "section": "S", "dummy": "VSS"}[role(row, column)]


def top_net(row, column):
    return "VSS" if role(row, column) == "dummy" else "Q"


def draw_capbank(drawing):
    cell = drawing.new_cell("linquad_capbank")
    units = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)]

    # place every unit and dummy strip
    for row, column in units:
        x, y = unit_origin(row, column)
        width, length = unit_size(row, column)
        drawing.pcell(cell, "cmim", x, y, w=f"{width:g}u", l=f"{length:g}u")

    # join neighbouring plates of one net, the bottom plates on Metal5 and the top plates on TopMetal1
    for row, column in units:
        for other in ((row, column + 1), (row + 1, column)):
            if other not in units:
                continue
            x1, y1, x2, y2 = plate(row, column)
            ox1, oy1, ox2, oy2 = plate(*other)
            beside = other[1] != column
            # Leave the gap between section units 4 and 5 of the first row free for the P line.
            escape = (row, column) == (0, 4) and beside
            if bottom_net(row, column) == bottom_net(*other) and not escape:
                if beside:
                    drawing.box(cell, "Metal5", x2, y1, ox1, y2)
                else:
                    drawing.box(cell, "Metal5", x1, y2, x2, oy1)
            if top_net(row, column) == top_net(*other):
                # Narrow the bridge between strips, so it stays on their top plates.
                if beside:
                    middle = (y1 + y2) / 2
                    half = min(BRIDGE, y2 - y1 - 4) / 2
                    drawing.box(cell, "TopMetal1", x2 - 2, middle - half, ox1 + 2, middle + half)
                else:
                    middle = (x1 + x2) / 2
                    half = min(BRIDGE, x2 - x1 - 4) / 2
                    drawing.box(cell, "TopMetal1", middle - half, y2 - 2, middle + half, oy1 + 2)

    # lines from the plates down to the switches, dropped to Metal4 below the first row
    # Centre the 1.6 um Q pad in the gap above the lower strips, to keep it clear of the S plate.
    gap_bottom = plate(-1, 0)[3] + (GAP - 1.6) / 2
    p_x = 4 * PITCH + UNIT + PLATE_MARGIN + GAP / 2
    drawing.box(cell, "Metal5", p_x - LINE / 2, gap_bottom, p_x + LINE / 2, PITCH)
    s_x = 5 * PITCH + 8.0
    drawing.box(cell, "Metal5", s_x - LINE / 2, gap_bottom, s_x + LINE / 2, 0.0)
    q_x = 5 * PITCH + 28.0
    # Start the Q line 0.3 um up, to keep it 1.64 um (TM1.b) from the top plate of the strip below.
    drawing.box(cell, "TopMetal1", q_x - 1.0, gap_bottom + 0.3, q_x + 1.0, 2.0)
    drawing.box(cell, "Metal5", q_x - 0.8, gap_bottom, q_x + 0.8, gap_bottom + 1.6)
    drawing.square(cell, "TopVia1", q_x, gap_bottom + 1.0, 0.42)
    lines = {"P": p_x, "S": s_x, "Q": q_x}
    for net, x in lines.items():
        drawing.square(cell, "Via4", x, gap_bottom + 0.4, 0.19)
        drawing.box(cell, "Metal4", x - LINE / 2, LOWER_TRACKS[net] - 0.2, x + LINE / 2, gap_bottom + 0.8)
        drawing.via_stack(cell, x, LOWER_TRACKS[net], "Metal2", "Metal4")

    # tie the dummy top plates to their bottom plates below the lower left corner
    x1, y1, x2, y2 = plate(-1, -1)
    middle = (x1 + x2) / 2
    drawing.box(cell, "Metal5", middle - 1.5, y1 - 3, middle + 1.5, y1)
    drawing.box(cell, "TopMetal1", middle - 2, y1 - 3.5, middle + 2, y1 + 3)
    drawing.square(cell, "TopVia1", middle, y1 - 1.5, 0.42)

    draw_switches(drawing, cell, lines)
    return cell


def draw_switches(drawing, cell, lines):
    spans = {}

    def column_to_track(device, column, net):
        y = LOWER_TRACKS[net]
        drawing.box(cell, "Metal1", column - 0.08, y, column + 0.08, device.y + 0.1)
        drawing.via1(cell, column, y)
        spans.setdefault(net, []).append(column)

    def gate_to_track(device, net):
        middle = device.gate_middle()
        y = GATE_TRACKS[net]
        drawing.box(cell, "Metal1", middle - 0.145, device.strap_top - 0.1, middle + 0.145, y + 0.145)
        drawing.via1(cell, middle, y)
        spans.setdefault(net, []).append(middle)

    # range switch, P on the outer columns and S shared inside
    switch = drawing.mos(cell, "nmos", lines["P"] + 2.4, DEVICE_TOP - SWITCH_FINGER, 100.0, SHORT, 10)
    drawing.gate_strap(cell, switch)
    gate_to_track(switch, "RNGB")
    for index, column in enumerate(switch.columns()):
        column_to_track(switch, column, "P" if index % 2 == 0 else "S")

    # tie pair between Q and S
    tie_n = drawing.mos(cell, "nmos", lines["S"] + 2.5, DEVICE_TOP - TIE_WIDTH, TIE_WIDTH, SHORT, 1)
    tie_p = drawing.mos(cell, "pmos", tie_n.right + 4.0, DEVICE_TOP - TIE_WIDTH, TIE_WIDTH, SHORT, 1)
    for device, gate in ((tie_n, "RNG"), (tie_p, "RNGB")):
        drawing.gate_strap(cell, device)
        gate_to_track(device, gate)
        for column, net in zip(device.columns(), ("Q", "S")):
            column_to_track(device, column, net)

    # well and its tap for the PMOS tie
    tap_x = tie_p.right + 2.0
    drawing.ntap(cell, tap_x, DEVICE_TOP - 3.0, 1.0, 1.0)
    drawing.box(cell, "NWell", tie_p.x - 0.31, DEVICE_TOP - TIE_WIDTH - 0.31, tap_x + 1.24, DEVICE_TOP + 0.31)

    # tracks
    for net, xs in spans.items():
        y = {**LOWER_TRACKS, **GATE_TRACKS}[net]
        xs = xs + ([lines[net]] if net in lines else [])
        drawing.box(cell, "Metal2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

    # substrate tap below the devices, joined to the dummy plates
    vss_x = 4 * PITCH + 5.0
    left, right = vss_x - 2.0, tap_x + 4.0
    drawing.ptap(cell, left, TAP - 0.39, right - left, 0.78)
    bottom = plate(-1, 4)[1]
    drawing.box(cell, "Metal5", vss_x - 0.5, GATE_TRACKS["RNG"] + 1.0, vss_x + 0.5, bottom)
    drawing.via_stack(cell, vss_x, GATE_TRACKS["RNG"] + 1.3, "Metal1", "Metal5")
    drawing.box(cell, "Metal1", vss_x - 0.3, TAP, vss_x + 0.3, GATE_TRACKS["RNG"] + 1.6)

    # label the ports
    for net in ("P", "Q", "RNG", "RNGB"):
        y = {**LOWER_TRACKS, **GATE_TRACKS}[net]
        start = min(spans[net]) - 0.3
        drawing.port(cell, "Metal2", net, start, y - 0.2, start + 0.4, y + 0.2)
    drawing.port(cell, "Metal1", "VDD", tap_x + 0.2, DEVICE_TOP - 2.8, tap_x + 0.8, DEVICE_TOP - 2.2)
    drawing.port(cell, "Metal1", "VSS", vss_x - 0.3, TAP - 0.3, vss_x + 0.3, TAP + 0.3)
