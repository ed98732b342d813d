"""ramp_ota layout: two transistor rows over Cc, with one M3 spine per net at the left."""

import os

import klayout.db as db

# device sizes as in spice/ramp_ota.spice: kind, w, l (um), ng
SIZES = {
    "Xenp": ("pmos", 0.5, 0.13, 1),
    "Xenn": ("nmos", 0.3, 0.13, 1),
    "Xbias": ("pmos", 4, 1, 1),
    "Xtail": ("pmos", 16, 1, 4),
    "Xload": ("pmos", 20, 1, 5),
    "Xp1": ("pmos", 20, 0.5, 4),
    "Xp2": ("pmos", 20, 0.5, 4),
    "Xn1": ("nmos", 8, 2, 2),
    "Xn2": ("nmos", 8, 2, 2),
    "Xn3": ("nmos", 10, 1, 5),
    "Xnull": ("nmos", 1, 0.5, 1),
    "Xbiasoff": ("pmos", 0.5, 0.13, 1),
    "Xstageoff": ("nmos", 0.3, 0.13, 1),
}
CC_SIDE = 36.5

# each matched pair is drawn as ABBA units of two fingers
ABBA = {"Xp1", "Xp2", "Xn1", "Xn2"}
ABBA_FINGERS = 4

OUTPUT = globals().get("out", "build/ramp_ota.gds")

# Spines, left to right. CZ and OUT stay far apart for their plate tabs, and a quiet net
# lies beside INN, INP, D1 and D2 to keep their coupling down.
SPINES = ["CZ", "VSS", "IB", "VDD", "INN", "ENB", "INP", "D1", "EN", "D2", "OUT"]
SPINE_PITCH = 0.5
CZ_GAP = 2.0

# channel levels, nearest the devices first
P_BOTTOM = ["VDD", "D1", "TAIL", "D2", "OUT", "IB", "EN"]
P_TOP = ["INN", "ENB", "INP", "EN", "IB"]
N_TOP = ["D1", "EN", "D2", "ENB"]
N_BOTTOM = ["D1", "VSS", "D2", "OUT", "CZ", "EN"]

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IB", "ENB"]

# PCell geometry of sg13_lv MOS: contact column 0.16 um, 0.11 um to each gate
COLUMN_STEP = 0.38
FIRST_COLUMN = 0.15
FIRST_GATE = 0.34
LEVEL = 0.5
HALF_WIRE = 0.145
DEVICE_GAP = 1.0
TIE_CLEAR = 0.5

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ramp_ota")

GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
METAL = [None, layout.layer(8, 0), layout.layer(10, 0), layout.layer(30, 0), layout.layer(50, 0),
         layout.layer(67, 0)]
VIA = [None, layout.layer(19, 0), layout.layer(29, 0), layout.layer(49, 0), layout.layer(66, 0)]
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)
METAL3_PIN = layout.layer(30, 2)


def um(value):
    return f"{round(value, 4):g}u"


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def via(level, x, y, upper=HALF_WIRE):
    """Cut from METAL[level] to METAL[level + 1] with pads 0.05 um around it; a lone upper pad needs 0.2."""
    rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL[level], x - HALF_WIRE, y - HALF_WIRE, x + HALF_WIRE, y + HALF_WIRE)
    rect(METAL[level + 1], x - upper, y - upper, x + upper, y + upper)


def finger_width(name, fingers):
    kind, w, l, ng = SIZES[name]
    width = w / fingers
    if width < 0.3 - 1e-9 or abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"{name}: finger width {width:g} um is under 0.3 um or off the 10 nm grid")
    return width


class Row:
    """Devices on one base line, S/D legs down to the bottom channel, gate legs up to the top one."""

    def __init__(self, base, bottom, top_levels, tallest):
        self.base = base
        self.x = 0.0
        self.bottom = {net: base - 0.6 - LEVEL * k for k, net in enumerate(bottom)}
        head_top = base + tallest + 0.48
        self.top = {net: head_top + 0.42 + LEVEL * k for k, net in enumerate(top_levels)}
        self.reach = {}

    def note(self, channel, net, x):
        low, high = self.reach.get((channel, net), (x, x))
        self.reach[(channel, net)] = (min(low, x), max(high, x))

    def place(self, kind, width, length, columns, gates):
        """One PCell of len(gates) fingers; a gate of None is a dummy tied to its outer column."""
        fingers = len(gates)
        pitch = length + COLUMN_STEP
        x0, y0 = self.x, self.base
        pcell(kind, {"w": um(width * fingers), "l": um(length), "ng": str(fingers)}, x0, y0)

        # source and drain legs
        for index, net in enumerate(columns):
            cx = x0 + FIRST_COLUMN + index * pitch
            level = self.bottom[net]
            rect(METAL[1], cx - 0.105, level, cx + 0.105, y0 + min(width, 0.3))
            via(1, cx, level)
            self.note("bottom", net, cx)

        # gate heads and legs
        head = y0 + width + 0.18
        for index, net in enumerate(gates):
            gx = x0 + FIRST_GATE + length / 2 + index * pitch
            half = max(length, 0.3) / 2
            rect(GATPOLY, gx - length / 2, y0, gx + length / 2, head)
            rect(GATPOLY, gx - half, head, gx + half, head + 0.3)
            rect(CONT, gx - 0.08, head + 0.07, gx + 0.08, head + 0.23)
            if net is None:
                outer = index if index == 0 else index + 1
                cx = x0 + FIRST_COLUMN + outer * pitch
                rect(METAL[1], cx - 0.08, y0 + width - 0.3, cx + 0.08, head + 0.28)
                rect(METAL[1], min(cx, gx) - 0.08, head + 0.02, max(cx, gx) + 0.08, head + 0.28)
                continue
            level = self.top[net]
            rect(METAL[1], gx - 0.105, head + 0.02, gx + 0.105, level)
            via(1, gx, level)
            self.note("top", net, gx)

        right = x0 + 0.3 + fingers * pitch
        self.x = right + DEVICE_GAP
        return right

    def device(self, name, source, drain, gate):
        kind, w, l, ng = SIZES[name]
        columns = [source if index % 2 == 0 else drain for index in range(ng + 1)]
        return self.place(kind, finger_width(name, ng), l, columns, [gate] * ng)

    def abba(self, a, b, a_drain, b_drain, common, a_gate, b_gate):
        """Two matched devices as dummy, A A B B B B A A, dummy; each unit two fingers on one drain."""
        kind, w, l, ng = SIZES[a]
        if SIZES[b] != SIZES[a]:
            raise ValueError(f"{a} and {b} differ in size, so they can't share an ABBA row")
        drains = [a_drain, b_drain, b_drain, a_drain]
        columns = [common, common]
        for drain in drains:
            columns += [drain, common]
        columns.append(common)
        gates = [None] + [a_gate] * 2 + [b_gate] * 4 + [a_gate] * 2 + [None]
        return self.place(kind, finger_width(a, ABBA_FINGERS), l, columns, gates)


def tallest(names):
    return max(SIZES[name][1] / (ABBA_FINGERS if name in ABBA else SIZES[name][3]) for name in names)


def depth(levels):
    """From a row's base down to the foot of its lowest S/D leg."""
    return 0.6 + LEVEL * (len(levels) - 1) + HALF_WIRE


# vertical plan, bottom up: Cc, substrate ties, NMOS row, PMOS row, n-well ties
cap_top = CC_SIDE + 0.6
ptap_y = cap_top + 2.4
n_row = Row(ptap_y + 1.0 + TIE_CLEAR + depth(N_BOTTOM), N_BOTTOM, N_TOP,
            tallest(["Xn1", "Xn3", "Xnull", "Xenn", "Xstageoff"]))
n_top_reach = max(n_row.top.values()) + HALF_WIRE
p_row = Row(n_top_reach + TIE_CLEAR + depth(P_BOTTOM), P_BOTTOM, P_TOP,
            tallest(["Xp1", "Xbias", "Xtail", "Xload", "Xenp", "Xbiasoff"]))
ntap_y = max(p_row.top.values()) + HALF_WIRE + TIE_CLEAR

spine_x = {}
x = 0.0
for net in SPINES:
    spine_x[net] = x
    x += SPINE_PITCH + (CZ_GAP if net == "CZ" else 0)
first_device = x + 1.0
n_row.x = p_row.x = first_device

# NMOS row
n_row.abba("Xn1", "Xn2", "D1", "D2", "VSS", "D1", "D1")
n_row.device("Xn3", "VSS", "OUT", "D2")
n_row.device("Xnull", "CZ", "D2", "EN")
n_row.device("Xstageoff", "VSS", "D2", "ENB")
n_right = n_row.device("Xenn", "VSS", "EN", "ENB")

# PMOS row
p_row.device("Xbias", "VDD", "IB", "IB")
p_row.device("Xtail", "VDD", "TAIL", "IB")
p_row.device("Xload", "VDD", "OUT", "IB")
p_row.abba("Xp1", "Xp2", "D1", "D2", "TAIL", "INN", "INP")
p_row.device("Xenp", "VDD", "EN", "ENB")
p_right = p_row.device("Xbiasoff", "VDD", "IB", "EN")

right = max(n_right, p_right, spine_x["CZ"] + CC_SIDE)

# channel tracks, each from its spine to its last leg
spine_ends = {net: [] for net in SPINES}
for row in (n_row, p_row):
    for (channel, net), (low, high) in row.reach.items():
        level = (row.bottom if channel == "bottom" else row.top)[net]
        if net in spine_x:
            low = min(low, spine_x[net])
            via(2, spine_x[net], level)
            spine_ends[net].append(level)
        rect(METAL[2], low - HALF_WIRE, level - HALF_WIRE, high + HALF_WIRE, level + HALF_WIRE)

# substrate and n-well ties, joined to their spines on M1
ptap_length = right - spine_x["CZ"] + 1.0
pcell("ptap1", {"w": um(ptap_length), "l": "1u"}, spine_x["CZ"] - 0.5, ptap_y)
via(1, spine_x["VSS"], ptap_y + 0.5, 0.2)
via(2, spine_x["VSS"], ptap_y + 0.5)
spine_ends["VSS"].append(ptap_y + 0.5)

pcell("ntap1", {"w": um(ptap_length), "l": "1u"}, spine_x["CZ"] - 0.5, ntap_y)
via(1, spine_x["VDD"], ntap_y + 0.5, 0.2)
via(2, spine_x["VDD"], ntap_y + 0.5)
spine_ends["VDD"].append(ntap_y + 0.5)
rect(NWELL, spine_x["CZ"] - 0.74, p_row.base - 0.31, right + 0.74, ntap_y + 1.24)

# Cc: top plate on CZ, bottom plate (Metal5) on OUT
cap_x = spine_x["CZ"] - 1.5
pcell("cmim", {"w": um(CC_SIDE), "l": um(CC_SIDE)}, cap_x, 0.0)

out_tab = cap_top + 0.9
rect(METAL[5], spine_x["OUT"] - 0.3, cap_top - 0.1, spine_x["OUT"] + 0.3, out_tab + 0.3)
via(4, spine_x["OUT"], out_tab)
via(3, spine_x["OUT"], out_tab, 0.2)
spine_ends["OUT"].append(out_tab)

cz_island = cap_top + 1.2
rect(TOPMETAL1, spine_x["CZ"] - 0.82, CC_SIDE - 0.1, spine_x["CZ"] + 0.82, cz_island + 0.8)
rect(METAL[5], spine_x["CZ"] - 0.5, cz_island - 0.5, spine_x["CZ"] + 0.5, cz_island + 0.5)
rect(TOPVIA1, spine_x["CZ"] - 0.21, cz_island - 0.21, spine_x["CZ"] + 0.21, cz_island + 0.21)
via(4, spine_x["CZ"], cz_island)
via(3, spine_x["CZ"], cz_island, 0.2)
spine_ends["CZ"].append(cz_island)

# spines and port labels
for net, ends in spine_ends.items():
    x = spine_x[net]
    # a spine that meets one track only is still a pad, so give it the M3 area of 0.144 um2
    low, high = min(ends), max(max(ends), min(ends) + 0.3)
    rect(METAL[3], x - HALF_WIRE, low - HALF_WIRE, x + HALF_WIRE, high + HALF_WIRE)
    if net in PORTS:
        y = high
        rect(METAL3_PIN, x - HALF_WIRE, y - HALF_WIRE, x + HALF_WIRE, y + HALF_WIRE)
        top.shapes(METAL3_PIN).insert(db.DText(net, x, y))

missing = [net for net in PORTS if net not in spine_ends or not spine_ends[net]]
if missing:
    raise RuntimeError(f"ports with no spine: {missing}")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
