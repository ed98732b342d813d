#!/usr/bin/env python3
"""Step non-linearity of trim_idac over its 63 distinct codes, from the DAC bench's table."""

import sys

import wrdata

NAMES = ["code", "i_outl", "i_outr"]
CODES = [code for code in range(64) if code != 32]
# the off side of the sign switches may leak, but not a tenth of a unit
OFF_SIDE_MAX = 0.1


class DacError(Exception):
    """A table that is missing, garbled or cannot give a step figure."""


def signed_units(code):
    """The code's intended output in units: T0 to T4 the magnitude, T5 high for OUTR (positive)."""
    magnitude = code & 31
    return magnitude if code & 32 else -magnitude


def transfer(codes, outl, outr):
    """Signed outputs (A) ordered from -31 to +31 units, and the worst off-side current (A)."""
    if sorted(round(code) for code in codes) != CODES or any(code != round(code) for code in codes):
        raise DacError(f"the table holds codes {sorted(codes)[:5]}..., not the 63 distinct settings")
    rows = sorted(zip(codes, outl, outr), key=lambda row: signed_units(round(row[0])))
    signed, off = [], 0.0
    for code, left, right in rows:
        high = round(code) & 32
        signed.append(right - left)
        off = max(off, abs(left if high else right))
    return signed, off


def step_figures(signed, off):
    """Worst |step / mean - 1| and the mean step (A), with the checks on side and sign."""
    steps = [b - a for a, b in zip(signed, signed[1:])]
    if len(steps) != 62:
        raise DacError(f"{len(steps)} steps, expected 62")
    mean = (signed[-1] - signed[0]) / len(steps)
    if not mean > 0:
        raise DacError(f"I(OUTR) - I(OUTL) falls from -31 to +31 (mean step {mean:.3g} A): sign or side swapped")
    if off > OFF_SIDE_MAX * mean:
        raise DacError(f"the off side carries {off:.3g} A, {off / mean:.2f} step: sign or side swapped")
    return max(abs(step / mean - 1) for step in steps), mean


def figures(path):
    try:
        names, columns = wrdata.read(path, single_scale=True)
    except wrdata.WrdataError as error:
        raise DacError(str(error)) from None
    if names != NAMES:
        raise DacError(f"columns {names}, expected {NAMES}")
    codes, outl, outr = columns
    worst, mean = step_figures(*transfer(codes, outl, outr))
    return {"step_dnl_max": worst, "step_mean_na": mean * 1e9}


def main(argv):
    return wrdata.post_main(argv, "dac_steps.dat", figures, DacError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
