#!/usr/bin/env python3
"""Comparator lag at the corner's conversion slope, in counts.

A short run of cgm_bias and ramp_int gives the conversion slope. The comparator, biased by cgm_bias and
clocked through the core's clock gate, then sees an ideal ramp of that slope, and the ramp's phase
against the strobes is bisected until the decision's move from one strobe to the next is pinned
down. The offset comes from a slow ramp, and the delay is what is left of the lag.

The lag l is defined by the code rule code = ceil(c + l - 0.5): strobe s judges the ramp as it stood
at s - l T, so a late comparator has a positive lag.
"""

import math
import sys

import numpy as np

import harness
import wrdata

VIN = 0.39
CLOCK_PERIOD = 20e-9
CLOCK_DELAY = 10e-9
CLOCK_EDGE = 100e-12
RAMP_RESISTANCE = 1e3
# VIN through a pixel column, as in the conversion bench, so the lag carries the input current's delay
VIN_RESISTANCE = 20e3
VIN_CAPACITANCE = 2e-12

# slope run
RESET_TIME = 100e-9
SLOPE_COUNTS = (20, 60)

# lag runs
LEAD = 20e-3
SKIPPED_STROBES = 2
AFTER_STROBES = 3
LAG_RUNS = 6
LAG_STEP = 0.1e-9

# slow ramps for the offset, a coarse one and a fine one around its flip
COARSE_STEP = 0.2e-3
COARSE_HALF_WIDTH = 4e-3
FINE_STEP = 0.02e-3
FINE_HALF_WIDTH = 0.3e-3
OFFSET_LEAD = 4

MARKER = "lag run done"


class LagError(Exception):
    """Decisions or instants that cannot give a lag."""


# lag from decisions

def strobe_times(count, delay=CLOCK_DELAY, period=CLOCK_PERIOD, edge=CLOCK_EDGE):
    """Mid-swing instants of the first `count` falling CLK edges, on which the latch strobes."""
    return [delay + edge + period / 2 - edge / 2 + k * period for k in range(count)]


def run_bounds(crossing, strobes, decisions, period):
    """Lag interval (low, high) in counts that one run allows.

    The decisions must read 0 up to one strobe and 1 from the next on. The last low strobe s puts
    the lag at or above (s - crossing) / period, and the first high one below its own such figure.
    """
    if not period > 0:
        raise LagError("the clock period must be positive")
    if not math.isfinite(crossing):
        raise LagError("the crossing instant is not a number")
    if len(strobes) != len(decisions) or len(strobes) < 2:
        raise LagError("strobes and decisions of unequal or too short length")
    if not all(math.isfinite(s) for s in strobes) or any(b <= a for a, b in zip(strobes, strobes[1:])):
        raise LagError("strobe instants do not rise")
    if any(bit not in (0, 1) for bit in decisions):
        raise LagError("a decision is neither 0 nor 1")
    flips = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if decisions[0] != 0 or decisions[-1] != 1 or len(flips) != 1:
        raise LagError(f"decisions {''.join(map(str, decisions))} do not step once from 0 to 1")
    first_high = flips[0]
    return (strobes[first_high - 1] - crossing) / period, (strobes[first_high] - crossing) / period


def lag_bounds(runs, period):
    """Interval (low, high) in counts that holds the lag, from runs (crossing, strobes, decisions).

    Every run sees the same comparator, so the runs' intervals must overlap.
    """
    if not runs:
        raise LagError("no runs")
    bounds = [run_bounds(*run, period) for run in runs]
    low = max(bound[0] for bound in bounds)
    high = min(bound[1] for bound in bounds)
    if low > high:
        raise LagError(f"the runs disagree: the lag is at least {low:.4f} and below {high:.4f} counts")
    return low, high


def lag_counts(runs, period):
    """The lag in counts, the middle of lag_bounds()."""
    low, high = lag_bounds(runs, period)
    return 0.5 * (low + high)


def bisect_lag(run, period, count=LAG_RUNS):
    """Lag bounds from `count` runs, each aimed at the middle of the interval left by the ones before.

    run(target) must return (crossing, strobes, decisions) for a ramp that crosses VIN target counts
    before one of its strobes, so that this strobe tells whether the lag lies below target.
    """
    runs = []
    target = 0.0
    for _ in range(count):
        runs.append(run(target))
        low, high = lag_bounds(runs, period)
        target = 0.5 * (low + high)
    return low, high


def delay_ns(lag, offset, slope, period=CLOCK_PERIOD):
    """Delay in ns left of a lag in counts once an offset (V, positive when the flip is late) is
    taken out at the slope (V a count)."""
    if not slope > 0:
        raise LagError("the slope must be positive")
    return (lag - offset / slope) * period * 1e9


def fit_slope(times, ramp, release, period=CLOCK_PERIOD, counts=SLOPE_COUNTS):
    """Slope of the ramp in V a count, from a line over the counts after its release."""
    position = (np.asarray(times) - release) / period
    window = (position >= counts[0]) & (position <= counts[1])
    if window.sum() < 10 or position[-1] < counts[1]:
        raise LagError(f"the ramp run does not cover counts {counts[0]} to {counts[1]}")
    slope = float(np.polyfit(position[window], np.asarray(ramp)[window], 1)[0])
    if not slope > 0:
        raise LagError("the ramp does not rise")
    return slope


# decks

def preamble(title, header, netlist, cells, includes=(), slope=False):
    """Supply and bias; with slope, the slope array too, for decks that run the ramp current."""
    lines = [title, f".include {header}", f".include {netlist}", f".include {cells}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + f"""

VDD vdd 0 {{vdd}}

{harness.BIAS_BLOCK}
{harness.SLOPE_BLOCK if slope else harness.BIAS_LOADS}"""


BIAS_VECTORS = harness.BIAS_VECTORS


def slope_deck(header, netlist, cells, duration, code=harness.SLOPE_DESIGN_CODE, name="slope"):
    if not 0 <= code <= 63:
        raise LagError(f"slope code {code} outside 0 to 63")
    return preamble("comparator lag: ramp slope", header, netlist, cells, [harness.RAMP_INT], slope=True) + f"""
.param slope_code={code}

* the real ramp, released once, with the comparator input on it
VRST rst 0 pwl(0 {{vdd}} {RESET_TIME:.4e} {{vdd}} {RESET_TIME + CLOCK_EDGE:.4e} 0)
XRAMP vdd 0 vstart ota_bias ramp_bias rst enb ramp ramp_int
Cw_ramp ramp 0 15f
VVIN vin 0 {VIN}
XMUX vdd 0 ramp vin 0 vdd inp cmp_inmux
XPRE vdd 0 inp vin outp outn cmp_load enb cmp_preamp
XDAC vdd 0 trim_load 0 0 0 0 0 0 outp outn trim_idac

.control
set num_threads=1
tran 1n {duration:.4e} 0 5n
wrdata {name}.dat v(ramp) {BIAS_VECTORS}
echo {MARKER}
.endc
.end
"""


def comparator_deck(header, netlist, cells, start, stop, duration, name, step):
    return preamble("comparator lag: clocked comparator", header, netlist, cells) + f"""
* clock pin and the core's clock gate
VCLK clk_drive 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.4e} {CLOCK_PERIOD:.4e})
RCLK clk_drive clk 100
XCLK_GATE clkb clk eni vdd 0 sg13g2_nand2_1
XCLK_INV clki clkb vdd 0 sg13g2_inv_2
XCLK_OUT clko clki vdd 0 sg13g2_buf_1
XCLK_LATCH clkl clki enb vdd 0 sg13g2_nor2_1
Cw_clkl clkl 0 5f

* ideal ramp, and VIN behind the column's source as in the conversion bench
VRAMP ramp_drive 0 pwl(0 {start:.7f} {duration:.5e} {stop:.7f})
RRAMP ramp_drive ramp {RAMP_RESISTANCE:g}
Cw_ramp ramp 0 15f
VVIN vin_drive 0 {VIN}
RVIN vin_drive vin {VIN_RESISTANCE:g}
CVIN vin 0 {VIN_CAPACITANCE:g}
Cw_vin vin 0 5f

* comparator as in the core, ramp path selected, trim at code 0
XMUX vdd 0 ramp vin 0 vdd inp cmp_inmux
Cw_inp inp 0 1f
XPRE vdd 0 inp vin outp outn cmp_load enb cmp_preamp
XDAC vdd 0 trim_load 0 0 0 0 0 0 outp outn trim_idac
XLAT vdd 0 outp outn cmp_load clkl decide cmp_latch
XCMP_BUF cmp decide vdd 0 sg13g2_buf_1
Cw_outp outp 0 1f
Cw_outn outn 0 1f

.control
set num_threads=1
tran {step:.3e} {duration:.5e}
wrdata {name}.dat v(cmp) {BIAS_VECTORS}
echo {MARKER}
.endc
.end
"""


# runs

def lead_strobes(slope_count):
    """Strobes by which a ramp of slope_count volts a count starts LEAD below VIN."""
    return math.ceil(LEAD / slope_count)


class Bench:
    def __init__(self, folder, header, netlist, cells, vdd):
        self.folder, self.header, self.netlist, self.cells, self.vdd = folder, header, netlist, cells, vdd
        self.runs = 0

    def waveform(self, name, vectors, duration):
        table = harness.table(self.folder / f"{name}.dat", vectors)
        if table[0][-1] < duration * 0.999:
            raise LagError(f"{name}.dat ends at {table[0][-1]:.4g} s, before {duration:.4g} s")
        harness.check_bias(*table[-3:], f"{name}.dat")
        return table

    def slope(self, code=harness.SLOPE_DESIGN_CODE):
        """Slope in V a count of the ramp at a SLOPE code; runs other than the design code's are named by their code."""
        name = "slope" if code == harness.SLOPE_DESIGN_CODE else f"slope_{code}"
        duration = RESET_TIME + (SLOPE_COUNTS[1] + 2) * CLOCK_PERIOD
        harness.run_ngspice(self.folder, name, slope_deck(self.header, self.netlist, self.cells, duration, code, name),
                         [f"{name}.dat"], MARKER)
        times, ramp, *_ = self.waveform(name, 4, duration)
        return fit_slope(times, ramp, RESET_TIME + CLOCK_EDGE / 2)

    def clocked(self, name, start, slope, strobes, step):
        """Decisions at the strobes for a ramp from `start` rising at `slope` V/s."""
        duration = strobes[-1] + CLOCK_PERIOD / 2 + 1e-9
        stop = start + slope * duration
        text = comparator_deck(self.header, self.netlist, self.cells, start, stop, duration, name, step)
        harness.run_ngspice(self.folder, name, text, [f"{name}.dat"], MARKER)
        times, out, *_ = self.waveform(name, 4, duration)
        return harness.decisions(times, out, strobes, self.vdd, CLOCK_PERIOD / 2)

    def lag_run(self, target, slope_count, lead_counts=None):
        """One ramp that crosses VIN target counts before strobe `lead`, as bisect_lag() wants.

        The ramp starts LEAD below VIN, or lead_counts strobes ahead of the crossing when given.
        """
        slope = slope_count / CLOCK_PERIOD
        lead = SKIPPED_STROBES + (lead_counts if lead_counts is not None else lead_strobes(slope_count))
        strobes = strobe_times(lead + AFTER_STROBES + 1)
        crossing = strobes[lead] - target * CLOCK_PERIOD
        self.runs += 1
        bits = self.clocked(f"lag_{self.runs}", VIN - slope * crossing, slope, strobes, LAG_STEP)
        return crossing, strobes[SKIPPED_STROBES:], bits[SKIPPED_STROBES:]

    def flip(self, name, center, half_width, step):
        """Input difference at the flip on a slow ramp through center +- half_width, stepping `step` a strobe."""
        count = int(round(2 * half_width / step)) + 1
        strobes = strobe_times(count + OFFSET_LEAD)
        slope = step / CLOCK_PERIOD
        start = VIN + center - half_width - slope * strobes[OFFSET_LEAD]
        bits = self.clocked(name, start, slope, strobes, 1e-9)[OFFSET_LEAD:]
        inputs = [start + slope * strobe - VIN for strobe in strobes[OFFSET_LEAD:]]
        return harness.flip_offset(inputs, bits)

    def offset(self):
        """Offset on slow ramps, positive when the flip comes late."""
        coarse = self.flip("offset_coarse", 0.0, COARSE_HALF_WIDTH, COARSE_STEP)
        return self.flip("offset", coarse, FINE_HALF_WIDTH, FINE_STEP)


def main():
    try:
        header, netlist, folder, vdd = harness.environment()
    except (KeyError, ValueError) as error:
        print(f"lag: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench = Bench(folder, header, netlist, harness.standard_cells(), vdd)
        slope = bench.slope()
        offset = bench.offset()
        low, high = bisect_lag(lambda target: bench.lag_run(target, slope), CLOCK_PERIOD)
        lag = 0.5 * (low + high)
        delay = delay_ns(lag, offset, slope)
    except (LagError, harness.BenchError) as error:
        print(f"lag: {error}", file=sys.stderr)
        return 1

    print(f"slope_mv = {slope * 1e3:.5f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"delay_ns = {delay:.4f}")
    print(f"lag_counts = {lag:.4f}")
    print(f"lag_resolution_counts = {0.5 * (high - low):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
