#!/usr/bin/env python3
"""Linearity and steps of slope_idac over its 64 codes, from the slope array bench's table."""

import sys
from pathlib import Path

import wrdata

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
import slope_idac  # noqa: E402

NAMES = ["code", "i_ramp", "v_start"]
CODES = list(range(64))
DESIGN_CODE = slope_idac.DESIGN_CODE
# VSTART runs at about 0.1 V; the off solution of cgm_bias leaves it near 0
VSTART_MIN = 50e-3


class SlopeError(Exception):
    """A table that is missing, garbled or cannot give the array's figures."""


def by_code(codes, currents, vstart):
    """The currents (A) in code order, after the checks on the codes and on the bias."""
    if any(abs(code - round(code)) > 1e-6 for code in codes):
        raise SlopeError("the table holds codes that are not whole numbers")
    whole = [round(code) for code in codes]
    if sorted(whole) != CODES:
        raise SlopeError(f"the table holds {len(whole)} rows with codes {sorted(set(whole))[:4]}..., "
                         f"not each of the 64 codes once")
    for code, level in zip(whole, vstart):
        if not level >= VSTART_MIN:
            raise SlopeError(f"VSTART at {level * 1e3:.3g} mV at code {code}, below {VSTART_MIN * 1e3:g} mV, "
                             f"so the bias did not come up")
    ordered = dict(zip(whole, currents))
    return [ordered[code] for code in CODES]


def step_figures(currents):
    """Figures of the 64 currents (A): deviation from the end-point line and smallest step, in steps."""
    if len(currents) != len(CODES):
        raise SlopeError(f"{len(currents)} currents, expected {len(CODES)}")
    first, last = currents[0], currents[-1]
    step = (last - first) / (len(currents) - 1)
    if not first > 0 or not step > 0:
        raise SlopeError(f"I(0) {first * 1e9:.4g} nA and I(63) {last * 1e9:.4g} nA: the array must source "
                         f"current that rises with the code")
    deviation = max(abs(current - (first + step * code)) for code, current in enumerate(currents))
    smallest = min(b - a for a, b in zip(currents, currents[1:]))
    design = currents[DESIGN_CODE]
    return {
        "dev_max_step": deviation / step,
        "step_min": smallest / step,
        "step_na": step * 1e9,
        "i0_na": first * 1e9,
        "i58_na": design * 1e9,
        "i63_na": last * 1e9,
        "ratio_0_58": first / design,
        "ratio_63_58": last / design,
    }


def figures(path):
    try:
        names, columns = wrdata.read(path, single_scale=True)
    except wrdata.WrdataError as error:
        raise SlopeError(str(error)) from None
    if names != NAMES:
        raise SlopeError(f"columns {names}, expected {NAMES}")
    return step_figures(by_code(*columns))


def main(argv):
    return wrdata.post_main(argv, "slope_steps.dat", figures, SlopeError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
