"""cmp_latch layout: mirrored about the clock line at x = 0, a hand-drawn core between rows of kit PCells."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import HALF_WIRE, Drawing, um  # noqa: E402

OUTPUT = globals().get("out", "build/cmp_latch.gds")

# left net and its mirror on the right
PAIRS = {"SP": "SN", "INN": "INP", "P1": "P2", "X1": "X2", "Q": "QB"}
MIRROR = PAIRS | {right: left for left, right in PAIRS.items()}

PORTS = ["VDD", "VSS", "INP", "INN", "IB", "CLK", "OUT"]

LEVEL = 0.5
DEVICE_GAP = 1.0
TIE_CLEAR = 0.5
WELL_MARGIN = 0.31
WELL_GAP = 1.85
SEGMENT_MIN = 0.6


def mirror(net):
    return MIRROR.get(net, net)


class Device:
    """One PCell: columns and gates left to right (None: no leg); a finger width and length in um."""

    def __init__(self, label, kind, width, length, columns, gates):
        self.label, self.kind, self.width, self.length = label, kind, width, length
        self.columns, self.gates = columns, gates
        if len(columns) != len(gates) + 1:
            raise ValueError(f"{label}: {len(gates)} gates need {len(gates) + 1} columns")
        if width < 0.15 - 1e-9 or abs(width * 100 - round(width * 100)) > 1e-6:
            raise ValueError(f"{label}: finger width {width:g} um is under 0.15 um or off the 10 nm grid")

    def mirrored(self):
        return Device(self.label + "'", self.kind, self.width, self.length,
                      [None if net is None else mirror(net) for net in reversed(self.columns)],
                      [None if net is None else mirror(net) for net in reversed(self.gates)])


def mos(label, kind, width, length, columns, gates):
    return Device(label, kind, width, length, columns, gates)


# Rows bottom up; channel levels are listed from the row outward. A net with a mirror names a pair
# level (left net shown) and "!NET" a level drawn once. The core between N0 and P3 is drawn by hand.
# The input stage is drawn with XMI2 and XMD2 on the left, so that SP meets XM1's gate without a crossing.
# In N2 the diodes and the cross-coupled pair reach SP and SN on two levels drawn once across the axis.
ROWS = [
    dict(tie="ntap1", net="VDD", well="vdd_bottom"),
    dict(name="P0", kind="pmos", well="vdd_bottom",
         centre=[mos("XMDC", "pmos", 2, 2, ["VDD", "VDD"], ["DET"]),
                 mos("XMDP", "pmos", 0.15, 8, ["VDD", "DET"], ["CLK"]),
                 mos("XMOP", "pmos", 1, 0.13, ["VDD", "OUT"], ["QB"])],
         bottom=["VDD", "!DET", "!OUT"],
         top=["!DET", "CLK", "!QB"]),
    dict(tie="ptap1", net="VSS"),
    dict(name="N0", kind="nmos",
         centre=[mos("XMSR XMDN", "nmos", 0.5, 0.13, ["Q", "VSS", "DET"], ["DET", "CLK"]),
                 mos("XMON", "nmos", 0.5, 0.13, ["VSS", "OUT"], ["QB"])],
         bottom=["VSS", "!Q", "!DET", "!OUT"],
         top=["CLK", "!DET", "!QB"]),
    dict(core=True),
    dict(name="P3", kind="pmos", well="itail", tap="ITAIL",
         axis=mos("XMI2 XMI1", "pmos", 2, 0.3, ["SP", "ITAIL", "SN"], ["INN", "INP"]),
         bottom=["SP", "ITAIL"],
         top=["INN"]),
    dict(name="N2", kind="nmos",
         left=[mos("XMD2", "nmos", 1, 0.7, ["VSS", "SP"], ["SP"]),
               mos("XMX2", "nmos", 0.5, 0.7, ["VSS", "SP"], ["SN"])],
         bottom=["SP", "VSS"],
         top=["!SP", "!SN"]),
    dict(tie="ptap1", net="VSS"),
    dict(name="P4", kind="pmos", well="vdd_top",
         axis=mos("XMIT", "pmos", 5, 1, ["VDD", "ITAIL", "VDD"], ["IB", "IB"]),
         bottom=["ITAIL", "VDD"],
         top=["IB"]),
    dict(tie="ntap1", net="VDD", well="vdd_top"),
]

# spines left of the axis (each with its mirror), on the axis, and drawn once; x in um
SIDE_SPINES = {"SP": 1.3, "Q": 1.8, "CLK": 3.8, "VDD": 9.3, "VSS": 9.8}
AXIS_SPINES = ["ITAIL"]
FREE_SPINES = {"DET": -2.8, "OUT": 2.8}

drawing = Drawing("cmp_latch")
layers = drawing.layers
rect = drawing.rect
via = drawing.via


def device_shapes(cell):
    """Contact columns (x, bottom, top) and gate fingers (x, length, top) of a placed PCell, left to right."""
    def boxes(name):
        region = db.Region(cell.begin_shapes_rec(layers[name])).merged()
        return sorted((polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in region.each()),
                      key=lambda box: box.left)

    columns = [(box.center().x, box.bottom, box.top) for box in boxes("Metal1")]
    gates = [(box.center().x, box.width(), box.top) for box in boxes("GatPoly")]
    active = db.Region(cell.begin_shapes_rec(layers["Activ"])).bbox().to_dtype(drawing.layout.dbu)
    return columns, gates, active


def make_cell(device):
    fingers = len(device.gates)
    params = {"w": um(device.width * fingers), "l": um(device.length), "ng": str(fingers)}
    cell = drawing.layout.create_cell(device.kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {device.kind} in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")
    columns, gates, active = device_shapes(cell)
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{device.label}: PCell drew {len(columns)} columns and {len(gates)} gates")
    return cell, columns, gates, active


class Level:
    def __init__(self, spec, y):
        self.free = spec.startswith("!")
        self.net = spec.lstrip("!")
        self.y = y
        self.paired = not self.free and self.net in MIRROR
        self.points = []

    def net_at(self, x):
        if self.paired and x > 0:
            return mirror(self.net)
        return self.net

    def attach(self, x, net):
        if self.net_at(x) != net:
            raise RuntimeError(f"level {self.net} at y={self.y:.2f} holds {self.net_at(x)} at x={x:.2f}, not {net}")
        self.points.append(x)

    def segments(self):
        """(x1, x2) of the drawn M2 pieces."""
        if not self.points:
            raise RuntimeError(f"level {self.net} at y={self.y:.2f} has nothing on it")
        if self.free:
            low, high = min(self.points), max(self.points)
            if high - low < SEGMENT_MIN:
                low, high = (low, low + SEGMENT_MIN) if low > 0 else (high - SEGMENT_MIN, high)
            return [(low, high)]
        reach = [abs(x) for x in self.points]
        if not self.paired:
            half = max(max(reach), SEGMENT_MIN / 2)
            return [(-half, half)]
        near, far = min(reach), max(reach)
        if far - near < SEGMENT_MIN:
            far = near + SEGMENT_MIN
        return [(-far, -near), (near, far)]


class Channel:
    def __init__(self, specs, base, step):
        self.levels = []
        for spec in specs:
            self.levels.append(Level(spec, base + step * len(self.levels)))

    def level(self, net, x):
        found = [level for level in self.levels if level.net_at(x) == net]
        if len(found) != 1:
            raise RuntimeError(f"{len(found)} levels hold {net} at x={x:.2f}")
        return found[0]


def place(device, x, y, flip=False):
    """A device with its active's left edge at x (right edge, flipped); S/D legs down, gate legs up."""
    cell, columns, gates, active = make_cell(device)
    if flip:
        trans = db.DTrans(2, True, x + active.left, y - active.bottom)
        sign = -1
    else:
        trans = db.DTrans(0, False, x - active.left, y - active.bottom)
        sign = 1
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    origin = x - active.left * sign
    nets = device.mirrored() if flip else device
    columns = [(origin + sign * cx, y + bottom - active.bottom, y + top - active.bottom) for cx, bottom, top in columns]
    gates = [(origin + sign * gx, length, y + top - active.bottom) for gx, length, top in gates]
    if flip:
        columns.reverse()
        gates.reverse()
    return nets, columns, gates


class Row:
    def __init__(self, spec):
        self.spec = spec
        self.kind = spec["kind"]
        self.placed = []
        self.taps = []

    def devices(self):
        spec = self.spec
        return [spec.get("axis")] * ("axis" in spec) + spec.get("centre", []) + spec.get("left", []) \
            + spec.get("free_left", []) + spec.get("free_right", [])

    def heights(self):
        tallest, head = 0.0, 0.0
        for device in self.devices():
            _, _, gates, active = make_cell(device)
            tallest = max(tallest, active.height())
            head = max(head, max(top for _, _, top in gates) - active.bottom)
        if "tap" in self.spec:
            tallest = max(tallest, 1.0)
        return tallest, head

    def plan(self, base):
        spec = self.spec
        self.base = base
        self.tallest, self.poly_top = self.heights()
        bottom_y = base - 0.6
        self.bottom = Channel(spec["bottom"], bottom_y, -LEVEL)
        head_top = base + self.poly_top + 0.3
        self.head_top = head_top
        self.top = Channel(spec["top"], head_top + 0.42, LEVEL)

    def width_of(self, device):
        return make_cell(device)[3].width()

    def draw(self):
        spec, y = self.spec, self.base
        left_edge, right_edge = 0.0, 0.0
        if "axis" in spec:
            device = spec["axis"]
            half = self.width_of(device) / 2
            self.placed.append(place(device, -half, y))
            left_edge, right_edge = -half, half
        if "centre" in spec:
            total = sum(self.width_of(device) for device in spec["centre"]) + DEVICE_GAP * (len(spec["centre"]) - 1)
            x = -total / 2
            for device in spec["centre"]:
                self.placed.append(place(device, x, y))
                x += self.width_of(device) + DEVICE_GAP
            left_edge, right_edge = -total / 2, total / 2
        for device in spec.get("free_left", []):
            left_edge -= DEVICE_GAP + self.width_of(device)
            self.placed.append(place(device, left_edge, y))
        for device in spec.get("free_right", []):
            right_edge += DEVICE_GAP
            self.placed.append(place(device, right_edge, y))
            right_edge += self.width_of(device)
        edge = max(-left_edge, right_edge)
        for device in spec.get("left", []):
            edge += DEVICE_GAP + self.width_of(device)
            self.placed.append(place(device, -edge, y))
            self.placed.append(place(device, edge, y, flip=True))
        if "tap" in spec:
            edge += DEVICE_GAP + 1.0
            for x in (-edge, edge - 1.0):
                drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x, y)
                self.taps.append(x + 0.5)
        self.left, self.right = -edge, edge

        for nets, columns, gates in self.placed:
            for net, (cx, bottom, top) in zip(nets.columns, columns):
                if net is None:
                    continue
                level = self.bottom.level(net, cx)
                rect(layers["Metal1"], cx - 0.105, level.y, cx + 0.105, bottom + min(top - bottom, 0.3))
                via(1, cx, level.y)
                level.attach(cx, net)
            for net, (gx, length, top) in zip(nets.gates, gates):
                half = max(length, 0.3) / 2
                head = top
                rect(layers["GatPoly"], gx - half, head, gx + half, head + 0.3)
                rect(layers["Cont"], gx - 0.08, head + 0.07, gx + 0.08, head + 0.23)
                level = self.top.level(net, gx)
                rect(layers["Metal1"], gx - 0.105, head + 0.02, gx + 0.105, level.y)
                via(1, gx, level.y)
                level.attach(gx, net)
        for x in self.taps:
            net = spec["tap"]
            level = self.bottom.level(net, x)
            rect(layers["Metal1"], x - 0.105, level.y, x + 0.105, y + 0.3)
            via(1, x, level.y)
            level.attach(x, net)

    def well_box(self):
        low = self.base - WELL_MARGIN
        high = self.base + self.tallest + WELL_MARGIN
        return self.left - WELL_MARGIN, low, self.right + WELL_MARGIN, high

    def reach(self):
        """Top of the highest level's wire."""
        return max(level.y for level in self.top.levels) + HALF_WIRE

    def depth(self):
        return 0.6 + LEVEL * (len(self.spec["bottom"]) - 1) + HALF_WIRE


# StrongARM core, SR latch and input pair, drawn by hand about the axis; x of the left half, y above the NMOS row
GAP = 2.1
NMOS_PLACES = [  # left edge, finger width, fingers, columns and gates from the left
    ("XMCN", -1.17, 0.25, 1, ["CLKB", "VSS"], ["CLK"]),
    ("XMR1", -2.40, 0.3, 1, ["P1", "VSS"], ["CLKB"]),
    ("XM5", -3.63, 0.5, 1, ["X1", "VSS"], ["X2"]),
    ("XMR3", -4.86, 0.3, 1, ["VSS", "X1"], ["CLKB"]),
    ("XMSN2 XMSN1", -6.60, 0.3, 2, ["VSS", "Q", "VSS"], ["QB", "X1"]),
]
PMOS_PLACES = [
    ("XM3", -3.63, 1, 1, ["X1", "P1"], ["X2"]),
    ("XMSP2 XMSP1", -6.60, 1, 2, ["Q", "QA", "VDD"], ["QB", "X1"]),
]
TAP_X = -7.9
PAD_HALF_X = 0.165
PAD_HALF_Y = 0.145
WIRE = 0.105

# levels above the PMOS row
Q_Y = 3.95
QB_Y = 4.75
VDD_Y = 5.55
X1_Y = 6.35
X2_Y = 7.15
SHIELD_Y = 7.95
P1_Y = 8.4
TAIL_Y = 8.9
TAIL_ROW = 9.4
SP_Y = 10.85

# levels below the NMOS row
CLKB_Y = -0.9
VSS_Y = -1.4
CLK_Y = -1.9
Q_LOW_Y = -2.4


class Core:
    """Rows of the latch core: reset and pull-down NMOS, cross-coupled PMOS with the tail, the input pair."""

    spec = {}

    def __init__(self):
        # wide enough that the ties reach the VDD and VSS spines outside the core
        self.left, self.right = -10.0, 10.0

    def depth(self):
        return -Q_LOW_Y + HALF_WIRE

    def plan(self, base):
        self.base = base
        self.bottom = Channel([], 0, 0)
        self.top = Channel([], 0, 0)
        for net, y in (("VSS", VSS_Y), ("CLK", CLK_Y), ("Q", Q_LOW_Y)):
            self.bottom.levels.append(Level(net, base + y))
        for net, y in (("VDD", VDD_Y), ("VDD", SHIELD_Y), ("SP", SP_Y)):
            self.top.levels.append(Level(net, base + y))
        self.tail_top = base + TAIL_ROW + 1.0 + 0.24

    def reach(self):
        return self.base + SP_Y + HALF_WIRE

    def well_box(self):
        return None

    def level(self, net):
        return next(level for level in self.bottom.levels + self.top.levels if level.net == net)

    # shapes on both halves: the left one as given and its mirror image
    def both(self, layer, x1, y1, x2, y2):
        b = self.base
        rect(layer, x1, b + y1, x2, b + y2)
        rect(layer, -x1, b + y1, -x2, b + y2)

    def one(self, layer, x1, y1, x2, y2):
        rect(layer, x1, self.base + y1, x2, self.base + y2)

    def vertical(self, x, y1, y2, level=1, mirrored=True):
        draw_rect = self.both if mirrored else self.one
        draw_rect(drawing.metal[level], x - WIRE, min(y1, y2) - WIRE, x + WIRE, max(y1, y2) + WIRE)

    def horizontal(self, y, x1, x2, level=1, mirrored=True):
        draw_rect = self.both if mirrored else self.one
        draw_rect(drawing.metal[level], min(x1, x2) - WIRE, y - WIRE, max(x1, x2) + WIRE, y + WIRE)

    def via(self, level, x, y, mirrored=True):
        via(level, x, self.base + y)
        if mirrored:
            via(level, -x, self.base + y)

    def device(self, kind, left, width, fingers, bottom, mirrored=True):
        params = {"w": um(width * fingers), "l": um(0.13), "ng": str(fingers)}
        cell = drawing.layout.create_cell(kind, "SG13_dev", params)
        span = 0.87 if width < 0.3 else 0.81 + 0.51 * (fingers - 1)
        places = [left, -left - span] if mirrored else [left]
        for x in places:
            drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, self.base + bottom)))
        columns = [left + 0.15 + 0.51 * k for k in range(fingers + 1)]
        gates = [left + 0.405 + 0.51 * k for k in range(fingers)]
        return columns, gates

    def pad(self, gate, x, y, mirrored=True):
        """Gate contact at (x, y) on a poly jog from the gate finger at x = gate."""
        draw_rect = self.both if mirrored else self.one
        draw_rect(layers["GatPoly"], min(gate - 0.065, x - 0.15), y - 0.15, max(gate + 0.065, x + 0.15), y + 0.15)
        draw_rect(layers["Cont"], x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        draw_rect(drawing.metal[1], x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)

    def poly(self, x, y1, y2, mirrored=True):
        draw_rect = self.both if mirrored else self.one
        draw_rect(layers["GatPoly"], x - 0.065, y1, x + 0.065, y2)

    def attach(self, net, x, y):
        level = self.level(net)
        level.attach(x, net if x < 0 or not level.paired else mirror(net))
        via(1, x, level.y)
        rect(drawing.metal[1], x - WIRE, min(level.y, self.base + y), x + WIRE, max(level.y, self.base + y))

    def draw(self):
        # NMOS row: legs to VSS below, CLKB gates contacted below
        for label, left, width, fingers, columns, gates in NMOS_PLACES:
            self.device("nmos", left, width, fingers, 0.0)
            pitch = 0.57 if width < 0.3 else 0.51
            for net, x in zip(columns, [left + 0.15 + pitch * k for k in range(fingers + 1)]):
                if net == "VSS":
                    self.attach("VSS", x, 0.1)
                    self.attach("VSS", -x, 0.1)
        for x in (-2.25, -4.20):
            gate = x + 0.255 if x == -2.25 else x - 0.255
            self.pad(gate, x, -0.33)
            self.vertical(x, -0.33, CLKB_Y)
            self.via(1, x, CLKB_Y)
        self.vertical(-1.02, 0.0, CLKB_Y)
        self.via(1, -1.02, CLKB_Y)
        self.horizontal(CLKB_Y, -4.20, 4.20, level=2, mirrored=False)

        # PMOS row in the VDD well, with its tap
        self.device("pmos", -1.17, 0.5, 4, GAP, mirrored=False)
        for label, left, width, fingers, columns, gates in PMOS_PLACES:
            self.device("pmos", left, width, fingers, GAP)
        for x in (TAP_X - 0.5, -TAP_X - 0.5):
            drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x, self.base + GAP)
            drawing.pcell("ptap1", {"w": "1u", "l": "1u"}, x, self.base)
        for x in (TAP_X, -TAP_X):
            self.attach("VDD", x, GAP + 0.5)
            self.attach("VSS", x, 0.5)
        for x in (-0.51, -5.43):
            self.attach("VDD", x, GAP + 1.0 if x < -1 else GAP + 0.5)
            self.attach("VDD", -x, GAP + 1.0 if x < -1 else GAP + 0.5)

        # clock inverter and tail switch on the axis: CLK contacted at x = +-0.51, CLKB at 0
        # XMCN's 0.25 um finger is a dogbone with its gate 0.03 um inside XMCP's
        self.poly(-0.735, 0.3, 0.9)
        self.poly(-0.765, 0.9, GAP)
        self.pad(-0.765, -0.51, 0.9)
        self.pad(-0.735, -0.51, 0.9)
        self.via(1, -0.51, 0.9)
        self.horizontal(0.9, -0.51, 0.51, level=2, mirrored=False)
        via(2, 0.0, self.base + 0.9)
        self.vertical(0.0, 0.9, CLK_Y, level=3, mirrored=False)
        via(2, 0.0, self.base + CLK_Y)
        self.level("CLK").attach(0.0, "CLK")
        self.one(layers["GatPoly"], -0.32, 1.35, 0.32, 1.65)
        self.poly(-0.255, 1.35, GAP)
        self.pad(0.0, 0.0, 1.5, mirrored=False)
        self.horizontal(1.5, -1.02, 1.02, mirrored=False)
        self.vertical(-1.02, 0.0, GAP)

        # X1: drains of XM5, XMR3 and XM3 and the SR gate, all on Metal1 between the rows
        self.poly(-3.225, 0.5, GAP)
        self.vertical(-3.48, 0.5, GAP)
        self.vertical(-4.20, 0.3, X2_Y)
        self.poly(-5.685, 0.3, GAP)
        self.poly(-6.195, 0.3, GAP)
        self.pad(-5.685, -5.43, 0.9)
        self.horizontal(0.9, -5.43, -3.48)

        # P1 from the reset switch to XM3 and up to XM1
        self.vertical(-2.25, 0.3, 1.3)
        self.horizontal(1.3, -2.25, -2.97)
        self.vertical(-2.97, 1.3, GAP)
        self.vertical(-2.97, GAP + 1.0, P1_Y)
        self.horizontal(P1_Y, -2.97, -0.51)

        # Q: NOR drains joined between the rows, down past the row to the level below
        self.vertical(-5.94, 0.3, 1.3)
        self.horizontal(1.3, -5.94, -7.0)
        self.vertical(-6.45, 1.3, GAP)
        self.vertical(-7.0, 1.3, Q_LOW_Y)
        via(1, -7.0, self.base + Q_LOW_Y)
        via(1, 7.0, self.base + Q_LOW_Y)
        self.level("Q").attach(-7.0, "Q")
        self.level("Q").attach(7.0, "QB")

        # Cross-coupling above the PMOS row, between two VDD tracks. The left X2 leg is the only
        # crossing, over X1's track, and every leg runs up to X2's track so that both nodes see the
        # same Metal1 and the same neighbours. A Q or QB track beside an X track made the latch
        # repeat its last decision at the fast corner: the falling NOR output pulls its own X node back.
        top = GAP + 1.0
        self.pad(-3.225, -3.48, top + 0.33)
        self.vertical(-3.48, top + 0.33, X2_Y)
        for x, y in ((-4.20, X1_Y), (3.48, X1_Y), (-3.48, X2_Y), (4.20, X2_Y)):
            via(1, x, self.base + y)
        self.horizontal(X1_Y, -4.20, 3.48, level=2, mirrored=False)
        self.horizontal(X2_Y, -3.48, 4.20, level=2, mirrored=False)

        # Q and QB into the other half's NOR gate, on tracks below the X tracks
        self.poly(-6.195, top + 0.18, top + 0.46)
        self.pad(-6.195, -5.94, top + 0.61)
        self.vertical(-6.45, top, QB_Y)
        self.vertical(-5.94, top + 0.61, QB_Y)
        for x, y in ((-6.45, Q_Y), (5.94, Q_Y), (-5.94, QB_Y), (6.45, QB_Y)):
            via(1, x, self.base + y)
        self.horizontal(Q_Y, -6.45, 5.94, level=2, mirrored=False)
        self.horizontal(QB_Y, -5.94, 6.45, level=2, mirrored=False)

        # input pair in its own well, tied to TAIL
        self.vertical(0.0, GAP + 0.5, TAIL_ROW, mirrored=False)
        via(1, 0.0, self.base + TAIL_Y)
        self.device("pmos", -0.66, 0.5, 2, TAIL_ROW, mirrored=False)
        self.vertical(-0.51, P1_Y, TAIL_ROW)
        for x in (-2.16, 2.16):
            drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x - 0.5, self.base + TAIL_ROW)
            self.vertical(x, TAIL_Y, TAIL_ROW + 0.5, mirrored=False)
            via(1, x, self.base + TAIL_Y)
        self.horizontal(TAIL_Y, -2.16, 2.16, level=2, mirrored=False)
        head = TAIL_ROW + 0.5 + 0.18 + 0.15
        self.pad(-0.255, -0.51, head)
        self.attach("SP", -0.51, head)
        self.attach("SP", 0.51, head)

        # wells: VDD over the PMOS row and its taps, TAIL over the input pair
        b = self.base
        rect(layers["NWell"], TAP_X - 0.74, b + GAP - 0.31, -TAP_X + 0.74, b + GAP + 1.31)
        rect(layers["NWell"], -2.9, b + TAIL_ROW - 0.31, 2.9, b + TAIL_ROW + 1.24)


# vertical plan
rows, ties = [], []
y = 0.0
previous_well = None
for spec in ROWS:
    well = spec.get("well")
    if "tie" in spec:
        if well and previous_well and well != previous_well[0]:
            y = max(y, previous_well[1] + WELL_GAP + 0.24)
        ties.append(dict(spec, y=y))
        y += 1.0 + TIE_CLEAR
        if well:
            previous_well = (well, y - TIE_CLEAR + 0.24)
        continue
    row = Core() if spec.get("core") else Row(spec)
    base = y + row.depth()
    if well and previous_well and well != previous_well[0]:
        base = max(base, previous_well[1] + WELL_GAP + WELL_MARGIN)
    row.plan(base)
    rows.append(row)
    y = row.reach() + TIE_CLEAR
    if spec.get("core"):
        previous_well = ("tail", row.tail_top)
    if well:
        previous_well = (well, row.base + row.tallest + WELL_MARGIN)

for row in rows:
    row.draw()

channels = [channel for row in rows for channel in (row.bottom, row.top)]
levels = [level for channel in channels for level in channel.levels]
right = max(row.right for row in rows)

# spines: x, net, and the levels each one joins
spines = []
for net, x in SIDE_SPINES.items():
    spines.append({"x": -x, "net": net, "twin": len(spines) + 1, "ties": []})
    spines.append({"x": x, "net": mirror(net), "twin": len(spines) - 1, "ties": []})
for net in AXIS_SPINES:
    spines.append({"x": 0.0, "net": net, "twin": None, "ties": []})
for net, x in FREE_SPINES.items():
    spines.append({"x": x, "net": net, "twin": None, "ties": []})

for spine in spines:
    spine["levels"] = [level for level in levels
                       if not level.free and level.net_at(spine["x"]) == spine["net"]
                       and (spine["x"] != 0 or not level.paired)]
for level in levels:
    if level.free:
        options = [spine for spine in spines if spine["net"] == level.net]
        if options:
            centre = sum(level.points) / len(level.points)
            min(options, key=lambda spine: abs(spine["x"] - centre))["levels"].append(level)

# substrate and n-well ties across the cell, joined to the VDD and VSS spines
tie_length = 2 * right + 1.0
for tie in ties:
    drawing.pcell(tie["tie"], {"w": um(tie_length), "l": "1u"}, -right - 0.5, tie["y"])
    for spine in spines:
        if spine["net"] == tie["net"]:
            via(1, spine["x"], tie["y"] + 0.5, 0.2)
            via(2, spine["x"], tie["y"] + 0.5)
            spine["ties"].append(tie["y"] + 0.5)

for spine in spines:
    for level in spine["levels"]:
        level.attach(spine["x"], spine["net"])
        via(2, spine["x"], level.y)

# M2 tracks
for level in levels:
    for low, high in level.segments():
        rect(layers["Metal2"], low - HALF_WIRE, level.y - HALF_WIRE, high + HALF_WIRE, level.y + HALF_WIRE)

# M3 spines, each as long as its twin
for spine in spines:
    ends = [level.y for level in spine["levels"]] + spine["ties"]
    if not ends:
        raise RuntimeError(f"spine {spine['net']} at x={spine['x']:.2f} joins nothing")
    spine["span"] = (min(ends), max(ends))
for spine in spines:
    low, high = spine["span"]
    if spine["twin"] is not None:
        twin_low, twin_high = spines[spine["twin"]]["span"]
        low, high = min(low, twin_low), max(high, twin_high)
    high = max(high, low + 0.3)
    spine["span"] = (low, high)
    rect(layers["Metal3"], spine["x"] - HALF_WIRE, low - HALF_WIRE, spine["x"] + HALF_WIRE, high + HALF_WIRE)

# n-wells, one box for each well net
wells = {}
boxes = [(row.spec.get("well"), row.well_box()) for row in rows]
boxes += [(tie.get("well"), (-right - 0.74, tie["y"] - 0.24, right + 0.74, tie["y"] + 1.24)) for tie in ties]
for well, box in boxes:
    if well:
        old = wells.get(well, box)
        wells[well] = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
for x1, y1, x2, y2 in wells.values():
    rect(layers["NWell"], x1, y1, x2, y2)

# ports
spine_pins = {"VDD", "VSS", "CLK", "OUT"}
for net in spine_pins:
    spine = next(spine for spine in spines if spine["net"] == net and spine["x"] <= 0 or spine["net"] == net == "OUT")
    drawing.pin(3, net, spine["x"], spine["span"][1])
for net in sorted(set(PORTS) - spine_pins):
    level = next(level for level in levels if not level.free and net in (level.net_at(-1), level.net_at(1)))
    low, high = level.segments()[0 if level.net_at(-1) == net else -1]
    drawing.pin(2, net, (low + high) / 2, level.y)

drawing.write(OUTPUT)
