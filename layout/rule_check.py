"""Own measurement of LU.b and the wide-metal spacing rules on an SG13G2 GDS."""

import math
import os
import sys

import klayout.db as db

# SG13G2 layer/datatype pairs
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0

# branch name, layers, width above, run above, minimum space (um)
WIDE_BRANCHES = [
    ("metal1", [METAL1], 0.3, 1.0, 0.22),
    ("metal2_5", METAL2_5, 0.39, 1.0, 0.24),
    ("wide10", [METAL1] + METAL2_5, 10.0, 10.0, 0.6),
    ("topmetal2", [TOPMETAL2], 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} holds no shapes")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b_violations(layout, top):
    dbu = layout.dbu
    get = lambda layer: shapes(layout, top, layer)

    # kit derivations of p-well, N+ active and substrate tie
    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - get(PWELL_BLOCK) - get(NWELL) - digisub_gap
    activ = get(ACTIV)
    psd = get(PSD)
    nactiv = activ - (psd + get(NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nplus = (nactiv & pwell).merged()

    # The ties are grown by a full disc, not tested by nearest gap, so an N+
    # area that starts close and runs past the limit is still caught. The
    # disc is inscribed (256 sides, 1.5 nm short at worst) to err strict.
    radius = TIE_REACH / dbu
    sides = 256
    disc = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                 round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])
    reach = ptap.minkowski_sum(disc).merged()

    beyond = nplus - reach
    return nplus.interacting(beyond).count()


def wide_spacing_violations(layout, top, layers, width, run, space):
    dbu = layout.dbu
    markers = db.Region()
    for layer in layers:
        metal = shapes(layout, top, layer)

        # wide part: what survives shrinking by half the width limit
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Shielding is off: with it, a wide line beside another wide line
        # hides itself (the kit deck misses that pair the same way). A line
        # seen through a third one only adds to a layout already in error.
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Euclidian, None,
            round(run / dbu) + 1, None, False)
        markers += pairs.polygons(0)
    return markers.merged().count()


def check(path, top_name=None):
    layout, top = load(path, top_name)
    counts = {"lu_b": lu_b_violations(layout, top)}
    for name, layers, width, run, space in WIDE_BRANCHES:
        counts[name] = wide_spacing_violations(layout, top, layers, width, run, space)
    counts["wide_metal"] = sum(counts[name] for name, *_ in WIDE_BRANCHES)
    return counts


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rule_check.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        counts = check(argv[1], argv[2] if len(argv) == 3 else None)
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash must not read as exit 1 (violations found)
        print(f"rule_check: failed: {error!r}", file=sys.stderr)
        return 2

    for name, value in counts.items():
        print(f"{name}_violations = {value}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
