"""Tests of the LU.b and wide-metal spacing measurement on small drawn layouts."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"

spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

BRANCHES = ["metal1", "metal2_5", "wide10", "topmetal2"]


def draw(tmp_path, boxes, top="ramp_ota", turn=0, mirror=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    placement = db.DCplxTrans(1.0, 90.0 * turn, mirror, 0.0, 0.0)
    for layer, (x1, y1, x2, y2) in boxes:
        box = db.DBox(x1, y1, x2, y2).transformed(placement)
        cell.shapes(layout.layer(*layer)).insert(box)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def counts(path, top="ramp_ota"):
    return rule_check.check(str(path), top)


def wide_only(result, **expected):
    """Expected branch counts, every other branch zero."""
    want = {name: expected.get(name, 0) for name in BRANCHES}
    got = {name: result[name] for name in BRANCHES}
    assert got == want
    assert result["wide_metal"] == sum(want.values())


# LU.b layouts: a tie at x -1..0, y 0..1

TIE = [(ACTIV, (-1, 0, 0, 1)), (PSD, (-1.2, -0.2, 0.2, 1.2))]


def lu_b(tmp_path, boxes, tie=TIE, **place):
    return counts(draw(tmp_path, tie + boxes, **place))["lu_b"]


def test_lu_b_strip_crossing_limit_flagged(tmp_path):
    # near end at 14 um, far end at 24 um
    assert lu_b(tmp_path, [(ACTIV, (14, 0, 24, 1))]) == 1


def test_lu_b_strip_ending_inside_limit_clean(tmp_path):
    assert lu_b(tmp_path, [(ACTIV, (14, 0, 19.5, 1))]) == 0


def test_lu_b_strip_ending_at_limit_clean(tmp_path):
    assert lu_b(tmp_path, [(ACTIV, (14, 0, 20, 1))]) == 0


@pytest.mark.parametrize("turn", [0, 1, 2, 3])
@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("end, expected", [(19.5, 0), (20.5, 1)])
def test_lu_b_any_orientation(tmp_path, turn, mirror, end, expected):
    assert lu_b(tmp_path, [(ACTIV, (14, 0, end, 1))], turn=turn, mirror=mirror) == expected


@pytest.mark.parametrize("corner, expected", [
    (14, 0),   # far corner 14 um by 14 um off the tie corner, 19.8 um
    (15, 1),   # 15 um by 15 um, 21.2 um, though each axis is under 20
])
def test_lu_b_euclidean_at_tie_corner(tmp_path, corner, expected):
    square = (corner - 1, corner, corner, corner + 1)
    assert lu_b(tmp_path, [(ACTIV, square)]) == expected


def test_lu_b_counts_each_far_area(tmp_path):
    boxes = [
        (ACTIV, (14, 0, 24, 1)),
        (ACTIV, (-1, 15, 0, 25)),
        (ACTIV, (-1, -18, 0, -5)),
    ]
    assert lu_b(tmp_path, boxes) == 2


def test_lu_b_nplus_in_nwell_not_counted(tmp_path):
    boxes = [(NWELL, (10, -5, 40, 6)), (ACTIV, (14, 0, 35, 1))]
    assert lu_b(tmp_path, boxes) == 0


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path):
    tie_in_well = TIE + [(NWELL, (-3, -2, 2, 3))]
    assert lu_b(tmp_path, [(ACTIV, (4, 0, 6, 1))], tie=tie_in_well) == 1


def test_lu_b_no_tie_at_all(tmp_path):
    assert lu_b(tmp_path, [(ACTIV, (0, 0, 2, 1))], tie=[]) == 1


# wide-metal layouts: the wide line at x 0..width, the other line at its right

def wide_case(tmp_path, layer, width, space, run, other=0.2, length=None, **place):
    length = length or 3 * run
    boxes = [
        (layer, (0, -length / 2, width, length / 2)),
        (layer, (width + space, 0, width + space + other, run)),
    ]
    return counts(draw(tmp_path, boxes, **place))


@pytest.mark.parametrize("width, space, run, expected", [
    (0.31, 0.21, 1.1, 1),
    (0.31, 0.23, 1.1, 0),
    (0.31, 0.21, 0.9, 0),
    (0.29, 0.21, 5.0, 0),
])
def test_metal1(tmp_path, width, space, run, expected):
    wide_only(wide_case(tmp_path, METAL1, width, space, run), metal1=expected)


@pytest.mark.parametrize("layer, width, space, run, other", [
    (METAL1, 0.30, 0.21, 5.0, 0.2),
    (METAL1, 0.31, 0.22, 5.0, 0.2),
    (METAL1, 0.31, 0.21, 1.0, 0.2),
    (METAL3, 0.39, 0.23, 5.0, 0.2),
    (METAL3, 0.40, 0.24, 5.0, 0.2),
    (METAL3, 0.40, 0.23, 1.0, 0.2),
    (METAL1, 10.0, 0.59, 20.0, 0.2),
    (METAL1, 10.1, 0.60, 20.0, 0.2),
    (METAL1, 10.1, 0.59, 10.0, 0.2),
    (TOPMETAL2, 5.0, 4.9, 60, 3.0),
    (TOPMETAL2, 5.1, 5.0, 60, 3.0),
    (TOPMETAL2, 5.1, 4.9, 50, 3.0),
])
def test_exactly_at_limit_clean(tmp_path, layer, width, space, run, other):
    # every limit is "wider than", "run above" and "space below"
    wide_only(wide_case(tmp_path, layer, width, space, run, other=other))


@pytest.mark.parametrize("turn", [0, 1, 2, 3])
@pytest.mark.parametrize("mirror", [False, True])
def test_metal1_any_orientation(tmp_path, turn, mirror):
    result = wide_case(tmp_path, METAL1, 0.31, 0.21, 1.1, turn=turn, mirror=mirror)
    wide_only(result, metal1=1)


def test_metal1_one_per_side(tmp_path):
    boxes = [
        (METAL1, (0, -2, 0.31, 4)),
        (METAL1, (0.52, 0, 0.72, 1.1)),
        (METAL1, (-0.41, 0, -0.21, 1.1)),
        (METAL1, (-0.43, 2, -0.23, 3.1)),
    ]
    wide_only(counts(draw(tmp_path, boxes)), metal1=2)


@pytest.mark.parametrize("layer, width, space, run, branch", [
    (METAL1, 0.31, 0.21, 1.1, "metal1"),
    (METAL3, 0.40, 0.23, 1.5, "metal2_5"),
    (METAL4, 10.1, 0.59, 10.1, "wide10"),
    (TOPMETAL2, 5.1, 4.9, 51, "topmetal2"),
])
def test_two_wide_lines_give_one(tmp_path, layer, width, space, run, branch):
    # both lines wide: found from either side, merged to one
    result = wide_case(tmp_path, layer, width, space, run, other=width)
    wide_only(result, **{branch: 1})


@pytest.mark.parametrize("width, space, run, expected", [
    (0.40, 0.23, 1.5, 1),
    (0.40, 0.25, 1.5, 0),
    (0.40, 0.23, 0.9, 0),
    (0.38, 0.23, 5.0, 0),
])
def test_metal3(tmp_path, width, space, run, expected):
    wide_only(wide_case(tmp_path, METAL3, width, space, run), metal2_5=expected)


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
def test_metal2_to_5_each_layer(tmp_path, layer):
    wide_only(wide_case(tmp_path, layer, 0.40, 0.23, 1.5), metal2_5=1)


def test_metal1_rule_not_applied_to_metal3(tmp_path):
    # 0.23 um beside a 0.35 um line: wide on Metal1, not on Metal3
    wide_only(wide_case(tmp_path, METAL1, 0.35, 0.21, 1.5), metal1=1)
    wide_only(wide_case(tmp_path, METAL3, 0.35, 0.23, 1.5), metal2_5=0)


@pytest.mark.parametrize("layer", [METAL1, METAL3])
@pytest.mark.parametrize("width, space, run, expected", [
    (10.1, 0.59, 10.1, 1),
    (10.1, 0.61, 10.1, 0),
    (10.1, 0.59, 9.9, 0),
    (9.9, 0.59, 10.1, 0),
])
def test_wide10(tmp_path, layer, width, space, run, expected):
    wide_only(wide_case(tmp_path, layer, width, space, run), wide10=expected)


def test_wide10_and_metal1_both_count(tmp_path):
    wide_only(wide_case(tmp_path, METAL1, 10.1, 0.21, 10.1), metal1=1, wide10=1)


@pytest.mark.parametrize("width, space, run, expected", [
    (5.1, 4.9, 51, 1),
    (5.1, 5.1, 51, 0),
    (5.1, 4.9, 49, 0),
    (4.9, 4.9, 51, 0),
])
def test_topmetal2(tmp_path, width, space, run, expected):
    result = wide_case(tmp_path, TOPMETAL2, width, space, run, other=3.0)
    wide_only(result, topmetal2=expected)


def test_topmetal2_line_not_wide_on_metal5(tmp_path):
    # the same shapes on Metal5 meet every Metal5 rule
    wide_only(wide_case(tmp_path, METAL5, 5.1, 4.9, 51, other=3.0))


# inputs that must fail

def good_gds(tmp_path, top="ramp_ota"):
    return draw(tmp_path, [(METAL1, (0, 0, 1, 1))], top=top)


def garbled_random(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(bytes(range(256)) * 4)
    return path


def garbled_cut(tmp_path):
    whole = good_gds(tmp_path).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path


def garbled_empty(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("make", [garbled_random, garbled_cut, garbled_empty])
def test_garbled_gds_raises(tmp_path, make):
    with pytest.raises(rule_check.CheckError):
        counts(make(tmp_path))


def test_missing_gds_raises(tmp_path):
    with pytest.raises(rule_check.CheckError):
        counts(tmp_path / "none.gds")


def test_missing_top_cell_raises(tmp_path):
    with pytest.raises(rule_check.CheckError):
        counts(good_gds(tmp_path, top="other"))


def test_empty_top_cell_raises(tmp_path):
    layout = db.Layout()
    layout.create_cell("ramp_ota")
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(rule_check.CheckError):
        counts(path)


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("ramp_ota", "other"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(rule_check.CheckError):
        counts(path, None)
    assert counts(path, "ramp_ota")["wide_metal"] == 0


# command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines()]
    return {name: int(value) for name, value in lines}


def test_cli_clean_exits_0(tmp_path):
    done = run(good_gds(tmp_path), "ramp_ota")
    assert done.returncode == 0
    figures = printed(done.stdout)
    assert figures["lu_b_violations"] == 0
    assert figures["wide_metal_violations"] == 0
    assert set(figures) == {f"{name}_violations" for name in ["lu_b", "wide_metal"] + BRANCHES}


def test_cli_violation_exits_1(tmp_path):
    boxes = TIE + [(ACTIV, (14, 0, 24, 1)), (METAL3, (0, 0, 0.4, 3)), (METAL3, (0.63, 0, 0.83, 1.5))]
    done = run(draw(tmp_path, boxes), "ramp_ota")
    assert done.returncode == 1
    figures = printed(done.stdout)
    assert figures["lu_b_violations"] == 1
    assert figures["metal2_5_violations"] == 1
    assert figures["wide_metal_violations"] == 1


@pytest.mark.parametrize("case", ["missing", "garbled", "no_top", "no_args"])
def test_cli_cannot_run_exits_2(tmp_path, case):
    args = {
        "missing": [tmp_path / "none.gds", "ramp_ota"],
        "garbled": [garbled_random(tmp_path), "ramp_ota"],
        "no_top": [good_gds(tmp_path, top="other"), "ramp_ota"],
        "no_args": [],
    }[case]
    done = run(*args)
    assert done.returncode == 2
    assert "violations" not in done.stdout
    assert done.stdout == ""
