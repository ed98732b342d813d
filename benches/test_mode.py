#!/usr/bin/env python3
"""TRIM search through the macro's pins in test mode, held to the trim bench's search of the comparator alone.

The tester's search (benches/trim_search.sv) shares the logic's Icarus image. Its pins and VALID are
read back from the waveforms at every read edge and the search is replayed from them.
"""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import harness
import pin_search
import trim
import wrdata

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "benches" / "macro.inc"
IMAGE = ROOT / "build" / "test_mode.vvp"
MARKER = "test_mode run done"
DATA = "test_mode.dat"

VIN = 0.30
CLOCK_PERIOD = 20e-9
EN_TIME = 100e-9
WAKE_TIME = 2e-6
# The tester starts CLK five periods before its search, by which time the bias has all but woken.
# Strobes at balance are what cost in this run, and the logic needs only three edges to take TEST.
FIRST_EDGE = 5
CLOCK_START = EN_TIME + WAKE_TIME - FIRST_EDGE * CLOCK_PERIOD
# the strobe 2.5 periods after the pins change, as in the trim bench's search, is read one edge later
WAIT = 4
DECISIONS = 6
# read edge k (1 to 6) is edge FIRST_EDGE + WAIT k, and the levels are read READ_AHEAD before it
READ_AHEAD = 2e-9
# the pins after the last decision, two periods on
SETTLE_AFTER = 2 * CLOCK_PERIOD
TAIL = 3 * CLOCK_PERIOD

PINS = [f"t{bit}" for bit in range(6)]
NEEDED = ("time", "valid", "done", "vstart", *PINS)

# macro.inc's lines that this bench replaces: TRIM pins tied low and the logic's own image
REPLACED = [re.compile(pattern) for pattern in (
    r"Rt[0-5]\s+t[0-5]\s+0\s+1k",
    r"\.model\s+ctrl\s+d_cosim\b.*",
    r"Ain\s.*",
    r"Actrl\s.*",
    r"Aout\s.*",
)]
REPLACED_COUNTS = (6, 1, 1, 1, 1)


class BenchError(Exception):
    """A deck that can't be written, or a run whose waveforms do not give the search."""


# timing

def edge_time(edge):
    """Start of rising CLK edge `edge`, counted from the first one at CLOCK_START as edge 0."""
    return CLOCK_START + edge * CLOCK_PERIOD


def run_time():
    """The tester's run rises a quarter period after edge FIRST_EDGE, so its first edge is the next."""
    return edge_time(FIRST_EDGE) + CLOCK_PERIOD / 4


def read_edges():
    return [edge_time(FIRST_EDGE + WAIT * k) for k in range(1, DECISIONS + 1)]


def duration():
    return read_edges()[-1] + SETTLE_AFTER + TAIL


# deck

def subcircuits(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def macro_lines(netlist):
    """macro.inc without the cells that the netlist holds and without the lines this bench replaces."""
    given = subcircuits(netlist)
    found = [0] * len(REPLACED)
    kept = []
    for line in MACRO.read_text().replace("$ROOT", str(ROOT)).splitlines():
        included = re.match(r"(?i)\.include\s+\S*/(\w+)\.spice\s*$", line)
        if included and included[1].lower() in given:
            continue
        matched = [k for k, pattern in enumerate(REPLACED) if pattern.fullmatch(line.strip())]
        if matched:
            found[matched[0]] += 1
            continue
        kept.append(line)
    if tuple(found) != REPLACED_COUNTS:
        raise BenchError(f"macro.inc no longer has the lines that this bench replaces ({found})")
    return kept


def deck(header, netlist, cells):
    code_nets = " ".join(f"dcode{bit}" for bit in range(7, -1, -1))
    code_pins = " ".join(f"code{bit}" for bit in range(8))
    lines = [
        "ssadc8 test mode: TRIM search through the pins",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        "",
        f".param tper={CLOCK_PERIOD:g} tclk={CLOCK_START:g} ten={EN_TIME:g}",
        "* VIN from the tester's force line",
        ".param rsource=1k ccolumn=500f",
        *macro_lines(netlist),
        "",
        "* TEST high from power-up, START low, VIN at the search level",
        ".param test_pin=1",
        "Vstart start_drive 0 0",
        f"Vvin vin_drive 0 {VIN}",
        "",
        "* tester: its run, and the TRIM pins behind 1 kohm",
        f"Vrun run 0 pwl(0 0 {run_time():.5e} 0 {run_time() + 100e-12:.5e} {{vdd}})",
        *[f"Rt{bit} t{bit}_drive t{bit} 1k" for bit in range(6)],
        "",
        "* logic and tester in one image; the tester reads VALID on its pin",
        '.model tester d_cosim simulation="ivlng" sim_args=["./test_mode.vvp"]',
        "Ain [clko en start cmp test clk run valid] [dclk den dstart dcmp dtest dtclk drun dread] to_logic",
        f"Atester [dread drun dtclk dtest dcmp dstart den dclk] [dnone ddone dt5 dt4 dt3 dt2 dt1 dt0 dvalid {code_nets} drst] tester",
        f"Aout [drst {' '.join(f'dcode{bit}' for bit in range(8))} dvalid dt0 dt1 dt2 dt3 dt4 dt5 ddone dnone] "
        f"[rst {code_pins} valid {' '.join(f't{bit}_drive' for bit in range(6))} done none_early] from_logic",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save clk valid {' '.join(PINS)} done xcore.vstart",
        f"tran 1n {duration():.5e}",
        f"wrdata {DATA} v(clk) v(valid) {' '.join(f'v({pin})' for pin in PINS)} v(done) v(xcore.vstart)",
        f"echo {MARKER}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text):
    """One ngspice run in the folder, with the image linked beside the deck; returns its CPU seconds."""
    if not IMAGE.is_file():
        raise BenchError(f"missing {IMAGE.relative_to(ROOT)}: run make rtl")
    # ngspice lowers the case of sim_args, so the image is linked into the run folder
    link = folder / IMAGE.name
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)
    (folder / DATA).unlink(missing_ok=True)
    (folder / "test_mode.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "test_mode.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "test_mode.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    try:
        harness.check_log(log, MARKER)
    except harness.BenchError as error:
        raise BenchError(str(error)) from None
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# reading

def short_name(name):
    """v(t3) is t3, v(xcore.vstart) is vstart; other names are kept."""
    match = re.fullmatch(r"v\((?:xcore\.)?(\w+)\)", name.lower())
    return match[1] if match else name.lower()


def read_table(path):
    try:
        return wrdata.named(path, NEEDED, short_name)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None


def level(table, name, time, vdd):
    """Logic level (0 or 1) of a pin at one time; a level between 20 and 80 % of VDD fails."""
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"the run ends at {times[-1] * 1e9:.1f} ns, before {name} is read at {time * 1e9:.1f} ns")
    value = float(np.interp(time, times, table[name]))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise BenchError(f"{name.upper()} at {value:.3f} V at {time * 1e9:.1f} ns, not a logic level")
    return 1 if value > 0.5 * vdd else 0


def pin_code(table, time, vdd):
    return sum(level(table, pin, time, vdd) << bit for bit, pin in enumerate(PINS))


def read_search(table, vdd, edges=None):
    """(setting tried, decision) at every read edge, and the TRIM code on the pins after the last one."""
    edges = read_edges() if edges is None else edges
    search = table["time"] >= edges[0] - WAIT * CLOCK_PERIOD
    if not search.any():
        raise BenchError(f"the run ends at {table['time'][-1] * 1e9:.1f} ns, before the search")
    if not table["vstart"][search].min() >= harness.VSTART_MIN:
        raise BenchError(f"VSTART at {table['vstart'][search].min() * 1e3:.4g} mV in the search, "
                         "so the bias did not come up")
    steps = []
    for edge in edges:
        at = edge - READ_AHEAD
        steps.append((pin_search.trim_setting(pin_code(table, at, vdd)), level(table, "valid", at, vdd)))
    after = edges[-1] + SETTLE_AFTER
    if level(table, "done", after, vdd) != 1:
        raise BenchError("the tester's search has not ended after the last read edge")
    return steps, pin_code(table, after, vdd)


def found_code(steps, final_code):
    """TRIM code that the replayed search finds, which must be the one on the pins."""
    try:
        setting = pin_search.replay(steps)
    except pin_search.SearchError as error:
        raise BenchError(f"the recorded search does not replay: {error}") from None
    if setting == pin_search.TRIM_HIGH:
        raise BenchError("no setting reads early, so the offset lies beyond the trim range")
    code = pin_search.trim_pins(setting)
    if code != final_code:
        raise BenchError(f"the replay finds code {code}, the pins show {final_code}")
    return code


def code_difference(code, cell_code):
    """Steps between two TRIM codes, as signed settings; codes 0 and 32 are the same setting."""
    return pin_search.trim_setting(code) - pin_search.trim_setting(cell_code)


def main():
    try:
        header, netlist, folder, vdd = harness.environment()
    except (KeyError, ValueError) as error:
        print(f"test_mode: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        cells = harness.standard_cells()
        cpu = run(folder, deck(header, netlist, cells))
        steps, final_code = read_search(read_table(folder / DATA), vdd)
        code = found_code(steps, final_code)
    except (BenchError, harness.BenchError, pin_search.SearchError) as error:
        print(f"test_mode: {error}", file=sys.stderr)
        return 1

    print("search: " + ", ".join(f"{setting:+d} reads {'early' if decision else 'late'}" for setting, decision in steps))
    print(f"trim_code = {code}")
    print(f"trim_setting = {pin_search.trim_setting(code)}")
    print(f"cpu_s = {cpu:.1f}")

    # the trim bench's cell-level search on the same nominal part, in a folder of its own
    try:
        cell_folder = folder / "cell"
        cell_folder.mkdir(exist_ok=True)
        cell_code = trim.search_code(cell_folder, header, netlist, cells, vdd)
    except (harness.BenchError, pin_search.SearchError) as error:
        print(f"test_mode: cell-level search: {error}", file=sys.stderr)
        return 1
    print(f"cell_trim_code = {cell_code}")
    print(f"code_difference = {code_difference(code, cell_code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
