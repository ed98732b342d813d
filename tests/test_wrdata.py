"""Tests of the shared wrdata reader."""

from pathlib import Path

import pytest

import wrdata

CASES = Path(__file__).parent / "cases"


# good files

def test_paired_scale_columns():
    table = wrdata.read(CASES / "wrdata_paired.txt", 2)
    assert table.names == []
    assert table.columns == [[0.0, 1e-9, 2e-9], [0.11, 0.1108, 0.1116], [0.39, 0.39, 0.3899]]


def test_single_scale_with_names():
    names, columns = wrdata.read(CASES / "wrdata_named.dat", single_scale=True)
    assert names == ["time", "v(ramp)", "v(vin)", "i(vdd)"]
    assert columns[1] == pytest.approx([0.11, 0.1108, 0.1116])
    assert columns[3] == pytest.approx([-1.1e-4, -1.12e-4, -1.11e-4])


def test_paired_names_keep_one_scale():
    text = "time v(a) time v(b)\n0 1 0 2\n1 3 1 4\n"
    names, columns = wrdata.parse(text)
    assert names == ["time", "v(a)", "v(b)"]
    assert columns == [[0.0, 1.0], [1.0, 3.0], [2.0, 4.0]]


def test_vectors_in_either_order_stay_apart():
    forward = wrdata.parse(" 0 1 0 5\n 1 2 1 6\n", 2).columns
    backward = wrdata.parse(" 0 5 0 1\n 1 6 1 2\n", 2).columns
    assert forward[1] == backward[2] == [1.0, 2.0]
    assert forward[2] == backward[1] == [5.0, 6.0]


# cut, garbled or missing

@pytest.mark.parametrize("name", ["wrdata_cut.txt", "wrdata_garbled.txt", "wrdata_nan.txt", "wrdata_x_disagree.txt"])
def test_bad_paired_files_raise(name):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(CASES / name, 2)


def test_x_columns_that_disagree_are_named():
    with pytest.raises(wrdata.WrdataError, match="x columns disagree"):
        wrdata.read(CASES / "wrdata_x_disagree.txt", 2)


def test_cut_named_file_raises():
    with pytest.raises(wrdata.WrdataError, match="line 3"):
        wrdata.read(CASES / "wrdata_named_cut.dat", single_scale=True)


@pytest.mark.parametrize("vectors", [1, 3])
def test_wrong_vector_count_raises(vectors):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(CASES / "wrdata_paired.txt", vectors)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n", "time\n0\n1\n", "time v(a) v(b)\n0 1 2\n1 2 3\n"])
def test_short_or_unnamed_tables_raise(text):
    with pytest.raises(wrdata.WrdataError):
        wrdata.parse(text)


def test_missing_file_raises(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="missing"):
        wrdata.read(tmp_path / "absent.dat", 2)
