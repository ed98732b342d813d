#!/usr/bin/env python3
"""Code error and ramp figures of the conversion and function benches."""

import math
import os
import re
import sys

import numpy as np

import wrdata

COUNTS = 256
FIT_COUNTS = (20, 250)
LOCAL_COUNTS = 3
NEEDED = ("time", "clk", "rst", "ramp", "vin", "vin_drive", "valid", *(f"code{bit}" for bit in range(8)), "i_vdd")
RESET_COUNTS = 10


class BenchError(Exception):
    pass


def short_name(name):
    """v(xcore.ramp) is ramp, i(vdd) is i_vdd."""
    match = re.fullmatch(r"([vi])\((.+)\)", name.lower())
    if not match:
        return name.lower()
    inner = match[2].split(".")[-1]
    return inner if match[1] == "v" else f"i_{inner}"


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by short name."""
    try:
        return wrdata.named(path, NEEDED, short_name)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None


def crossings(time, value, level, rising=True):
    """Times at which value passes level, rising or falling, interpolated between samples."""
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_period(time, clk, level):
    edges = crossings(time, clk, level)
    if len(edges) < 3:
        raise BenchError("fewer than three clock edges")
    return float(np.median(np.diff(edges))), edges


def release_edges(time, clk, rst, level):
    """Each ramp's release: the last rising CLK edge before RST falls, and the fall itself."""
    _, edges = clock_period(time, clk, level)
    found = []
    for fall in crossings(time, rst, level, rising=False):
        before = edges[edges < fall]
        if len(before):
            found.append((float(before[-1]), float(fall)))
    return found


def sample(time, value, when):
    if when < time[0] or when > time[-1]:
        raise BenchError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, value))


def line_fit(time, ramp, start, period, first, last):
    """Slope (V a count) and level at the release edge of the ramp between two counts."""
    counts = (time - start) / period
    window = (counts >= first) & (counts <= last)
    if window.sum() < 4:
        raise BenchError(f"too few samples between counts {first} and {last}")
    slope, level = np.polyfit(counts[window], ramp[window], 1)
    return float(slope), float(level)


def crossing_count(time, ramp, source, start, period):
    """Fractional count at which the ramp crosses the source level, and whether it came from the fitted line.

    The source level is the signal, ahead of the source resistance, so a current that the pin draws
    while the ramp runs shows as a code error. The raw crossing is refined with a line over a few
    counts around it, so that latch kickback does not move it. Without a crossing the line over
    counts 20 to 250 is extended.
    """
    counts = (time - start) / period
    window = (counts >= 0) & (counts <= COUNTS)
    if window.sum() < 4:
        raise BenchError("the run ends before the ramp")
    level = float(np.mean(source[window]))
    found = crossings(counts[window], ramp[window], level)
    if len(found):
        first = max(0.0, found[0] - LOCAL_COUNTS)
        slope, start_level = line_fit(time, ramp, start, period, first, first + 2 * LOCAL_COUNTS)
        if slope > 0:
            return (level - start_level) / slope, False
    slope, start_level = line_fit(time, ramp, start, period, *FIT_COUNTS)
    if slope <= 0:
        raise BenchError("the ramp does not rise")
    return (level - start_level) / slope, True


def pin_shift(time, pin, source, start, period, count):
    """Mean of the pin above the source over the counts just before the crossing, or the ramp's end."""
    last = min(count, COUNTS)
    first = max(0.0, last - LOCAL_COUNTS)
    counts = (time - start) / period
    window = (counts >= first) & (counts <= max(last, first + 1))
    if window.sum() < 2:
        raise BenchError(f"too few samples before the crossing at count {count:.2f}")
    return float(np.mean(pin[window] - source[window]))


def codes(time, table, level, period):
    """The code on the outputs a quarter period after each rising edge of VALID."""
    found = []
    for edge in crossings(time, table["valid"], level):
        when = edge + period / 4
        bits = [sample(time, table[f"code{bit}"], when) > level for bit in range(8)]
        found.append((float(edge), sum(bit << weight for weight, bit in enumerate(bits))))
    return found


def conversions(table, vdd):
    """One record for each conversion in the run."""
    time, level = table["time"], vdd / 2
    period, _ = clock_period(time, table["clk"], level)
    starts = release_edges(time, table["clk"], table["rst"], level)
    results = codes(time, table, level, period)
    if not starts:
        raise BenchError("RST was never released")
    if len(results) < len(starts):
        raise BenchError(f"{len(starts)} ramps but {len(results)} codes")
    records = []
    for (start, fall), (done, code) in zip(starts, results):
        if done < start:
            raise BenchError(f"VALID rose at {done:.4g} s, before the ramp released at {start:.4g} s")
        count, extended = crossing_count(time, table["ramp"], table["vin_drive"], start, period)
        slope, _ = line_fit(time, table["ramp"], start, period, *FIT_COUNTS)
        records.append({
            "start": start, "done": done, "period": period, "code": code, "count": count, "extended": extended,
            "error": code - count, "slope_mv": 1e3 * slope,
            "ramp_start_mv": 1e3 * sample(time, table["ramp"], fall + period / 10),
            "ramp_250_mv": 1e3 * sample(time, table["ramp"], start + 250 * period),
            "pin_shift_mv": 1e3 * pin_shift(time, table["vin"], table["vin_drive"], start, period, count),
        })
    return records


def mean_power(table, vdd, start, end):
    """Mean supply power in watts between two times, from the current into the supply source."""
    time = table["time"]
    window = (time >= start) & (time <= end)
    if window.sum() < 2:
        raise BenchError("no samples in the power window")
    current = -table["i_vdd"][window]
    return vdd * float(np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0]))


def figures(records, power=None):
    worst = max(records, key=lambda record: abs(record["error"]))
    first = records[0]
    found = {
        "code_err_lsb": abs(worst["error"]),
        "code_err_signed_lsb": worst["error"],
        "ramp_start_mv": max(record["ramp_start_mv"] for record in records),
        "ramp_250_mv": min(record["ramp_250_mv"] for record in records),
        "slope_mv": first["slope_mv"],
        "gain_err_pct": 100 * (first["slope_mv"] - 1.0),
        "extrapolated": float(any(record["extended"] for record in records)),
        "pin_shift_mv": max((record["pin_shift_mv"] for record in records), key=abs),
    }
    if power is not None:
        found["power_uw"] = 1e6 * power
    for number, record in enumerate(records, 1):
        found[f"code_{number}"] = record["code"]
        found[f"crossing_{number}"] = record["count"]
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: crossing.py BENCH (reads BENCH.dat in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd) or vdd <= 0:
            raise BenchError("SIGNOFF_VDD is not set to a supply voltage")
        table = read_table(os.path.join(folder, f"{argv[1]}.dat"))
        records = conversions(table, vdd)
        start = records[0]["start"] - (RESET_COUNTS + 1) * records[0]["period"]
        results = figures(records, mean_power(table, vdd, start, records[-1]["done"]))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
