#!/usr/bin/env python3
"""Decision time of the latch bench: CLK's rising 50 % point to OUT's crossing of VDD/2, worst strobe."""

import math
import os
import sys

import numpy as np

import wrdata
from crossing import crossings

NEEDED = ("clk", "out", "step")
SETTLE_STROBES = 2
MIN_STROBES = 3
MIN_STEP = 0.05e-3


class BenchError(Exception):
    pass


def short_name(name):
    """v(clkl) is clk, v(decide) is out; other names are kept."""
    return {"v(clkl)": "clk", "v(decide)": "out"}.get(name.lower(), name.lower())


def read_table(path):
    try:
        return wrdata.named(path, NEEDED, short_name)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None


def decisions(table, vdd):
    """(time, sign, delay) of each strobe after the settle strobes; raises on a wrong or missing decision."""
    time, clk, out, step = table["time"], table["clk"], table["out"], table["step"]
    half = vdd / 2
    edges = crossings(time, clk, half, rising=True)
    if len(edges) < SETTLE_STROBES + 2 * MIN_STROBES:
        raise BenchError(f"{len(edges)} strobes, expected at least {SETTLE_STROBES + 2 * MIN_STROBES}")
    ends = np.append(edges[1:], time[-1])
    found = []
    for number, (edge, end) in enumerate(zip(edges, ends)):
        if number < SETTLE_STROBES:
            continue
        value = float(np.interp(edge, time, step))
        if abs(value) < MIN_STEP:
            raise BenchError(f"strobe at {edge * 1e9:.2f} ns: input step {value * 1e3:.3f} mV is no decision to make")
        high = value > 0
        window = (time >= edge) & (time <= end)
        right = crossings(time[window], out[window], half, rising=high)
        wrong = crossings(time[window], out[window], half, rising=not high)
        if len(wrong):
            raise BenchError(f"strobe at {edge * 1e9:.2f} ns: OUT went the wrong way for {value * 1e3:+.2f} mV")
        if not len(right):
            raise BenchError(f"strobe at {edge * 1e9:.2f} ns: no decision for {value * 1e3:+.2f} mV")
        found.append((float(edge), high, float(right[0] - edge)))
    for sign in (True, False):
        if sum(1 for _, high, _ in found if high == sign) < MIN_STROBES:
            raise BenchError(f"fewer than {MIN_STROBES} strobes with a {'positive' if sign else 'negative'} step")
    return found


def figures(found):
    rise = max(delay for _, high, delay in found if high)
    fall = max(delay for _, high, delay in found if not high)
    return {"decision_ns": max(rise, fall) * 1e9, "decision_rise_ns": rise * 1e9, "decision_fall_ns": fall * 1e9}


def main(argv):
    if len(argv) != 1:
        print("usage: decision.py (reads latch.dat in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd) or vdd <= 0:
            raise BenchError("SIGNOFF_VDD is not set to a supply voltage")
        results = figures(decisions(read_table(os.path.join(folder, "latch.dat")), vdd))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
