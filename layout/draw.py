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
