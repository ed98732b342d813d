#!/usr/bin/env python3
"""Loop gain and phase of the ramp integrator, from the loop bench's typical run (ramp_ota extracted)."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wrdata
from replay import ReplayError, fail, replay

CONFIGURATIONS = {0: "ramp, start", 1: "ramp, top", 2: "reset"}
PHASE_LINE = re.compile(r"^\s*let phasedeg = .*$", re.MULTILINE)


def add_output(text):
    if not PHASE_LINE.search(text):
        raise ReplayError("the loop deck has no phase line to follow")
    return PHASE_LINE.sub(lambda match: match[0] + "\nwrdata loop_plot_{$config}.dat magdb phasedeg", text)


def main(run, png):
    outputs = [f"loop_plot_{config}.dat" for config in CONFIGURATIONS]
    try:
        folder = replay(Path(run) / "spec" / "loop" / "typical", Path("build") / "plots" / "loop", add_output, outputs)
        curves = {config: wrdata.read(folder / name, 2).columns for config, name in zip(CONFIGURATIONS, outputs)}
    except (ReplayError, wrdata.WrdataError) as error:
        return fail(error)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for config, (frequency, magnitude, phase) in curves.items():
        top.semilogx(frequency, magnitude, label=CONFIGURATIONS[config])
        bottom.semilogx(frequency, phase, label=CONFIGURATIONS[config])
    top.axhline(0, color="grey", linestyle=":")
    top.set_ylabel("loop gain (dB)")
    top.legend()
    bottom.axhline(-120, color="grey", linestyle=":")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Integrator loop at typical, ramp_ota extracted (loop bench)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else fail("usage: loop.py RUN_FOLDER OUT.png"))
