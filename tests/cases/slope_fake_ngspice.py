"""Stand-in for ngspice on the slope bench's ramp decks: an ideal ramp from the deck's own parameters.

The slope is 1.6 mV a count at code 58, 27 C and 1.08 V, and goes with (47 + code + EXTRA) units.
FAKE_SLOPE holds comma-separated faults to play: exit, no_data, garble, short, bias_off, wrong_temp,
wrong_vdd, no_temp, no_marker.
"""

import os
import re
import sys
from pathlib import Path

RELEASE = 100e-9
PERIOD = 20e-9
SLOPE = 1.6e-3
START = 0.105


def parameter(text, pattern):
    """The last value given, as in ngspice, where a later .param holds."""
    return float(re.findall(pattern, text, re.MULTILINE)[-1])


def main():
    deck = Path(sys.argv[-1]).read_text()
    faults = set(filter(None, os.environ.get("FAKE_SLOPE", "").split(",")))
    extra = float(os.environ.get("FAKE_EXTRA", "0"))
    tempco = float(os.environ.get("FAKE_TEMPCO", "1e-4"))

    temp = parameter(deck, r"^\.temp\s+(\S+)")
    vdd = parameter(deck, r"^\.param vdd=(\S+)")
    code = parameter(deck, r"^\.param slope_code=(\S+)")
    counts = parameter(deck, r"^\.param counts=(\S+)")

    if "exit" in faults:
        print("Error: no such model")
        return 1
    shown = 27.0 if "wrong_temp" in faults else temp
    if "no_temp" not in faults:
        print(f"Doing analysis at TEMP = {shown:f} and TNOM = 27.000000")

    slope = SLOPE * (47 + code + extra) / (105 + extra) * (1 + tempco * (temp - 27)) * (1 + 0.05 * (vdd - 1.08))
    start = START + 0.33e-3 * (temp - 27) + 0.02 * (vdd - 1.08)
    stop = RELEASE + (counts + 0.6) * PERIOD
    if "short" in faults:
        stop = RELEASE + 0.5 * counts * PERIOD
    supply = 1.2 if "wrong_vdd" in faults else vdd
    vstart = 0.01 if "bias_off" in faults else 0.104

    if "no_data" not in faults:
        rows = []
        steps = int(stop / 5e-9)
        for step in range(steps + 1):
            time = step * 5e-9
            ramp = start + slope * max(0.0, time - RELEASE) / PERIOD
            values = [ramp, supply, vstart, 1.3e-6]
            rows.append(" ".join(f"{time:.12e} {value:.12e}" for value in values))
        if "garble" in faults:
            rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 3)
        Path("ramp.dat").write_text("\n".join(rows) + "\n")
    if "no_marker" not in faults:
        print("slope run done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
