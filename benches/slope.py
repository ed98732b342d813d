#!/usr/bin/env python3
"""SLOPE code that a test floor sets at 27 C and 1.08 V from the codes it reads, and the ramp it
gives cold and hot."""

import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import crossing
import harness
import lag
import macro_run
import pin_search
import wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))
import slope_idac  # noqa: E402

BIAS_LOADS = ROOT / "benches" / "bias_loads.inc"
CONVERSION_DECK = ROOT / "benches" / "conversion.sp"
MARKER = "slope run done"
READ_MARKER = "slope read done"
OUTPUT = "ramp.dat"
VECTORS = "v(ramp) v(vdd) v(vstart) i(vi_ramp)"

PERIOD = 20e-9
COUNTS = 256
RELEASE = 100e-9
START_DELAY = 5e-9
# In the macro the logic's bridges drop RST 1.3 ns after the CLK edge from which the strobes count
# (model bench, typical), so a ramp run's crossing is that much later counted from the edge.
RST_DELAY = 1.3e-9
REACH_COUNT = 250
FIT_COUNTS = (20, 250)
INPUT_RANGE = (0.15, 0.40)

# the tester's two inputs, the ends of the input range
LEVELS = INPUT_RANGE
TARGET = 0.405
# Reach lost from 27 to 0 C at 1.08 V on the set code: 8.9 to 9.1 mV on nominal parts at the three
# corners, and up to 10.1 mV on a fast sample, whose slope can fall 0.3 % when cold.
COLD_LOSS = 10.5e-3
# conversion noise at the input (model bench, fast), one conversion a level, covered to 3 sigma
NOISE = 0.41e-3
NOISE_SIGMAS = 3
# The comparator_lag rows hold the lag within 0.3 count. A comparator that decides early reads a
# code below the crossing, so the reach bound takes the lag at -0.3.
LAG_LIMIT = 0.3
SLOPE_CODES = 2 ** slope_idac.BITS
# a lower-bound search over 64 codes tests six of them
MAX_TRIM_RUNS = 6

# Lag runs: the comparator alone on an ideal ramp at 27 C and 1.08 V, at the slope near which every
# searched code lands (1.24 to 1.30 mV a count at the three corners).
TEST_SLOPE = 1.25e-3
LAG_RUNS = 6
# 8 strobes (160 ns) lead the crossing, against the design slope's 12 and the lag routine's 16 at
# this slope; the preamp settles in a few of its 2 ns time constants.
LAG_LEAD = 8
# Lag at test of the nominal comparator (trim code 0), which a mismatch sample takes in place of a
# routine of its own: the part is trimmed before its slope is set, and a sample's untrimmed offset
# would put counts of lag on it. Each is the middle of [0.164, 0.180) from the nominal run of this
# bench at its corner, which measures it again for the row slope_lag_held.
HELD_LAG = {"typical": 0.171875, "slow": 0.171875, "fast": 0.171875}

# bias running: VSTART is about 0.1 V, and the array gives 0.5 uA or more at code 0
VSTART_MIN = 50e-3
IB_RAMP_MIN = 0.2e-6
# VSTART does not follow the code, and its mismatch spread is about 2 mV, so every 27 C run of a
# sample must repeat it to show the same mismatch draw
VSTART_AGREEMENT = 0.05e-3


class Condition(NamedTuple):
    name: str
    temp: float
    vdd: float


TRIM = Condition("trim", 27, 1.08)
COLD = Condition("cold", 0, 1.08)
HOT = Condition("hot", 85, 1.32)


class SlopeError(Exception):
    """A ramp run that failed, or a waveform that can't give a figure."""


class Ramp(NamedTuple):
    code: int
    condition: Condition
    start: float
    slope: float
    intercept: float
    reach: float
    levels: list
    vstart: float = math.nan
    crossings: tuple = ()


# codes

def check_code(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < SLOPE_CODES:
        raise SlopeError(f"slope code {code!r} outside 0 to 63")
    return int(code)


def code_read(count, lag_counts):
    """The code that a conversion returns for an input that the ramp crosses at `count`.

    The comparator quantises as ceil(c + l - 0.5) for a lag of l counts, from 0 to 255. A ramp that
    never reaches the input in the run (count inf) reads 255.
    """
    if math.isnan(count) or not math.isfinite(lag_counts):
        raise SlopeError(f"crossing {count!r} or lag {lag_counts!r} is not a number")
    if count == math.inf:
        return COUNTS - 1
    if count == -math.inf:
        return 0
    return min(COUNTS - 1, max(0, math.ceil(count + lag_counts - 0.5)))


def check_codes(codes):
    """Codes of the two levels as read, refused when they can't give a slope."""
    if len(codes) != 2 or not all(isinstance(code, (int, np.integer)) and 0 <= code < COUNTS for code in codes):
        raise SlopeError(f"codes {codes!r} are not two codes from 0 to 255")
    low, high = codes
    if low == 0:
        raise SlopeError(f"code 0 at {LEVELS[0]:g} V, so the ramp starts above the input range")
    if high <= low:
        raise SlopeError(f"code {high} at {LEVELS[1]:g} V is not above code {low} at {LEVELS[0]:g} V")
    return int(low), int(high)


def reach_read(codes, levels=LEVELS):
    """RAMP at count 250 on the line through the two codes, as a tester reads it."""
    low, high = check_codes(codes)
    return levels[1] + (levels[1] - levels[0]) / (high - low) * (REACH_COUNT - high)


def reach_bound(codes, levels=LEVELS):
    """The lowest RAMP at count 250 that the two codes allow.

    A code n says that the crossing plus the lag lies in (n - 0.5, n + 0.5]. The ramp reaches least
    when it crosses the top level as late as that allows, with the lag at -LAG_LIMIT, on the
    flattest slope, a code wider than read. Past count 250 the steepest slope is the worst.
    """
    low, high = check_codes(codes)
    later = REACH_COUNT - (high + 0.5 + LAG_LIMIT)
    span = high - low + (1 if later >= 0 else -1)
    if span <= 0:
        raise SlopeError(f"codes {low} and {high} are too close to give a slope")
    return levels[1] + (levels[1] - levels[0]) / span * later


def noise_allowance(codes):
    """NOISE_SIGMAS times the spread that one conversion's noise at each level puts on reach_read()."""
    low, high = check_codes(codes)
    beyond = (REACH_COUNT - high) / (high - low)
    return NOISE_SIGMAS * NOISE * math.hypot(1 + beyond, beyond)


def clears(codes, needed=TARGET + COLD_LOSS):
    """The tester's test of a SLOPE code: the reach that its two codes allow, less the noise, clears needed.

    A ramp that does not reach the top level by count 255 fails, since it reaches less at count 250.
    """
    if len(codes) == 2 and codes[1] == COUNTS - 1:
        return False
    return reach_bound(codes) - noise_allowance(codes) >= needed


# waveforms

def level(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise SlopeError(f"{when * 1e9:.1f} ns lies outside the run, which ends at {times[-1] * 1e9:.1f} ns")
    return float(np.interp(when, times, values))


def line_fit(times, ramp, first, last, release=RELEASE, period=PERIOD):
    """Slope (V a count) and intercept (V at count 0) of a line through RAMP at every count from first to last."""
    counts = np.arange(first, last + 1)
    levels = [level(times, ramp, release + count * period) for count in counts]
    slope, intercept = np.polyfit(counts, levels, 1)
    if not slope > 0:
        raise SlopeError("the ramp does not rise")
    return float(slope), float(intercept)


def strobe_times(release=RELEASE, period=PERIOD, codes=COUNTS):
    """The latch strobes on the falling CLK edge, half a count after each count edge, so code k's
    strobe comes k + 0.5 counts after the release.

    Counts run from RST's fall here, as in restart.sp. In the macro RST falls RST_DELAY after the
    CLK edge that the strobes and crossing.py count from, so these strobes sit 0.065 count late,
    which moves a code count by one at most.
    """
    return [release + (code + 0.5) * period for code in range(codes)]


def strobe_levels(times, ramp, release=RELEASE, period=PERIOD):
    return [level(times, ramp, when) for when in strobe_times(release, period)]


def codes_in_range(levels, low=INPUT_RANGE[0], high=INPUT_RANGE[1]):
    """Number of codes whose strobe level lies from low to high."""
    if len(levels) != COUNTS:
        raise SlopeError(f"{len(levels)} strobe levels, expected {COUNTS}")
    if not all(math.isfinite(value) for value in levels):
        raise SlopeError("a strobe level is not a number")
    return sum(1 for value in levels if low <= value <= high)


def worst_codes(cold, hot):
    """The smaller code count of the cold and hot runs."""
    return min(cold, hot)


# run checks

def check_temperature(log, temp):
    """ngspice must report every analysis at the temperature asked for."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", log)]
    if not found:
        raise SlopeError("the log names no analysis temperature")
    for value in found:
        if abs(value - temp) > 1e-6:
            raise SlopeError(f"ngspice ran at {value:g} C, not {temp:g} C")


def check_supply(vdd, asked):
    if not len(vdd) or any(abs(value - asked) > 1e-6 for value in vdd):
        raise SlopeError(f"VDD is not held at {asked:g} V throughout the run")


def check_bias(times, vstart, ib_ramp, release=RELEASE):
    """VSTART and the ramp current must be up from the release on, or the bias sits in its off state."""
    for time, voltage, current in zip(times, vstart, ib_ramp):
        if time < release:
            continue
        if not voltage >= VSTART_MIN:
            raise SlopeError(f"VSTART at {voltage * 1e3:.4g} mV, so the bias did not come up")
        if not current >= IB_RAMP_MIN:
            raise SlopeError(f"ramp current at {current * 1e6:.4g} uA, so the bias did not come up")


def same_part(first, other):
    """Refuse a 27 C run whose VSTART differs from the first run's, as a new mismatch draw would."""
    if not abs(other.vstart - first.vstart) <= VSTART_AGREEMENT:
        raise SlopeError(f"VSTART at {other.vstart * 1e3:.4f} mV at code {other.code}, "
                         f"{first.vstart * 1e3:.4f} mV at code {first.code}, so the mismatch draws differ")


def crossing_count(times, ramp, value, release=RELEASE, period=PERIOD):
    """Count from the release at which RAMP first reaches value, interpolated between samples.

    A ramp already at value when released gives 0, and one that never reaches it in the run inf.
    """
    times, ramp = np.asarray(times, float), np.asarray(ramp, float)
    after = times >= release
    if after.sum() < 2:
        raise SlopeError("the run ends at the release")
    times, ramp = times[after], ramp[after]
    if ramp[0] >= value:
        return 0.0
    above = np.nonzero(ramp >= value)[0]
    if not len(above):
        return math.inf
    k = above[0]
    when = times[k - 1] + (value - ramp[k - 1]) / (ramp[k] - ramp[k - 1]) * (times[k] - times[k - 1])
    return float((when - release) / period)


def ramp_figures(times, ramp, code, condition, vstart=None):
    """Start level, line, reach, strobe levels and the crossings of LEVELS of one run."""
    held = level(times, vstart, RELEASE) if vstart is not None else math.nan
    start = level(times, ramp, RELEASE + START_DELAY)
    slope, intercept = line_fit(times, ramp, *FIT_COUNTS)
    reach = level(times, ramp, RELEASE + REACH_COUNT * PERIOD)
    levels = strobe_levels(times, ramp)
    crossings = tuple(crossing_count(times, ramp, value) for value in LEVELS)
    return Ramp(code, condition, start, slope, intercept, reach, levels, held, crossings)


# decks

def bias_loads(netlist):
    """bias_loads.inc without its includes of the cells that the netlist already holds."""
    given = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    lines = []
    for line in BIAS_LOADS.read_text().replace("$ROOT", str(ROOT)).splitlines():
        included = re.match(r"(?i)\.include\s+\S*/(\w+)\.spice\s*$", line)
        if included and included[1].lower() in given:
            continue
        lines.append(line)
    return "\n".join(lines)


def deck(header, netlist, cells, condition, code, counts):
    """One ramp run; the runs of a sample differ only in temperature, supply, code and length.

    The bias starts from its operating point with EN high and RST is released once after 100 ns,
    in place of restart.sp's 2 us wake from power-down: the start level and slope agree to the
    microvolt, and every run is a fifth shorter.
    """
    check_code(code)
    return f"""slope search ramp run
.include {header}
.temp {condition.temp:g}
.param vdd={condition.vdd:g}
.include {netlist}
.include {cells}
{bias_loads(netlist)}
.param slope_code={code}
.param counts={counts}

VDD vdd 0 {{vdd}}
VEN en_drive 0 {{vdd}}
REN en_drive en 1k
.nodeset v(xbias.gp)={{vdd-0.58}} v(xbias.gn)=0.2 v(xbias.sense)={{vdd}} v(xbias.kick)=0

* RST released once, then the ramp runs for the counts asked
VRST rst_drive 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 100e-12:.4e} 0)
RRST rst_drive rst 1k

* The ramp is smooth and unclocked, so it takes restart.sp's 10 ns step limit.
.tran 1n {{{RELEASE:.4e}+(counts+0.6)*{PERIOD:.4e}}} 0 10n
.save {VECTORS}

.control
run
wrdata {OUTPUT} {VECTORS}
echo {MARKER}
.endc
.end
"""


# runs

def test_header(folder, header, condition=TRIM):
    """signoff's header with the test floor's temperature and supply after it, for the decks that
    take no condition of their own."""
    path = folder / f"header_{condition.name}.spice"
    path.write_text(f".include {header}\n.temp {condition.temp:g}\n.param vdd={condition.vdd:g}\n")
    return path


class Search:
    def __init__(self, folder, header, netlist, cells):
        self.folder, self.header, self.netlist, self.cells = folder, header, netlist, cells
        self.runs = 0
        self.trim_runs = 0

    def ramp(self, condition, code):
        if condition == TRIM:
            if self.trim_runs >= MAX_TRIM_RUNS:
                raise SlopeError(f"more than {MAX_TRIM_RUNS} runs at 27 C")
            self.trim_runs += 1
        self.runs += 1
        name = f"{self.runs}_{condition.name}_{code}"
        text = deck(self.header, self.netlist, self.cells, condition, code, COUNTS)
        try:
            harness.run_ngspice(self.folder, name, text, [OUTPUT], MARKER)
        except harness.BenchError as error:
            raise SlopeError(f"{name}: {error}") from None
        check_temperature((self.folder / f"{name}.log").read_text(), condition.temp)
        path = self.folder / f"{name}.dat"
        path.unlink(missing_ok=True)
        if (self.folder / OUTPUT).exists():
            (self.folder / OUTPUT).rename(path)
        try:
            times, ramp, vdd, vstart, ib_ramp = wrdata.read(path, 4).columns
        except wrdata.WrdataError as error:
            raise SlopeError(f"{name}: {error}") from None
        end = RELEASE + (COUNTS + 0.5) * PERIOD
        if times[-1] < end:
            raise SlopeError(f"{name}.dat ends at {times[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
        check_supply(vdd, condition.vdd)
        check_bias(times, vstart, ib_ramp)
        return ramp_figures(times, ramp, code, condition, vstart)

    def lag(self):
        """The lag routine's lag (counts) and resolution for the nominal comparator at 27 C and 1.08 V."""
        bench = lag.Bench(self.folder, test_header(self.folder, self.header), self.netlist, self.cells, TRIM.vdd)
        try:
            low, high = lag.bisect_lag(lambda target: bench.lag_run(target, TEST_SLOPE, LAG_LEAD), PERIOD, LAG_RUNS)
        except (lag.LagError, harness.BenchError) as error:
            raise SlopeError(f"lag at test: {error}") from None
        for run in range(1, bench.runs + 1):
            check_temperature((self.folder / f"lag_{run}.log").read_text(), TRIM.temp)
        return 0.5 * (low + high), 0.5 * (high - low)


def edge_counts(ramp):
    """The run's crossings of LEVELS counted from the release edge, as the macro counts them."""
    if len(ramp.crossings) != len(LEVELS):
        raise SlopeError(f"the run at code {ramp.code} has {len(ramp.crossings)} crossings, expected {len(LEVELS)}")
    return tuple(count + RST_DELAY / PERIOD for count in ramp.crossings)


def tester_codes(ramp, lag_counts):
    """The codes that conversions of the two levels return on this ramp."""
    return tuple(code_read(count, lag_counts) for count in edge_counts(ramp))


def search(run, lag_counts, needed=TARGET + COLD_LOSS):
    """The code that the test floor sets, with the runs that found it and the cold and hot runs.

    The tester's search is a lower bound over the 64 codes on clears(), one 27 C ramp run a code
    tried. run(condition, code) returns a Ramp. Notes for the log go in the returned list.
    """
    tested = {}

    def test(code):
        ramp = run(TRIM, code)
        if tested:
            same_part(next(iter(tested.values())), ramp)
        tested[code] = ramp
        return clears(tester_codes(ramp, lag_counts), needed)

    notes = []
    code = pin_search.first_passing(test, 0, SLOPE_CODES)
    if code == SLOPE_CODES:
        code = SLOPE_CODES - 1
        notes.append(f"no code's reads clear {needed * 1e3:.1f} mV, so {code} is set")
    if code not in tested:
        raise SlopeError(f"the search ended on code {code}, which it never tried")
    trimmed = tested[code]
    cold = run(COLD, code)
    hot = run(HOT, code)
    return {"code": code, "tested": sorted(tested), "trimmed": trimmed, "cold": cold, "hot": hot,
            "codes": tester_codes(trimmed, lag_counts)}, notes


def figures(found, runs):
    trimmed, cold, hot = found["trimmed"], found["cold"], found["hot"]
    codes_cold = codes_in_range(cold.levels)
    codes_hot = codes_in_range(hot.levels)
    low_code, high_code = found["codes"]
    return {
        "code": found["code"],
        "reach_mv": 1e3 * cold.reach,
        "start_mv": 1e3 * hot.start,
        "codes": worst_codes(codes_cold, codes_hot),
        "codes_cold": codes_cold,
        "codes_hot": codes_hot,
        "code_low": low_code,
        "code_high": high_code,
        "crossing_low": edge_counts(trimmed)[0],
        "crossing_high": edge_counts(trimmed)[1],
        "reach_read_mv": 1e3 * reach_read(found["codes"]),
        "reach_bound_mv": 1e3 * reach_bound(found["codes"]),
        "noise_allowance_mv": 1e3 * noise_allowance(found["codes"]),
        "needed_mv": 1e3 * (TARGET + COLD_LOSS),
        "slope_trim_mv": 1e3 * trimmed.slope,
        "slope_cold_mv": 1e3 * cold.slope,
        "slope_hot_mv": 1e3 * hot.slope,
        "reach_trim_mv": 1e3 * trimmed.reach,
        "start_trim_mv": 1e3 * trimmed.start,
        "start_cold_mv": 1e3 * cold.start,
        "v0_drift_mv": 1e3 * (cold.start - trimmed.start),
        "slope_drift_pct": 100 * (cold.slope / trimmed.slope - 1),
        "reach_drift_mv": 1e3 * (cold.reach - trimmed.reach),
        "tested": len(found["tested"]),
        "runs": runs,
    }


def lag_at_test(bench, seed, corner):
    """Lag for the tester's codes: measured on a nominal run, held for a mismatch sample."""
    if seed:
        held = HELD_LAG.get(corner, math.nan)
        if not math.isfinite(held):
            raise SlopeError(f"no held lag at test for corner {corner!r}, which a mismatch sample needs")
        return held, {"lag_counts": held}
    measured, resolution = bench.lag()
    found = {"lag_counts": measured, "lag_resolution_counts": resolution}
    if math.isfinite(HELD_LAG.get(corner, math.nan)):
        found["lag_held_err_counts"] = abs(measured - HELD_LAG[corner])
    return measured, found


# the code that the part returns at the set code

def read_deck(header, netlist, cells, code, value):
    """benches/conversion.sp on the bench's netlist at the test floor's condition, SLOPE code and input."""
    check_code(code)
    try:
        text = macro_run.macro_deck(CONVERSION_DECK, header, netlist, cells, macro_run.LOGIC_IMAGE.name,
                                    READ_MARKER, "slope: conversion at the set code")
    except macro_run.RunError as error:
        raise SlopeError(str(error)) from None
    text, count = re.subn(r"(?m)^(\.param .*\bvin_level=)\S+", rf"\g<1>{value:g}", text)
    lines = text.splitlines()
    tran = [index for index, line in enumerate(lines) if line.lower().startswith(".tran")]
    if count != 1 or len(tran) != 1:
        raise SlopeError("conversion.sp no longer has one vin_level parameter and one .tran line")
    lines.insert(tran[0], f".param slope_code={code}")
    return "\n".join(lines) + "\n"


def read_code(folder, header, netlist, cells, code, value):
    """Code and crossing count of one whole-macro conversion of value at the test floor's condition."""
    text = read_deck(test_header(folder, header), netlist, cells, code, value)
    process = log = None
    try:
        process, log = macro_run.start(folder, "read", text, ["conversion.dat"])
        macro_run.finish(folder, "read", process, log, READ_MARKER)
        process = log = None
        check_temperature((folder / "read.log").read_text(), TRIM.temp)
        records = crossing.conversions(crossing.read_table(folder / "conversion.dat"), TRIM.vdd)
    except (macro_run.RunError, crossing.BenchError) as error:
        raise SlopeError(f"read: {error}") from None
    finally:
        macro_run.stop(process, log)
    if len(records) != 1:
        raise SlopeError(f"read: {len(records)} conversions, expected one")
    return records[0]["code"], records[0]["count"]


def read_figures(found, lag_counts, code, count):
    """The code read from CODE at the top level against the one that the search took for it."""
    searched = found["codes"][1]
    edge = edge_counts(found["trimmed"])[1]
    return {"code": found["code"], "code_search": searched, "code_read": code,
            "code_read_err": abs(code - searched), "crossing_search": edge, "crossing_read": count,
            "crossing_diff": count - edge, "lag_counts": lag_counts}


def main(argv):
    mode = argv[1] if len(argv) > 1 else "search"
    if mode not in ("search", "read") or len(argv) > 2:
        print("usage: slope.py [read]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, _ = harness.environment()
        seed = os.environ.get("SIGNOFF_SEED", "")
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"slope: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        cells = harness.standard_cells()
        bench = Search(folder, header, netlist, cells)
        if mode == "read" and seed:
            raise SlopeError("the read runs the nominal part only")
        lag_counts, results = lag_at_test(bench, seed, corner)
        found, notes = search(bench.ramp, lag_counts)
        if mode == "read":
            code, count = read_code(folder, header, netlist, cells, found["code"], LEVELS[1])
            results = read_figures(found, lag_counts, code, count)
        else:
            results |= figures(found, bench.runs)
    except (SlopeError, harness.BenchError, pin_search.SearchError) as error:
        print(f"slope: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"slope: {note}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
