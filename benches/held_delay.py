#!/usr/bin/env python3
"""Comparator delay at the cold and hot ends of the operating range, in counts, on the nominal part.

The trim bench holds each trimmed sample's lag as this delay plus its own offset over the trimmed
slope, taking the delay within trim.DELAY_BOUNDS; this bench measures the delay by lag.py's
bisection of the ramp phase, with the ramp aimed at VIN plus the offset found at the same end.
"""

import sys

import harness
import lag
import trim
from harness import BenchError

LEVEL = 0.40
LAG_RUNS = 5
LEAD_STROBES = 4
RUN_STEP = 0.25e-9


def delay_bounds(sample, end, code=trim.UNTRIMMED_CODE):
    """Bisection interval (low, high) of the delay in counts at one held end."""
    temperature, supply, slope_count = trim.HELD[end]
    held = {"temperature": temperature, "supply": supply}
    offset = sample.offset(f"{end}_offset", LEVEL, code, 0.0, **held)
    slope = slope_count / harness.CLOCK_PERIOD
    lead = lag.SKIPPED_STROBES + LEAD_STROBES
    strobes = lag.strobe_times(lead + lag.AFTER_STROBES + 1)
    runs = []

    def one(target):
        crossing = strobes[lead] - target * harness.CLOCK_PERIOD
        start = LEVEL + offset - slope * crossing
        bits = sample.ramp(f"{end}_lag_{len(runs) + 1}", LEVEL, code, trim.COLUMN_SOURCE, start, slope, strobes,
                           RUN_STEP, **held)
        runs.append(bits)
        return crossing, strobes[lag.SKIPPED_STROBES:], bits[lag.SKIPPED_STROBES:]

    return lag.bisect_lag(one, harness.CLOCK_PERIOD, LAG_RUNS)


def main():
    try:
        header, netlist, folder, vdd = harness.environment()
    except (KeyError, ValueError) as error:
        print(f"held_delay: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        sample = trim.Sample(folder, header, netlist, harness.standard_cells(), vdd)
        for end in trim.HELD:
            low, high = delay_bounds(sample, end)
            figures[f"{end}_low_counts"] = low
            figures[f"{end}_high_counts"] = high
    except (BenchError, lag.LagError) as error:
        print(f"held_delay: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
