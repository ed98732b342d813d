"""Tests of the plot scripts' readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "plots"))

import replay
import trim_offsets


def test_read_sample_takes_the_three_offsets(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("offset_before_mv = -1.6781\noffset_after_mv = -0.2691\noffset_150mv_mv = -0.3031\n"
                   "offset_worst_mv = -0.3031\ntrim_code = 35\n")
    assert trim_offsets.read_sample(log) == {"offset_before_mv": -1.6781, "offset_after_mv": -0.2691,
                                             "offset_worst_mv": -0.3031}


@pytest.mark.parametrize("text", ["offset_before_mv = -1.6\noffset_after_mv = 0.2\n",
                                  "offset_before_mv = -1.6\noffset_after_mv = x\noffset_worst_mv = 0.3\n"])
def test_read_sample_refuses_a_missing_or_garbled_figure(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        trim_offsets.read_sample(log)


def test_offset_axis_holds_the_largest_sample_of_either_sign():
    low, high = trim_offsets.axis_limits([-1.2, 7.07, 0.3])
    assert low <= -7.07 and high >= 7.07 and low == -high
    low, high = trim_offsets.axis_limits([-7.07, 1.2])
    assert low <= -7.07 and high >= 7.07
    assert trim_offsets.axis_limits([0.2, -0.3]) == (-5.0, 5.0)


def test_insert_before_end_keeps_the_last_end():
    text = "title\n.subckt a\n.ends a\nR1 a 0 1k\n.end\n"
    assert replay.insert_before_end(text, [".control", "run", ".endc"]) == \
        "title\n.subckt a\n.ends a\nR1 a 0 1k\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(replay.ReplayError):
        replay.insert_before_end("title\nR1 a 0 1k\n", ["run"])


def test_replay_refuses_a_missing_run(tmp_path):
    with pytest.raises(replay.ReplayError):
        replay.replay(tmp_path / "spec" / "wakeup" / "typical", tmp_path / "out", lambda text: text, [])


def test_printed_takes_named_figures_and_refuses_a_missing_one(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("offset_mv = 0.03\ndelay_ns = 1.2098\nlag_counts = 0.078\n")
    assert replay.printed(log, ("offset_mv", "delay_ns")) == {"offset_mv": 0.03, "delay_ns": 1.2098}
    with pytest.raises(ValueError):
        replay.printed(log, ("offset_mv", "noise_mv_rms"))


def slope_run(tmp_path, corner, model_text, slope_text):
    for bench, text in (("model", model_text), ("slope", slope_text)):
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_slope_codes_reads_both_benches(tmp_path):
    import slope_codes
    run = slope_run(tmp_path, "fast", "codes_range_design = 111\nlag_counts = 0.17\n",
                    "code = 9\ncodes_cold = 196\ncodes_hot = 188\ncodes = 188\n")
    assert slope_codes.read_corner(run, "fast") == {"design": 111, "code": 9, "codes_cold": 196, "codes_hot": 188}


@pytest.mark.parametrize("slope_text", ["code = 9\ncodes_cold = 196\n", "code = 9\ncodes_cold = x\ncodes_hot = 188\n"])
def test_slope_codes_refuses_a_missing_or_garbled_figure(tmp_path, slope_text):
    import slope_codes
    run = slope_run(tmp_path, "slow", "codes_range_design = 183\n", slope_text)
    with pytest.raises(ValueError):
        slope_codes.read_corner(run, "slow")


def test_slope_codes_fails_without_a_run(tmp_path):
    import slope_codes
    assert slope_codes.main(tmp_path, tmp_path / "out.png") == 1
