"""Stand-in for ngspice on the slope bench's decks, from the decks' own parameters.

Ramp runs give an ideal ramp: 1.6 mV a count at code 58, 27 C and 1.08 V, going with
(47 + code + EXTRA) units. Lag runs give a comparator that flips FAKE_LAG counts after the ideal
ramp crosses VIN. The whole-macro read copies FAKE_CONVERSION to conversion.dat. FAKE_SLOPE holds
comma-separated faults to play: exit, no_data, garble, short, bias_off, wrong_temp, wrong_vdd,
no_temp, no_marker, lag_no_data.
"""

import math
import os
import re
import shutil
import sys
from pathlib import Path

RELEASE = 100e-9
PERIOD = 20e-9
SLOPE = 1.6e-3
START = 0.105
VIN = 0.39
# lag.strobe_times(): falling CLK edges' mid-swing
FIRST_STROBE = 10e-9 + 100e-12 + PERIOD / 2 - 50e-12


def parameter(text, pattern):
    """The last value given, as in ngspice, where a later .param holds."""
    return float(re.findall(pattern, text, re.MULTILINE)[-1])


def with_includes(deck):
    """The deck with the text of its includes that sit in the run folder (the test header)."""
    parts = []
    for line in deck.splitlines():
        included = re.match(r"\.include\s+(\S+)", line)
        path = Path(included[1]) if included else None
        if path is not None and path.parent == Path.cwd() and path.is_file():
            parts.append(path.read_text())
        else:
            parts.append(line)
    return "\n".join(parts)


def write_pairs(path, rows, garble=False):
    lines = [" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) for row in rows]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 3)
    Path(path).write_text("\n".join(lines) + "\n")


def ramp_run(deck, faults, temp, vdd):
    extra = float(os.environ.get("FAKE_EXTRA", "0"))
    tempco = float(os.environ.get("FAKE_TEMPCO", "1e-4"))
    code = parameter(deck, r"^\.param slope_code=(\S+)")
    counts = parameter(deck, r"^\.param counts=(\S+)")
    slope = SLOPE * (47 + code + extra) / (105 + extra) * (1 + tempco * (temp - 27)) * (1 + 0.05 * (vdd - 1.08))
    start = START + 0.33e-3 * (temp - 27) + 0.02 * (vdd - 1.08)
    stop = RELEASE + (counts + 0.6) * PERIOD
    if "short" in faults:
        stop = RELEASE + 0.5 * counts * PERIOD
    supply = 1.2 if "wrong_vdd" in faults else vdd
    vstart = 0.01 if "bias_off" in faults else 0.104
    if "no_data" in faults:
        return
    rows = []
    for step in range(int(stop / 5e-9) + 1):
        time = step * 5e-9
        rows.append((time, start + slope * max(0.0, time - RELEASE) / PERIOD, supply, vstart, 1.3e-6))
    write_pairs("ramp.dat", rows, "garble" in faults)


def lag_run(deck, faults, vdd):
    lag = float(os.environ.get("FAKE_LAG", "0.15"))
    name = re.search(r"^wrdata (\S+)\.dat", deck, re.MULTILINE)[1]
    start, duration, stop = (float(value) for value in
                             re.search(r"^VRAMP ramp_drive 0 pwl\(0 (\S+) (\S+) (\S+)\)", deck, re.MULTILINE).groups())
    crossing = (VIN - start) / (stop - start) * duration
    strobe = math.ceil((crossing + lag * PERIOD - FIRST_STROBE) / PERIOD - 1e-9)
    flip = FIRST_STROBE + strobe * PERIOD + 1e-9
    if "lag_no_data" in faults:
        return
    rows = []
    for step in range(int(duration / 0.5e-9) + 2):
        time = step * 0.5e-9
        rows.append((time, vdd if time >= flip else 0.0, 0.104, 5e-6, 2e-6))
    write_pairs(f"{name}.dat", rows)


def main():
    deck = Path(sys.argv[-1]).read_text()
    faults = set(filter(None, os.environ.get("FAKE_SLOPE", "").split(",")))
    settings = with_includes(deck)
    temp = parameter(settings, r"^\.temp\s+(\S+)")
    vdd = parameter(settings, r"^\.param vdd=(\S+)")

    if "exit" in faults:
        print("Error: no such model")
        return 1
    shown = 27.0 if "wrong_temp" in faults else temp
    if "no_temp" not in faults:
        print(f"Doing analysis at TEMP = {shown:f} and TNOM = 27.000000")

    if deck.startswith("comparator lag"):
        lag_run(deck, faults, vdd)
        marker = "lag run done"
    elif "conversion at the set code" in deck.splitlines()[0]:
        shutil.copy(os.environ["FAKE_CONVERSION"], "conversion.dat")
        marker = "slope read done"
    else:
        ramp_run(deck, faults, temp, vdd)
        marker = "slope run done"
    if "no_marker" not in faults:
        print(marker)
    return 0


if __name__ == "__main__":
    sys.exit(main())
