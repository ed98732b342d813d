#!/usr/bin/env python3
"""SLOPE code that a test floor sets at 27 C and 1.08 V, and the ramp it gives cold and hot."""

import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import harness
import wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))
import slope_idac  # noqa: E402

BIAS_LOADS = ROOT / "benches" / "bias_loads.inc"
MARKER = "slope run done"
OUTPUT = "ramp.dat"
VECTORS = "v(ramp) v(vdd) v(vstart) i(vi_ramp)"

PERIOD = 20e-9
COUNTS = 256
RELEASE = 100e-9
START_DELAY = 5e-9
REACH_COUNT = 250
FIT_COUNTS = (20, 250)
# Fitted over counts 20 to 60, the line misses RAMP at count 250 by 0.24 mV at typical, a
# twentieth of a code step, and the check run measures the code anyway.
PREDICT_COUNTS = (20, 60)
INPUT_RANGE = (0.15, 0.40)

TARGET = 0.405
# From 27 to 0 C at 1.08 V, V0 falls 8.9 to 9.1 mV on nominal parts at the three corners, at their
# trimmed codes, and the slope rises 0.15 to 0.8%, which only adds reach. The guard covers the
# worst fall of V0 with 0.9 mV to spare and takes no credit for the slope. Over mismatch at fast
# the slope can fall 0.3% cold, and the reach then falls up to 10.1 mV, just past the guard.
GUARD = 0.010
MAX_TRIM_RUNS = 3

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


# codes

def check_code(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
        raise SlopeError(f"slope code {code!r} outside 0 to 63")
    return int(code)


def reach_at(code, slope, reach, at_code):
    """RAMP at count 250 for a code, from the slope (V a count) and reach measured at at_code.

    The slope is taken to go with the array's unit count, and the start level not to move. The
    ramp runs faster than that below the design code (2.6% at code 13 at fast), because the ramp
    sink's mirror ratio rises as its current falls, so a prediction from code 58 lands a code or
    a few high, never low. The check run's line corrects it.
    """
    check_code(code)
    check_code(at_code)
    if not slope > 0:
        raise SlopeError("the slope must be positive")
    scale = slope_idac.ratio(code) / slope_idac.ratio(at_code)
    return reach + REACH_COUNT * slope * (scale - 1)


def lowest_code(slope, reach, at_code, needed):
    """The lowest code whose predicted reach clears needed, and whether any code does.

    Where even code 63 falls short, (63, False) is returned.
    """
    for code in range(64):
        if reach_at(code, slope, reach, at_code) >= needed:
            return code, True
    return 63, False


def line_reach(code, first, check):
    """RAMP at count 250 for a code, on the line through the slopes that the first and the check runs measured."""
    check_code(code)
    if check.code == first.code:
        return reach_at(code, check.slope, check.reach, check.code)
    per_code = (check.slope - first.slope) / (check.code - first.code)
    if not per_code > 0:
        raise SlopeError(f"the slope does not rise from code {min(first.code, check.code)} "
                         f"to code {max(first.code, check.code)}")
    return check.reach + REACH_COUNT * per_code * (code - check.code)


def step_code(first, check, needed):
    """The code after the check run: the lowest code whose reach on the two runs' line clears needed.

    It steps up when the check falls short, and down when the check clears by more than a code.
    """
    for code in range(64):
        if line_reach(code, first, check) >= needed:
            return code, True
    return 63, False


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

    Counts run from RST's fall here, as in restart.sp. In the macro RST falls a few hundred ps
    after the CLK edge that crossing.py counts from, about a hundredth of a count.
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


def ramp_figures(times, ramp, code, condition, fit=FIT_COUNTS, vstart=None):
    """Start level, line and, for a whole ramp, reach and strobe levels of one run."""
    held = level(times, vstart, RELEASE) if vstart is not None else math.nan
    start = level(times, ramp, RELEASE + START_DELAY)
    slope, intercept = line_fit(times, ramp, *fit)
    whole = fit[1] >= REACH_COUNT
    reach = level(times, ramp, RELEASE + REACH_COUNT * PERIOD) if whole else math.nan
    levels = strobe_levels(times, ramp) if whole else []
    return Ramp(code, condition, start, slope, intercept, reach, levels, held)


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

* The ramp is smooth and unclocked, so it takes restart.sp's 10 ns step limit and reltol 1e-3.
.option reltol=1e-3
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

class Search:
    def __init__(self, folder, header, netlist, cells):
        self.folder, self.header, self.netlist, self.cells = folder, header, netlist, cells
        self.runs = 0
        self.trim_runs = 0

    def ramp(self, condition, code, fit=FIT_COUNTS):
        if condition == TRIM:
            if self.trim_runs >= MAX_TRIM_RUNS:
                raise SlopeError(f"more than {MAX_TRIM_RUNS} runs at 27 C")
            self.trim_runs += 1
        self.runs += 1
        name = f"{self.runs}_{condition.name}_{code}"
        counts = fit[1] + 1 if fit[1] < REACH_COUNT else COUNTS
        text = deck(self.header, self.netlist, self.cells, condition, code, counts)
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
        end = RELEASE + (counts + 0.5) * PERIOD
        if times[-1] < end:
            raise SlopeError(f"{name}.dat ends at {times[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
        check_supply(vdd, condition.vdd)
        check_bias(times, vstart, ib_ramp)
        return ramp_figures(times, ramp, code, condition, fit, vstart)


def search(run, needed=TARGET + GUARD, known=slope_idac.DESIGN_CODE):
    """The code that the test floor sets, with the runs that found it and the cold and hot runs.

    run(condition, code, fit) returns a Ramp. Notes for the log go in the returned list.
    """
    notes = []
    first = run(TRIM, known, PREDICT_COUNTS)
    predicted, cleared = lowest_code(first.slope, first.intercept + REACH_COUNT * first.slope, known, needed)
    if not cleared:
        notes.append(f"even code 63 is predicted short of {needed * 1e3:.1f} mV at 27 C, so 63 is set")
    check = run(TRIM, predicted, FIT_COUNTS)
    same_part(first, check)
    code, cleared = step_code(first, check, needed)
    trimmed = check
    if code != predicted:
        stepped = run(TRIM, code, FIT_COUNTS)
        same_part(first, stepped)
        if code > predicted or stepped.reach >= needed:
            trimmed = stepped
        else:
            # a step down that falls short goes back to the checked code, which cleared
            notes.append(f"code {code} reaches {stepped.reach * 1e3:.2f} mV at 27 C, short of "
                         f"{needed * 1e3:.1f} mV, so the checked code {predicted} stays")
            code = predicted
    if not cleared:
        notes.append(f"code {predicted} reaches {check.reach * 1e3:.2f} mV at 27 C and even code 63 is "
                     f"short of {needed * 1e3:.1f} mV, so 63 is set")
    cold = run(COLD, code, FIT_COUNTS)
    hot = run(HOT, code, FIT_COUNTS)
    return {"first": first, "predicted": predicted, "check": check, "trimmed": trimmed, "cold": cold,
            "hot": hot, "code": code}, notes


def figures(found, runs):
    first, trimmed, cold, hot = found["first"], found["trimmed"], found["cold"], found["hot"]
    codes_cold = codes_in_range(cold.levels)
    codes_hot = codes_in_range(hot.levels)
    return {
        "code": found["code"],
        "code_predicted": found["predicted"],
        "reach_mv": 1e3 * cold.reach,
        "start_mv": 1e3 * hot.start,
        "codes": worst_codes(codes_cold, codes_hot),
        "codes_cold": codes_cold,
        "codes_hot": codes_hot,
        "slope_known_mv": 1e3 * first.slope,
        "slope_trim_mv": 1e3 * trimmed.slope,
        "slope_cold_mv": 1e3 * cold.slope,
        "slope_hot_mv": 1e3 * hot.slope,
        "reach_trim_mv": 1e3 * trimmed.reach,
        "start_trim_mv": 1e3 * trimmed.start,
        "start_cold_mv": 1e3 * cold.start,
        "v0_drift_mv": 1e3 * (cold.start - trimmed.start),
        "slope_drift_pct": 100 * (cold.slope / trimmed.slope - 1),
        "reach_drift_mv": 1e3 * (cold.reach - trimmed.reach),
        "guard_mv": 1e3 * GUARD,
        "runs": runs,
    }


def main():
    try:
        header, netlist, folder, _ = harness.environment()
    except (KeyError, ValueError) as error:
        print(f"slope: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench = Search(folder, header, netlist, harness.standard_cells())
        found, notes = search(bench.ramp)
        results = figures(found, bench.runs)
    except (SlopeError, harness.BenchError) as error:
        print(f"slope: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"slope: {note}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
