#!/usr/bin/env python3
"""Transfer, DNL and INL of the model at typical, from the model bench's run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model as bench
import ssadc8_model as model
from replay import fail, printed

PERIOD = 20e-9


def main(run, png):
    folder = Path(run) / "spec" / "model" / "typical"
    try:
        figures = printed(folder / "command.log", ("offset_mv", "delay_ns"))
        vdd = float((folder / "header.spice").read_text().split(".param vdd=")[1].split()[0])
        ramp, *_ = bench.read_ramp(folder / "ramp.dat", vdd)
        comparator = model.Comparator(figures["offset_mv"] * 1e-3, figures["delay_ns"] * 1e-9 / PERIOD)
        levels = model.transition_levels(ramp, comparator)
        linearity = model.linearity(levels)
    except (OSError, ValueError, IndexError, bench.BenchError, model.ModelError) as error:
        return fail(error)

    inputs = np.linspace(0.08, 0.56, 4000)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5))
    top.plot(inputs * 1e3, model.codes(ramp, comparator, inputs), linewidth=0.8)
    top.axvspan(150, 400, color="grey", alpha=0.1)
    top.set_xlabel("VIN (mV)")
    top.set_ylabel("code")
    middle.plot(range(1, len(linearity.dnl) + 1), linearity.dnl, linewidth=0.8)
    middle.set_ylabel("DNL (LSB)")
    bottom.plot(range(1, len(linearity.inl) + 1), linearity.inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Model at typical, end-point LSB {linearity.lsb * 1e3:.3f} mV (model bench)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else fail("usage: transfer.py RUN_FOLDER OUT.png"))
