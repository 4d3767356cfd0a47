# linquad core and bank layout, generator of doc/linquad_core.png and doc/linquad_capbank.png

import argparse
import os
import sys
from pathlib import Path

KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

sys.path.insert(0, str(Path(__file__).resolve().parent))
from capbank import draw_capbank  # noqa: E402

OUTPUT = Path("build/gds")
PICTURES = Path("doc")
PICTURE_SIZES = {"linquad_core": (1600, 300), "linquad_capbank": (1200, 960)}
PICTURE_LAYERS = {"back": 1000, "label": 1001, "frame": 1002}
PICTURE_COLOURS = {"back": 0x000000, "label": 0xffffff, "frame": 0xffffff}
PICTURE_MARGIN = 20
LABEL_PIXELS = 14
GLYPH_HEIGHT = 0.7
INSETS = {"linquad_capbank": 7}
INSET_MARGIN = 1.5
INSET_GAP = 25
LIBRARY = "SG13_dev"
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29, "Metal3": 30,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "NWell": 31,
}
PIN, TEXT = 2, 25

# M1 and M2 units of two 2 um fingers, common-centroid, with M1's extra units at both ends
CORE_PATTERN = ["dummy", "m1", "m1", "m2", "m2", "m1", "m1", "m2", "m2", "m1", "m1", "dummy", "m3", "dummy"]

# source/drain columns of each unit, left to right
CORE_COLUMNS = {
    "m1": ["VDD", "P", "VDD"],
    "m2": ["VSS", "Q", "VSS"],
    "m3": ["R", "VDD", "R", "VDD"],
    "dummy": ["VSS", "VSS"],
}
CORE_GATES = {"m1": "Q", "m2": "G", "m3": "Q", "dummy": "VSS"}
CORE_FINGERS = {"m1": 2, "m2": 2, "m3": 3, "dummy": 1}

FINGER = 2.0
UNIT_GAP = 1.0

# tracks on Metal2, below the row for sources and drains and above it for gates
LOWER_TRACKS = {"VDD": -1.0, "P": -2.0, "Q": -3.0, "R": -4.0}
UPPER_TRACKS = {"G": 3.2, "Q": 4.2}
TRACK_WIDTH = 0.4
LOWER_TAP = -6.0
UPPER_TAP = 5.2


class Device:
    """Columns and fingers of a kit MOS PCell placed at (x, y), from the PCell's own offsets."""

    def __init__(self, x, y, finger_width, length, fingers):
        self.x, self.y = x, y
        self.height = finger_width
        self.length = length
        self.fingers = fingers
        self.pitch = length + 0.38
        self.right = x + fingers * self.pitch + 0.3
        self.strap_top = y + finger_width + 0.51

    def columns(self):
        return [self.x + 0.15 + index * self.pitch for index in range(self.fingers + 1)]

    def gates(self):
        return [(self.x + 0.34 + index * self.pitch, self.x + 0.34 + index * self.pitch + self.length)
                for index in range(self.fingers)]

    def gate_middle(self):
        return (self.x + self.right) / 2


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001

    def new_cell(self, name):
        return self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

    def box(self, cell, layer, x1, y1, x2, y2, purpose=0):
        cell.shapes(self.layer(layer, purpose)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, cell, name, x, y, **parameters):
        variant = self.layout.create_cell(name, LIBRARY, parameters)
        if variant is None:
            raise RuntimeError(f"the kit's library has no PCell {name}")
        cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, y))))
        return variant

    def mos(self, cell, kind, x, y, width, length, fingers):
        self.pcell(cell, kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        return Device(x, y, width / fingers, length, fingers)

    def gate_strap(self, cell, device):
        # join the fingers with poly above the channel, clear of the active area
        start = device.gates()[0][0]
        end = device.gates()[-1][1]
        # widen the strap of a lone short finger so that a contact fits
        if end - start < 0.5:
            middle = (start + end) / 2
            start, end = middle - 0.25, middle + 0.25
        top = device.y + device.height
        self.box(cell, "GatPoly", start, top + 0.1, end, top + 0.62)
        self.box(cell, "Metal1", start, top + 0.25, end, top + 0.51)
        count = int((end - start - 0.2 - 0.16) / 0.36) + 1
        offset = start + (end - start - (count - 1) * 0.36 - 0.16) / 2
        for index in range(count):
            left = offset + index * 0.36
            self.box(cell, "Cont", left, top + 0.3, left + 0.16, top + 0.46)

    def via1(self, cell, x, y):
        self.square(cell, "Metal1", x, y, 0.29)
        self.square(cell, "Via1", x, y, 0.19)
        self.square(cell, "Metal2", x, y, 0.29)

    def via2(self, cell, x, y):
        self.square(cell, "Metal2", x, y, 0.29)
        self.square(cell, "Via2", x, y, 0.19)
        self.square(cell, "Metal3", x, y, 0.29)

    def via_stack(self, cell, x, y, bottom, top):
        # Pads of 0.4 um keep every middle metal above the minimum area of 0.144 um2
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        vias = ["Via1", "Via2", "Via3", "Via4"]
        first, last = metals.index(bottom), metals.index(top)
        for index in range(first, last + 1):
            self.square(cell, metals[index], x, y, 0.4)
        for index in range(first, last):
            self.square(cell, vias[index], x, y, 0.19)

    def ptap(self, cell, x, y, width, height):
        self.pcell(cell, "ptap1", x, y, w=f"{width:g}u", l=f"{height:g}u")

    def ntap(self, cell, x, y, width, height):
        self.pcell(cell, "ntap1", x, y, w=f"{width:g}u", l=f"{height:g}u")

    def port(self, cell, layer, net, x1, y1, x2, y2):
        self.box(cell, layer, x1, y1, x2, y2)
        self.box(cell, layer, x1, y1, x2, y2, PIN)
        text = db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        cell.shapes(self.layer(layer, TEXT)).insert(text)

    def write(self, cell, path):
        # flatten into plain shapes, so the GDS holds no library references
        cell.flatten(-1, True)
        for other in [c for c in self.layout.each_cell() if c.cell_index() != cell.cell_index()]:
            if not other.is_library_cell() and other.parent_cells() == 0:
                other.delete()
        self.layout.write(str(path))


def draw_core(drawing):
    cell = drawing.new_cell("linquad_core")
    x = 0.0
    spans = {}

    # place the row and join each unit's gates
    for kind in CORE_PATTERN:
        fingers = CORE_FINGERS[kind]
        device = drawing.mos(cell, "nmos", x, 0.0, FINGER * fingers, FINGER, fingers)
        drawing.gate_strap(cell, device)
        gate_net = CORE_GATES[kind]
        middle = device.gate_middle()
        if gate_net == "VSS":
            drawing.box(cell, "Metal1", middle - 0.145, device.strap_top - 0.1, middle + 0.145, UPPER_TAP + 0.4)
        else:
            track = UPPER_TRACKS[gate_net]
            drawing.box(cell, "Metal1", middle - 0.145, device.strap_top - 0.1, middle + 0.145, track + 0.145)
            drawing.via1(cell, middle, track)
            spans.setdefault(("upper", gate_net), []).append(middle)

        # take each source/drain column down to its track or to the tap
        for column, net in zip(device.columns(), CORE_COLUMNS[kind]):
            if net == "VSS":
                drawing.box(cell, "Metal1", column - 0.08, LOWER_TAP, column + 0.08, 0.0)
            else:
                track = LOWER_TRACKS[net]
                drawing.box(cell, "Metal1", column - 0.08, track, column + 0.08, 0.0)
                drawing.via1(cell, column, track)
                spans.setdefault(("lower", net), []).append(column)
        x = device.right + UNIT_GAP

    left, right = -2.0, x + 1.0

    # join Q above and below with Metal3 at the right end
    spans[("upper", "Q")].append(right)
    spans[("lower", "Q")].append(right)
    drawing.box(cell, "Metal3", right - 0.2, LOWER_TRACKS["Q"] - 0.2, right + 0.2, UPPER_TRACKS["Q"] + 0.2)
    drawing.via2(cell, right, LOWER_TRACKS["Q"])
    drawing.via2(cell, right, UPPER_TRACKS["Q"])

    # draw the tracks
    for (side, net), xs in spans.items():
        y = (LOWER_TRACKS if side == "lower" else UPPER_TRACKS)[net]
        drawing.box(cell, "Metal2", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)

    # substrate taps above and below the row, joined at the left end
    drawing.ptap(cell, left, LOWER_TAP - 0.39, right - left, 0.78)
    drawing.ptap(cell, left, UPPER_TAP, right - left, 0.78)
    drawing.box(cell, "Metal1", left + 0.2, LOWER_TAP, left + 0.6, UPPER_TAP + 0.5)

    # label the ports
    for net in ("VDD", "P", "Q", "R"):
        y = LOWER_TRACKS[net]
        start = min(spans[("lower", net)]) - 0.3
        drawing.port(cell, "Metal2", net, start, y - TRACK_WIDTH / 2, start + 0.4, y + TRACK_WIDTH / 2)
    start = min(spans[("upper", "G")]) - 0.3
    drawing.port(cell, "Metal2", "G", start, UPPER_TRACKS["G"] - 0.2, start + 0.4, UPPER_TRACKS["G"] + 0.2)
    drawing.port(cell, "Metal1", "VSS", left + 0.2, 0.0, left + 0.6, 0.4)
    return cell


def draw():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name, draw_cell in (("linquad_core", draw_core), ("linquad_capbank", draw_capbank)):
        drawing = Drawing()
        print(f"layout: drawing {name}", flush=True)
        cell = draw_cell(drawing)
        path = OUTPUT / f"{name}.gds"
        drawing.write(cell, path)
        box = cell.dbbox()
        print(f"layout: wrote {path}, {box.width():.2f} x {box.height():.2f} um", flush=True)


def ports(layout, cell):
    """Return the labelled pins of cell as (net, pin box) pairs."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT:
            continue
        pins = layout.layer(info.layer, PIN)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            position = shape.dtext.position()
            boxes = [pin.dbox for pin in cell.shapes(pins).each() if pin.dbox.contains(position)]
            if not boxes:
                raise SystemExit(f"layout: the label {shape.text_string} of {cell.name} lies on no pin")
            found.append((shape.text_string, min(boxes, key=lambda box: box.area())))
    return found


def label(cell, layers, text, height, x, middle, left=False):
    """Draw text in polygons ending at x, or starting there if left, on a dark backing box."""
    glyphs = db.TextGenerator.default_generator().text(text, cell.layout().dbu, height / GLYPH_HEIGHT)
    box = glyphs.bbox()
    dbu = cell.layout().dbu
    glyphs.move(round(x / dbu) - (box.left if left else box.right), round(middle / dbu) - box.center().y)
    margin = round(0.2 * height / dbu)
    cell.shapes(layers["back"]).insert(glyphs.bbox().enlarged(margin, margin))
    cell.shapes(layers["label"]).insert(glyphs)


def frame(cell, layers, box, width):
    outer = db.Region(box.to_itype(cell.layout().dbu))
    cell.shapes(layers["frame"]).insert(outer - outer.sized(-round(width / cell.layout().dbu)))


def pictures():
    import klayout.lay as lay

    for name, (width, height) in PICTURE_SIZES.items():
        gds = OUTPUT / f"{name}.gds"
        if not gds.is_file():
            raise SystemExit(f"layout: {gds} is missing, run make layout first")
        layout = db.Layout()
        layout.read(str(gds))
        cell = layout.top_cell()
        pins = ports(layout, cell)
        picture = layout.create_cell("picture")
        picture.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        layers = {role: layout.layer(number, 0) for role, number in PICTURE_LAYERS.items()}
        bounds = cell.dbbox()
        scale = width / bounds.width()

        # Enlarge the pin area of the bank into an inset below it, because its pins lie 1 um apart
        # on a cell 450 um wide.
        magnification = INSETS.get(name)
        if magnification:
            area = db.DBox()
            for _, box in pins:
                area += box
            area = area.enlarged(INSET_MARGIN)
            area = db.DBox(area.left - INSET_MARGIN, area.bottom, area.right, area.top)
            place = db.DCplxTrans(magnification, 0, False,
                                  bounds.center().x - magnification * area.center().x,
                                  bounds.bottom - INSET_GAP - magnification * area.top)
            picture.insert(db.DCellInstArray(layout.clip(cell.cell_index(), area), place))
            frame(picture, layers, area, 1.5 / scale)
            inset = place * area
            frame(picture, layers, inset, 1.5 / scale)
            label(picture, layers, f"pin area enlarged {magnification} times", LABEL_PIXELS / scale, inset.left,
                  inset.top + LABEL_PIXELS / scale, left=True)
            pins = [(net, place * box) for net, box in pins]

        # label every pin on its left
        text = LABEL_PIXELS / scale
        for net, box in pins:
            label(picture, layers, net, text, box.left - 0.3 * text, box.center().y)

        view = lay.LayoutView()
        view.show_layout(layout, False)
        view.load_layer_props(str(KLAYOUT_TECH / "tech/sg13g2.lyp"))
        for role, number in PICTURE_LAYERS.items():
            node = lay.LayerPropertiesNode()
            node.source = f"{number}/0"
            node.fill_color = node.frame_color = PICTURE_COLOURS[role]
            node.dither_pattern = 0
            view.insert_layer(view.end_layers(), node)
        view.set_config("text-visible", "false")
        view.select_cell(picture.cell_index(), 0)
        view.max_hier()
        view.zoom_box(picture.dbbox().enlarged(PICTURE_MARGIN / scale))
        path = PICTURES / f"{name}.png"
        view.save_image(str(path), width, height)
        print(f"layout: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw linquad_core and linquad_capbank.")
    parser.add_argument("--png", action="store_true", help="render the drawn cells into doc/ instead")
    if parser.parse_args().png:
        pictures()
    else:
        draw()


if __name__ == "__main__":
    main()
