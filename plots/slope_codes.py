#!/usr/bin/env python3
"""Codes across 0.15 to 0.40 V at each corner, at the design SLOPE code and after the slope search."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from replay import fail, printed

CORNERS = ("typical", "slow", "fast")
TARGET = 185


def read_corner(run, corner):
    """Codes in range at code 58 (model bench, the corner's own supply and temperature) and after the search."""
    spec = Path(run) / "spec"
    design = printed(spec / "model" / corner / "command.log", ("codes_range_design",))
    trimmed = printed(spec / "slope" / corner / "command.log", ("code", "codes_cold", "codes_hot"))
    return {"design": design["codes_range_design"], **trimmed}


def main(run, png):
    try:
        found = {corner: read_corner(run, corner) for corner in CORNERS}
    except (OSError, ValueError) as error:
        return fail(error)

    bars = (("design", "code 58, the corner's supply and temperature"),
            ("codes_cold", "searched code, 0 C and 1.08 V"),
            ("codes_hot", "searched code, 85 C and 1.32 V"))
    width = 0.27
    figure, axis = plt.subplots(figsize=(6, 4.2))
    for index, (key, label) in enumerate(bars):
        positions = [number + (index - 1) * width for number in range(len(CORNERS))]
        heights = [found[corner][key] for corner in CORNERS]
        axis.bar(positions, heights, width, label=label)
        for position, height in zip(positions, heights):
            axis.text(position, height + 2, f"{height:.0f}", ha="center", fontsize=7)
    axis.axhline(TARGET, color="grey", linestyle=":")
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels([f"{corner}\n(SLOPE {found[corner]['code']:.0f})" for corner in CORNERS])
    axis.set_ylabel("codes in 0.15 to 0.40 V")
    axis.set_ylim(0, 260)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=2)
    axis.grid(True, axis="y", alpha=0.3)
    figure.suptitle("Codes across the input range, before and after the slope search")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else fail("usage: slope_codes.py RUN_FOLDER OUT.png"))
