#!/usr/bin/env python3
"""Writes the test_mode_*.dat cases: wrdata tables of a search on a part modelled by its threshold."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "benches"))

import pin_search  # noqa: E402
import test_mode  # noqa: E402

VDD = 1.2
VSTART = 0.11
NAMES = ["time", "v(clk)", "v(valid)", *[f"v(t{bit})" for bit in range(6)], "v(done)", "v(xcore.vstart)"]


def search_rows(threshold, valid_level=None):
    """Rows 0.5 ns either side of every rising edge from the run's rise to the end of the run.

    The part reads early once the setting reaches threshold. The pins change on each read edge and
    VALID on every edge; valid_level, as (read number, volts), puts VALID at that level instead.
    """
    low, high = pin_search.TRIM_LOW, pin_search.TRIM_HIGH
    setting, done = 0, 0
    reads = test_mode.read_edges()
    edges = [test_mode.edge_time(test_mode.FIRST_EDGE + k) for k in range(1, test_mode.WAIT * test_mode.DECISIONS + 4)]
    rows = []

    def row(time, clock, valid):
        pins = [VDD * bit for bit in map(int, reversed(f"{pin_search.trim_pins(min(setting, 31)):06b}"))]
        rows.append([time, clock, valid, *pins, VDD * done, VSTART])

    valid = 0.0
    for edge in edges:
        row(edge - 0.5e-9, 0.0, valid)
        if edge in reads and not done:
            read = reads.index(edge) + 1
            decision = setting >= threshold
            if decision:
                high = (low + high) >> 1
            else:
                low = ((low + high) >> 1) + 1
            if low >= high:
                setting, done = low, 1
            else:
                setting = (low + high) >> 1
        valid = VDD * (setting >= threshold)
        if valid_level and edge == test_mode.edge_time(test_mode.FIRST_EDGE + test_mode.WAIT * valid_level[0] - 1):
            valid = valid_level[1]
        row(edge + 0.5e-9, VDD, valid)
    return rows


def text(rows, names=NAMES):
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value:16.9e}" for value in values) for values in rows]
    return "\n".join(lines) + "\n"


def main():
    (HERE / "test_mode_early.dat").write_text(text(search_rows(5.3)))
    (HERE / "test_mode_late.dat").write_text(text(search_rows(-12.6)))
    (HERE / "test_mode_valid_mid.dat").write_text(text(search_rows(5.3, valid_level=(3, 0.6))))

    rows = search_rows(5.3)
    (HERE / "test_mode_cut.dat").write_text(text(rows[:-12]))
    (HERE / "test_mode_no_valid.dat").write_text(text([row[:2] + row[3:] for row in rows], NAMES[:2] + NAMES[3:]))
    garbled = text(rows).splitlines()
    garbled[20] = garbled[20].replace("e-", "x-", 1)
    (HERE / "test_mode_garbled.dat").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
