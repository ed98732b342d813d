#!/usr/bin/env python3
"""Output time constant of a differential stage after each step of its input, from a wrdata table."""

import math
import os
import re
import sys

import numpy as np

import wrdata

NEEDED = ("time", "inp", "outp", "outn")
FRACTION = 1 - math.exp(-1)
SETTLE_WINDOW = 0.1
EDGE_GUARD = 0.01
SETTLE_SPREAD = 0.01


class BenchError(Exception):
    pass


def short_name(name):
    """v(xcmp.outp) is outp."""
    match = re.fullmatch(r"v\((.+)\)", name.lower())
    return match[1].split(".")[-1] if match else name.lower()


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by short name."""
    try:
        return wrdata.named(path, NEEDED, short_name)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None


def input_edges(time, value):
    """(time, rising) of each pass of the input through the middle of its swing."""
    level = (value.min() + value.max()) / 2
    above = value >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - value[index]) / (value[index + 1] - value[index])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), bool(above[index + 1])))
    if not any(rising for _, rising in found) or all(rising for _, rising in found):
        raise BenchError("the input needs one rising and one falling step")
    return found


def plateau(time, value, start, end, what):
    """Mean and spread over the last tenth of [start, end], stopping short of the edge at its end."""
    span = end - start
    window = (time >= end - SETTLE_WINDOW * span) & (time <= end - EDGE_GUARD * span)
    if window.sum() < 3:
        raise BenchError(f"too few samples before {what}")
    return float(np.mean(value[window])), float(np.ptp(value[window]))


def step_tau(time, inp, out, edge, rising, start, end):
    """Time from the input edge until out has covered 63.2% of its settled change."""
    before, before_spread = plateau(time, out, start, edge, f"the edge at {edge:.4g} s")
    after, after_spread = plateau(time, out, edge, end, f"{end:.4g} s")
    change = after - before
    kind = "rising" if rising else "falling"
    if change == 0 or (change > 0) != rising:
        raise BenchError(f"the output moves against the {kind} input step at {edge:.4g} s")
    if max(before_spread, after_spread) > SETTLE_SPREAD * abs(change):
        raise BenchError(f"the output has not settled about the {kind} step at {edge:.4g} s")

    target = before + FRACTION * change
    window = (time >= edge) & (time <= end)
    t, v = time[window], (out[window] - target) * np.sign(change)
    crossed = np.nonzero(v >= 0)[0]
    if not len(crossed) or crossed[0] == 0:
        raise BenchError(f"the output never covers 63.2% of the {kind} step at {edge:.4g} s")
    k = crossed[0]
    when = t[k - 1] + (0 - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])

    swing = plateau(time, inp, edge, end, f"{end:.4g} s")[0] - plateau(time, inp, start, edge, f"{edge:.4g} s")[0]
    return when - edge, change / swing


def figures(table):
    time, inp = table["time"], table["inp"]
    out = table["outp"] - table["outn"]
    edges = input_edges(time, inp)
    bounds = [float(time[0])] + [edge for edge, _ in edges] + [float(time[-1])]
    taus, gains = {}, []
    for k, (edge, rising) in enumerate(edges):
        tau, gain = step_tau(time, inp, out, edge, rising, bounds[k], bounds[k + 2])
        kind = "rise" if rising else "fall"
        taus[kind] = max(taus.get(kind, 0.0), tau)
        gains.append(gain)
    return {
        "tau_ns": 1e9 * max(taus.values()),
        "tau_rise_ns": 1e9 * taus["rise"],
        "tau_fall_ns": 1e9 * taus["fall"],
        "gain": min(gains),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: step_tau.py BENCH (reads BENCH.dat in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{argv[1]}.dat")
    try:
        results = figures(read_table(path))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
