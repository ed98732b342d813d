#!/usr/bin/env python3
"""Worst settling time of trim_idac after a code step, from the settle bench's table."""

import sys

import numpy as np

import wrdata

NAMES = ["time", "code", "i_outl", "i_outr"]
# transitions the sequence must hold, as (from, to) codes
REQUIRED = [(15, 16), (16, 15), (31, 0), (0, 31), (1, 0), (0, 33), (33, 0), (3, 4), (2, 1)]
BAND = 0.1              # settled within this many steps of the final value
FINAL_WINDOW = 20e-9    # the final value is the mean over the last 20 ns of a code
FLAT_WINDOW = 100e-9    # over which the output must already be flat
FLAT_MAX = 0.02         # step
SIDE_MAX = 0.5          # step, between a final value and its code's ideal one


class SettleError(Exception):
    """A table that is missing, garbled or cannot give a settling figure."""


def signed_units(code):
    """T0 to T4 the magnitude, T5 high for OUTR (positive)."""
    magnitude = code & 31
    return magnitude if code & 32 else -magnitude


def segments(time, code):
    """(start, end, code) of each held code, start being the pins' change."""
    rounded = np.round(code)
    changes = np.flatnonzero(np.abs(np.diff(code)) > 1e-6)
    result, start = [], time[0]
    index = 0
    while index < len(changes):
        # a change is a short run of rows on the code's edge; it ends on the new code
        first = changes[index]
        last = first
        while index + 1 < len(changes) and changes[index + 1] == last + 1:
            index += 1
            last = changes[index]
        value = rounded[first]
        if abs(code[first] - value) > 1e-3:
            raise SettleError(f"code {code[first]:.4g} at {time[first] * 1e9:.2f} ns is not a whole number")
        result.append((start, time[first], int(value)))
        start = time[first]
        index += 1
    value = rounded[-1]
    if abs(code[-1] - value) > 1e-3:
        raise SettleError(f"the table ends on code {code[-1]:.4g}")
    result.append((start, time[-1], int(value)))
    return result


def mean_over(time, signal, low, high):
    inside = (time >= low) & (time <= high)
    if np.count_nonzero(inside) < 2:
        raise SettleError(f"fewer than two rows between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, signal, start, end, final, band):
    """Time from start until signal last leaves final +- band, interpolated between rows (s)."""
    inside = np.flatnonzero((time >= start) & (time <= end))
    outside = np.abs(signal[inside] - final) > band
    if not outside.any():
        return 0.0
    last = inside[np.flatnonzero(outside)[-1]]
    if last + 1 >= len(time) or time[last + 1] > end:
        raise SettleError(f"the output is not settled {(end - start) * 1e9:.0f} ns after the step at {start * 1e9:.1f} ns")
    # edge of the band between the last row out and the next one in
    bound = final + band if signal[last] > final else final - band
    fraction = (signal[last] - bound) / (signal[last] - signal[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def settling(time, code, difference):
    """Settle times (s) of every step as ((from, to), time), and the step (A)."""
    held = segments(time, code)
    if len(held) < 2:
        raise SettleError("the code never changes")
    finals = []
    for start, end, value in held:
        if end - start < FLAT_WINDOW + FINAL_WINDOW:
            raise SettleError(f"code {value} held {(end - start) * 1e9:.1f} ns, too short to settle")
        finals.append(mean_over(time, difference, end - FINAL_WINDOW, end))

    units = np.array([signed_units(value) for _, _, value in held], dtype=float)
    if not np.any(units):
        raise SettleError("every code is zero")
    step = float(np.dot(finals, units) / np.dot(units, units))
    if not step > 0:
        raise SettleError(f"I(OUTR) - I(OUTL) falls with the code (step {step:.3g} A): sign or side swapped")
    for (_, _, value), final, unit in zip(held, finals, units):
        if abs(final / step - unit) > SIDE_MAX:
            raise SettleError(f"code {value} settles at {final / step:.2f} steps, not {unit:.0f}")

    times = []
    for (start, end, value), final, previous in zip(held[1:], finals[1:], held):
        flat = (time >= end - FLAT_WINDOW) & (time <= end)
        if np.max(np.abs(difference[flat] - final)) > FLAT_MAX * step:
            raise SettleError(f"code {value} still moves in its last {FLAT_WINDOW * 1e9:.0f} ns")
        times.append(((previous[2], value), settle_time(time, difference, start, end, final, BAND * step)))
    transitions = {pair for pair, _ in times}
    if missing := [pair for pair in REQUIRED if pair not in transitions]:
        raise SettleError(f"the sequence lacks the steps {missing}")
    return times, step


def figures(path):
    try:
        table = wrdata.named(path, NAMES, lambda name: name.removeprefix("v(").removesuffix(")"))
    except wrdata.WrdataError as error:
        raise SettleError(str(error)) from None
    times, step = settling(table["time"], table["code"], table["i_outr"] - table["i_outl"])
    for (first, second), seconds in times:
        print(f"step {first} to {second}: {seconds * 1e9:.1f} ns")
    (first, second), worst = max(times, key=lambda item: item[1])
    return {"settle_ns": worst * 1e9, "worst_from": first, "worst_to": second, "step_na": step * 1e9}


def main(argv):
    return wrdata.post_main(argv, "dac_settle.dat", figures, SettleError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
