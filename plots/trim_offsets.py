#!/usr/bin/env python3
"""Comparator offset before and after trim over the mismatch samples, from the trim bench's run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from replay import fail, printed

FIGURES = ("offset_before_mv", "offset_after_mv", "offset_worst_mv")


def read_sample(path):
    return printed(path, FIGURES)


def axis_limits(values, least=5.0, room=0.15):
    """Symmetric offset axis (mV) that holds every value with some room and at least +-least."""
    reach = max([least] + [abs(value) * (1 + room) for value in values])
    return -reach, reach


def main(run, png):
    logs = sorted((Path(run) / "spec" / "trim").glob("typical_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    try:
        if not logs:
            raise ValueError(f"no trim samples under {run}")
        samples = [read_sample(path) for path in logs]
    except (OSError, ValueError) as error:
        return fail(error)

    numbers = range(1, len(samples) + 1)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(numbers, [sample["offset_before_mv"] for sample in samples], "o", label="untrimmed, 0.30 V")
    axis.plot(numbers, [sample["offset_after_mv"] for sample in samples], "s", label="trimmed, 0.30 V")
    axis.plot(numbers, [sample["offset_worst_mv"] for sample in samples], "x", label="trimmed, worst of 0.15 to 0.40 V")
    for limit in (-1.5, 1.5):
        axis.axhline(limit, color="grey", linestyle=":")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset (mV)")
    axis.set_ylim(*axis_limits([sample[name] for sample in samples for name in FIGURES]))
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    axis.grid(True, alpha=0.3)
    figure.suptitle("Comparator offset at typical (trim bench, 16 samples)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else fail("usage: trim_offsets.py RUN_FOLDER OUT.png"))
