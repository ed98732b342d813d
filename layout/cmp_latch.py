"""cmp_latch layout: mirrored about the clock line at x = 0, rows of kit PCells over M2 channels and M3 spines."""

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
CROSS_REACH = 0.6
CROSS_JOG = 0.52
SPINE_START = 1.3
SPINE_PITCH = 0.5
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
# level (left net shown), "!NET" a level drawn once, and a tuple two levels whose nets change sides.
# The input stage is drawn with XMI2 and XMD2 on the left, so that SP meets XM1's gate without a crossing.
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
    dict(name="N1", kind="nmos",
         axis=mos("XMCN", "nmos", 0.25, 0.13, ["VSS", "CLKB", "VSS"], ["CLK", "CLK"]),
         left=[mos("XMR3 XMR1", "nmos", 0.3, 0.13, ["X1", "VSS", "P1"], ["CLKB", "CLKB"]),
               mos("XM5", "nmos", 0.5, 0.13, ["VSS", "X1"], ["X2"]),
               mos("XMSN1 XMSN2", "nmos", 0.3, 0.13, ["VSS", "Q", "VSS"], ["X1", "QB"])],
         # The cross-coupled nets change sides here. X1 and X2 cross where no clock line passes or
         # lies beside them, because the M4 hop and the M2 jog couple unequally to their neighbours.
         bottom=["CLKB", "VSS", ("X1", "X2"), "Q", "P1"],
         top=["CLK", "CLKB", "X1", "X2", ("QB", "Q")]),
    dict(name="P1", kind="pmos", well="vdd_low", tap="VDD",
         axis=mos("XMCP XMT", "pmos", 0.5, 0.13, ["CLKB", "VDD", "TAIL", "VDD", "CLKB"],
                  ["CLK", "CLKB", "CLKB", "CLK"]),
         left=[mos("XM3", "pmos", 1, 0.13, ["X1", "P1"], ["X2"]),
               mos("XMSP1 XMSP2", "pmos", 1, 0.13, ["VDD", None, "Q"], ["X1", "QB"])],
         bottom=["TAIL", "X1", "P1", "VDD", "CLKB", "Q"],
         top=["X1", "X2", "CLKB", "CLK", "QB"]),
    dict(name="P2", kind="pmos", well="tail", tap="TAIL",
         axis=mos("XM1 XM2", "pmos", 0.5, 0.13, ["P1", "TAIL", "P2"], ["SP", "SN"]),
         bottom=["TAIL", "P1"],
         top=["SP"]),
    dict(name="P3", kind="pmos", well="itail", tap="ITAIL",
         axis=mos("XMI2 XMI1", "pmos", 2, 0.3, ["SP", "ITAIL", "SN"], ["INN", "INP"]),
         bottom=["SP", "ITAIL"],
         top=["INN"]),
    dict(name="N2", kind="nmos",
         left=[mos("XMD2", "nmos", 1, 1, ["VSS", "SP"], ["SP"])],
         bottom=["SP", "VSS"],
         top=["SP"]),
    dict(tie="ptap1", net="VSS"),
    dict(name="P4", kind="pmos", well="vdd_top",
         axis=mos("XMIT", "pmos", 2.5, 1, ["VDD", "ITAIL", "VDD"], ["IB", "IB"]),
         bottom=["ITAIL", "VDD"],
         top=["IB"]),
    dict(tie="ntap1", net="VDD", well="vdd_top"),
]

# spines left of the axis from the axis out (each with its mirror), on the axis, and drawn once
SIDE_SPINES = ["P1", "SP", "X1", "X2", "Q", "QB", "CLKB", "CLK", "VDD", "VSS"]
AXIS_SPINES = ["TAIL", "ITAIL"]
FREE_SPINES = {"DET": -1, "OUT": 1}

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
        self.cross = None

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
        if self.cross is not None:
            near = CROSS_REACH
        if far - near < SEGMENT_MIN:
            far = near + SEGMENT_MIN
        return [(-far, -near), (near, far)]


class Channel:
    def __init__(self, specs, base, step):
        self.levels = []
        self.crossings = []
        for spec in specs:
            y = base + step * len(self.levels)
            if isinstance(spec, tuple):
                pair = [Level(spec[0], y), Level(spec[1], y + step)]
                pair[0].cross, pair[1].cross = pair[1], pair[0]
                self.levels += pair
                self.crossings.append(sorted(pair, key=lambda level: level.y))
            else:
                self.levels.append(Level(spec, y))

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
        return 0.6 + LEVEL * (count(self.spec["bottom"]) - 1) + HALF_WIRE


def count(specs):
    return sum(2 if isinstance(spec, tuple) else 1 for spec in specs)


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
    row = Row(spec)
    base = y + row.depth()
    if well and previous_well and well != previous_well[0]:
        base = max(base, previous_well[1] + WELL_GAP + WELL_MARGIN)
    row.plan(base)
    rows.append(row)
    y = row.reach() + TIE_CLEAR
    if well:
        previous_well = (well, row.base + row.tallest + WELL_MARGIN)

for row in rows:
    row.draw()

channels = [channel for row in rows for channel in (row.bottom, row.top)]
levels = [level for channel in channels for level in channel.levels]
right = max(row.right for row in rows)

# spines: x, net, and the levels each one joins
spines = []
for k, net in enumerate(SIDE_SPINES):
    x = SPINE_START + SPINE_PITCH * k
    spines.append({"x": -x, "net": net, "twin": len(spines) + 1, "ties": []})
    spines.append({"x": x, "net": mirror(net), "twin": len(spines) - 1, "ties": []})
for net in AXIS_SPINES:
    spines.append({"x": 0.0, "net": net, "twin": None, "ties": []})
free_x = SPINE_START + SPINE_PITCH * len(SIDE_SPINES)
for net, side in FREE_SPINES.items():
    spines.append({"x": side * free_x, "net": net, "twin": None, "ties": []})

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

# Each crossing: the lower level's net goes over on M4, clear of the axis spines, and the upper
# level's net jogs on M2.
for channel in channels:
    for low_level, high_level in channel.crossings:
        low, high = low_level.y, high_level.y
        c, jog = CROSS_REACH, CROSS_REACH - CROSS_JOG
        for x, y in ((-c, low), (c, high)):
            via(2, x, y, 0.2)
            via(3, x, y)
        rect(layers["Metal4"], -c - HALF_WIRE, low - HALF_WIRE, c + HALF_WIRE, low + HALF_WIRE)
        rect(layers["Metal4"], c - HALF_WIRE, low - HALF_WIRE, c + HALF_WIRE, high + HALF_WIRE)
        rect(layers["Metal2"], -jog - HALF_WIRE, low - HALF_WIRE, c, low + HALF_WIRE)
        rect(layers["Metal2"], -jog - HALF_WIRE, low - HALF_WIRE, -jog + HALF_WIRE, high + HALF_WIRE)
        rect(layers["Metal2"], -c, high - HALF_WIRE, -jog + HALF_WIRE, high + HALF_WIRE)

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
