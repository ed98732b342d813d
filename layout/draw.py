"""Drawing primitives shared by the layout scripts: kit layers, PCells, rectangles, vias and pins."""

import os

import klayout.db as db

# GDS layers of SG13G2 (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2),
    "Metal2.pin": (10, 2),
    "Metal3.pin": (30, 2),
}

# via cut and the metal pad around it
VIA_HALF = 0.095
HALF_WIRE = 0.145


def um(value):
    """A PCell parameter in um, as the kit's PCells take it ('2u')."""
    return f"{round(value, 4):g}u"


class Drawing:
    """One top cell in a new sg13g2 layout, with the few shapes the scripts place by hand."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.metal = [None] + [self.layers[f"Metal{k}"] for k in range(1, 6)]
        self.cut = [None] + [self.layers[f"Via{k}"] for k in range(1, 5)]

    def rect(self, layer, x1, y1, x2, y2):
        if isinstance(layer, str):
            layer = self.layers[layer]
        self.top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y, mirror=False):
        """Place one kit PCell of library SG13_dev with its origin at (x, y), mirrored about y if asked."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, mirror, x, y)))
        return cell

    def via(self, level, x, y, upper=HALF_WIRE):
        """Cut from Metal(level) to Metal(level + 1) with pads 0.05 um around it; a lone upper pad needs 0.2."""
        self.rect(self.cut[level], x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        self.rect(self.metal[level], x - HALF_WIRE, y - HALF_WIRE, x + HALF_WIRE, y + HALF_WIRE)
        self.rect(self.metal[level + 1], x - upper, y - upper, x + upper, y + upper)

    def pin(self, level, net, x, y, half=HALF_WIRE):
        """Port label on Metal(level): a pin shape and its text, in the top cell."""
        layer = self.layers[f"Metal{level}.pin"]
        self.rect(layer, x - half, y - half, x + half, y + half)
        self.top.shapes(layer).insert(db.DText(net, x, y))

    def spines(self, spine_x, spine_ends, ports):
        """One Metal3 spine a net, from its lowest to its highest track, with a pin at the top for a port."""
        for net, ends in spine_ends.items():
            if not ends:
                raise RuntimeError(f"spine {net} meets no track")
            x = spine_x[net]
            # a spine that meets one track only is still a pad, so give it the M3 area of 0.144 um2
            low, high = min(ends), max(max(ends), min(ends) + 0.3)
            self.rect("Metal3", x - HALF_WIRE, low - HALF_WIRE, x + HALF_WIRE, high + HALF_WIRE)
            if net in ports:
                self.pin(3, net, x, high)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


# PCell geometry of sg13_lv MOS: contact columns 0.16 um wide, 0.11 um from each gate
COLUMN_STEP = 0.38
FIRST_COLUMN = 0.15
FIRST_GATE = 0.34
LEVEL = 0.5


class DeviceRow:
    """Kit MOS PCells on one base line, with S/D legs to a source channel and gate legs to a gate channel.

    The source channel lies below the row and the gate channel above it. A row with flip set is mirrored
    about its base: its devices hang below it, the source channel lies above and the gate channel below.
    Each channel level is one net's M2 track; reach keeps the x span of the legs on each.
    """

    def __init__(self, drawing, base, source_levels, gate_levels, tallest, flip=False, x=0.0, gap=1.0):
        self.drawing = drawing
        self.base = base
        self.sign = -1 if flip else 1
        self.x = x
        self.gap = gap
        self.source = {net: self.y(-0.6 - LEVEL * k) for k, net in enumerate(source_levels)}
        head_top = tallest + 0.48
        self.gate = {net: self.y(head_top + 0.42 + LEVEL * k) for k, net in enumerate(gate_levels)}
        self.reach = {}

    def y(self, height):
        return self.base + self.sign * height

    def box(self, layer, x1, h1, x2, h2):
        self.drawing.rect(layer, x1, self.y(h1), x2, self.y(h2))

    def note(self, channel, net, x):
        low, high = self.reach.get((channel, net), (x, x))
        self.reach[(channel, net)] = (min(low, x), max(high, x))

    def levels(self):
        """(net, y, low x, high x) of every track that a leg reached."""
        for (channel, net), (low, high) in self.reach.items():
            yield net, (self.source if channel == "source" else self.gate)[net], low, high

    def leg(self, x, top, net):
        """M1 from the source channel up to a height above the base, with the via onto the track."""
        level = self.source[net]
        self.drawing.rect(self.drawing.metal[1], x - 0.105, level, x + 0.105, self.y(top))
        self.drawing.via(1, x, level)
        self.note("source", net, x)

    def place(self, kind, width, length, columns, gates):
        """One PCell of len(gates) fingers of width um; a gate of None is a dummy tied to its outer column."""
        drawing = self.drawing
        fingers = len(gates)
        if len(columns) != fingers + 1:
            raise ValueError(f"{fingers} fingers need {fingers + 1} columns, not {len(columns)}")
        if width < 0.3 - 1e-9 or abs(width * 100 - round(width * 100)) > 1e-6:
            raise ValueError(f"finger width {width:g} um is under 0.3 um or off the 10 nm grid")
        pitch = length + COLUMN_STEP
        x0 = self.x
        drawing.pcell(kind, {"w": um(width * fingers), "l": um(length), "ng": str(fingers)}, x0, self.base,
                      mirror=self.sign < 0)

        for index, net in enumerate(columns):
            self.leg(x0 + FIRST_COLUMN + index * pitch, min(width, 0.3), net)

        head = width + 0.18
        for index, net in enumerate(gates):
            gx = x0 + FIRST_GATE + length / 2 + index * pitch
            half = max(length, 0.3) / 2
            self.box("GatPoly", gx - length / 2, 0, gx + length / 2, head)
            self.box("GatPoly", gx - half, head, gx + half, head + 0.3)
            self.box("Cont", gx - 0.08, head + 0.07, gx + 0.08, head + 0.23)
            if net is None:
                outer = index if index == 0 else index + 1
                cx = x0 + FIRST_COLUMN + outer * pitch
                self.box(drawing.metal[1], cx - 0.08, width - 0.3, cx + 0.08, head + 0.28)
                self.box(drawing.metal[1], min(cx, gx) - 0.08, head + 0.02, max(cx, gx) + 0.08, head + 0.28)
                continue
            level = self.gate[net]
            drawing.rect(drawing.metal[1], gx - 0.105, self.y(head + 0.02), gx + 0.105, level)
            drawing.via(1, gx, level)
            self.note("gate", net, gx)

        right = x0 + 0.3 + fingers * pitch
        self.x = right + self.gap
        return right

    def device(self, kind, width, length, fingers, source, drain, gate):
        """A plain device of total width um: columns alternate source and drain, every gate on one net."""
        columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        return self.place(kind, width / fingers, length, columns, [gate] * fingers)

    def depth(self):
        """From the base to the far edge of the furthest source track."""
        return 0.6 + LEVEL * (len(self.source) - 1) + HALF_WIRE


def resistor_pins(drawing, kind, params, x, y, mirror=False):
    """Place a kit resistor PCell at (x, y), mirrored about y if asked, and return its two Metal1 pin
    boxes: the left one first, or the lower one where they stand one above the other."""
    cell = drawing.pcell(kind, params, x, y, mirror=mirror)
    sign = -1 if mirror else 1
    pins = []
    for shape in cell.each_shape(drawing.layers["Metal1.pin"]):
        box = shape.dbox
        pins.append(db.DBox(box.left + x, sign * box.bottom + y, box.right + x, sign * box.top + y))
    if len(pins) != 2:
        raise RuntimeError(f"the {kind} PCell has {len(pins)} terminals, not 2")
    return cell, sorted(pins, key=lambda box: (round(box.left, 3), box.bottom))
