#!/usr/bin/env python3
"""Wake-up of the bias and the ramp start level, from the wakeup bench's typical run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wrdata
from replay import ReplayError, fail, insert_before_end, replay


def main(run, png):
    try:
        folder = replay(Path(run) / "spec" / "wakeup" / "typical", Path("build") / "plots" / "wakeup",
                        lambda text: insert_before_end(text, [
                            ".control", "run", "set wr_singlescale", "set wr_vecnames",
                            "wrdata wakeup_plot.dat i(vi_ota) i(vi_ramp) v(ramp)", ".endc"]),
                        ["wakeup_plot.dat"])
        names, (time, ota, ramp_current, ramp) = wrdata.read(folder / "wakeup_plot.dat", single_scale=True)
    except (ReplayError, wrdata.WrdataError, ValueError) as error:
        return fail(error)

    enable = 0.5e-6
    t = [(value - enable) * 1e6 for value in time]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(t, [abs(value) * 1e6 for value in ota], label="IB_OTA")
    top.plot(t, [abs(value) * 1e6 for value in ramp_current], label="IB_RAMP")
    top.set_ylabel("current (uA)")
    top.legend()
    bottom.plot(t, [value * 1e3 for value in ramp])
    bottom.set_ylabel("RAMP (mV)")
    bottom.set_xlabel("time after EN (us)")
    for axis in (top, bottom):
        axis.axvline(2.0, color="grey", linestyle=":")
        axis.grid(True, alpha=0.3)
    bottom.set_xlim(-0.2, 4)
    figure.suptitle("Wake-up at typical (wakeup bench)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else fail("usage: wakeup.py RUN_FOLDER OUT.png"))
