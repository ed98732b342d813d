#!/usr/bin/env python3
"""Trim step at the preamp input at 0, 27 and 85 C, and its drift against 27 C, from the drift bench's sweeps."""

import os
import sys
from pathlib import Path

import numpy as np

import wrdata

TEMPERATURES = (0, 27, 85)
REFERENCE = 27
NAMES = ["v-sweep", "v(ramp)-v(vin)", "v(outp)", "v(outn)", "v(sign)", "v(vstart)", "i(vitrim)", "i(vicmp)"]
# codes 31 and 63 lie 62 steps apart
STEPS = 62

# bias running: design values are VSTART 0.11 V, IB_TRIM 2 uA and IB_CMP 5 uA
VSTART_MIN = 50e-3
IB_TRIM_MIN = 1e-6
IB_CMP_MIN = 2.5e-6


class DriftError(Exception):
    """A sweep that is missing, garbled or cannot give a step."""


def balance(inputs, outp, outn, where):
    """Input at which OUTP - OUTN first crosses zero going up, by linear interpolation."""
    difference = outp - outn
    for k in range(len(inputs) - 1):
        low, high = difference[k], difference[k + 1]
        if low < 0 <= high:
            return inputs[k] + (inputs[k + 1] - inputs[k]) * (-low) / (high - low)
    raise DriftError(f"{where}: OUTP does not cross OUTN in the sweep")


def step(path):
    """One step (V) from a sweep file: the balance at code 63 less the one at code 31, over 62."""
    try:
        names, columns = wrdata.read(path, single_scale=True)
    except wrdata.WrdataError as error:
        raise DriftError(str(error)) from None
    if names != NAMES:
        raise DriftError(f"{path.name}: columns {names}, expected {NAMES}")
    _, inputs, outp, outn, sign, vstart, ib_trim, ib_cmp = (np.array(column) for column in columns)
    for name, values, least in (("VSTART", vstart, VSTART_MIN), ("IB_TRIM", ib_trim, IB_TRIM_MIN),
                                ("IB_CMP", ib_cmp, IB_CMP_MIN)):
        if not np.all(values >= least):
            raise DriftError(f"{path.name}: {name} down to {values.min():.3g}, below {least:g}, so the bias did not come up")
    balances = {}
    for level in (0, 1):
        rows = np.abs(sign - level) < 0.01
        if rows.sum() < 2:
            raise DriftError(f"{path.name}: no sweep with the sign at {level}")
        balances[level] = balance(inputs[rows], outp[rows], outn[rows], f"{path.name}, sign {level}")
    value = (balances[1] - balances[0]) / STEPS
    if not value > 0:
        raise DriftError(f"{path.name}: code 63 balances {value * 1e3:.4f} mV a step below code 31, so a sign is swapped")
    return value


def drift(steps):
    """Drift (%) of each end against the reference temperature, and the larger in magnitude."""
    reference = steps[REFERENCE]
    ends = {celsius: (steps[celsius] / reference - 1) * 100 for celsius in TEMPERATURES if celsius != REFERENCE}
    return ends, max(abs(value) for value in ends.values())


def figures(folder):
    steps = {celsius: step(Path(folder) / f"step_drift_{celsius}.dat") for celsius in TEMPERATURES}
    ends, worst = drift(steps)
    results = {f"step_{celsius}c_mv": value * 1e3 for celsius, value in steps.items()}
    results |= {f"drift_{celsius}c_pct": value for celsius, value in ends.items()}
    results["drift_pct"] = worst
    return results


def main(argv):
    if len(argv) != 1:
        print(f"usage: {Path(argv[0]).name} (reads step_drift_*.dat in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results = figures(os.environ.get("SIGNOFF_DIR", "."))
    except DriftError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
