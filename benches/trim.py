#!/usr/bin/env python3
"""Comparator offset trim search for one mismatch sample.

DC sweeps of the preamp with the trim DAC give the balance point of OUTP and OUTN for every code in
one ngspice run. The clocked comparator is then run on a slow ramp at the untrimmed code, the latch's
own share of the offset is taken from the difference, and the code that cancels the sum is
checked, with its neighbours if needed, on the clocked comparator again. A part converts from 0.15 to
0.40 V with that one code, so its offset is then measured with VIN at both ends of the range as well,
and the worst of the three is printed.

The comparator is biased by cgm_bias through the core's EN buffer, and a run in which the bias did
not come up is refused.
"""

import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

import wrdata

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
import slope_idac  # noqa: E402

SLOPE_DESIGN_CODE = slope_idac.DESIGN_CODE

VIN = 0.3
# the ends of the input range, judged with the code found at VIN
RANGE_LEVELS = (0.15, 0.40)
CLOCK_PERIOD = 20e-9
CLOCK_DELAY = 10e-9
CLOCK_EDGE = 100e-12
DC_SPAN = 0.04
DC_STEP = 0.5e-3
RAMP_STEP = 0.05e-3
RAMP_HALF_WIDTH = 2.5e-3
# the check and level runs start from a prediction good to about 0.1 mV
LEVEL_HALF_WIDTH = 0.6e-3
WIDE_HALF_WIDTH = 20e-3
WIDE_STEP = 0.4e-3
# the untrimmed run, whose latch share is not known yet, first finds its flip on a coarse ramp
COARSE_HALF_WIDTH = 4e-3
COARSE_STEP = 0.2e-3
UNTRIMMED_CODE = 0
GOOD_ENOUGH = 0.3e-3
MAX_CHECKS = 3
DC_AGREEMENT = 0.05e-3

# bias running: design values are VSTART 0.11 V, IB_CMP 5 uA and IB_TRIM 2 uA
VSTART_MIN = 50e-3
IB_CMP_MIN = 2.5e-6
IB_TRIM_MIN = 1e-6
RAMP_INT = Path(__file__).resolve().parents[1] / "spice" / "ramp_int.spice"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class TrimError(Exception):
    """A simulation result that is missing, garbled or cannot give a figure."""


class NoCrossing(TrimError):
    """OUTP never crosses OUTN in a DC sweep."""


class BiasOff(TrimError):
    """cgm_bias sits in its off state, or a branch of it is far below its design current."""


class WindowMiss(TrimError):
    """The comparator did not flip inside the ramp window."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


# pins and codes

def code_pins(code):
    """Pin levels (0 or 1) of T0 to T5 for a code 0 to 63, T5 the MSB."""
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def all_codes():
    """Every distinct setting: code 32 is the same zero magnitude as code 0, so it is left out."""
    return [code for code in range(64) if code != 32]


# ngspice output

def table(path, vectors):
    """Columns of a wrdata file (x first), with any fault in the file as a TrimError."""
    try:
        return wrdata.read(path, vectors).columns
    except wrdata.WrdataError as error:
        raise TrimError(str(error)) from None


def check_log(text, marker="trim run done"):
    """Raise when an ngspice log shows an error or a cut run, or lacks the deck's closing marker."""
    patterns = [r"^\s*error", r"timestep too small", r"simulation\(s\) aborted", r"no such vector",
                r"cannot open", r"fatal"]
    for pattern in patterns:
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
            raise TrimError(f"ngspice log: {line.strip()}")
    if marker not in text:
        raise TrimError("ngspice log ends before the run finished")


# figures

def balance_point(inputs, outp, outn):
    """Input difference at which OUTP crosses OUTN, by linear interpolation.

    OUTP - OUTN must rise with the input, and the first crossing is taken.
    """
    if not len(inputs) == len(outp) == len(outn) or len(inputs) < 2:
        raise TrimError("sweep vectors of unequal or too short length")
    difference = [p - n for p, n in zip(outp, outn)]
    for k in range(len(inputs) - 1):
        low, high = difference[k], difference[k + 1]
        if low < 0 <= high:
            return inputs[k] + (inputs[k + 1] - inputs[k]) * (-low) / (high - low)
    raise NoCrossing("OUTP does not cross OUTN in the sweep")


def check_bias(vstart, ib_cmp, ib_trim, where=""):
    """Raise BiasOff unless VSTART and both comparator branches are up at every point.

    The operating point of cgm_bias has a second solution with the core off, which ngspice can land
    on. Currents are positive when they flow out of the load into the bias sink. The message starts
    with where, the file that the vectors came from, when it is given.
    """
    prefix = f"{where}: " if where else ""
    if not vstart or not len(vstart) == len(ib_cmp) == len(ib_trim):
        raise TrimError("bias vectors of unequal or zero length")
    for name, values, least, unit, scale in [("VSTART", vstart, VSTART_MIN, "mV", 1e3),
                                              ("IB_CMP", ib_cmp, IB_CMP_MIN, "uA", 1e6),
                                              ("IB_TRIM", ib_trim, IB_TRIM_MIN, "uA", 1e6)]:
        for value in values:
            if not value >= least:
                raise BiasOff(f"{prefix}{name} at {value * scale:.4g} {unit}, below {least * scale:g} {unit}, "
                              f"so the bias did not come up")


def interpolate(times, values, time):
    """Linear interpolation of a waveform at one time inside it."""
    if not times[0] <= time <= times[-1]:
        raise TrimError(f"time {time:.4g} s outside the waveform")
    k = bisect.bisect_right(times, time)
    if k >= len(times):
        return values[-1]
    t0, t1 = times[k - 1], times[k]
    if t1 == t0:
        return values[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (time - t0) / (t1 - t0)


def clock_edges(count, delay=CLOCK_DELAY, period=CLOCK_PERIOD):
    """Start times of the first `count` rising CLK edges."""
    return [delay + k * period for k in range(count)]


def decisions(times, out, edges, vdd, settle):
    """OUT level (0 or 1) read `settle` seconds after each rising edge."""
    bits = []
    for edge in edges:
        level = interpolate(times, out, edge + settle)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise TrimError(f"OUT at {level:.3f} V, not a logic level, {settle * 1e9:.1f} ns after {edge * 1e9:.1f} ns")
        bits.append(1 if level > 0.5 * vdd else 0)
    return bits


def flip_offset(inputs, bits):
    """Offset from decisions on a rising input, each bit high when the input was judged positive.

    The flip lies between the last low decision and the edge after it, and the midpoint of the two
    inputs is returned. A window with no low or no high decision raises WindowMiss.
    """
    if len(inputs) != len(bits) or not bits:
        raise TrimError("inputs and decisions of unequal length")
    if any(b - a <= 0 for a, b in zip(inputs, inputs[1:])):
        raise TrimError("ramp inputs are not rising")
    if all(bits):
        raise WindowMiss("comparator high over the whole window", -1)
    last_low = max(k for k, bit in enumerate(bits) if bit == 0)
    if last_low == len(bits) - 1:
        raise WindowMiss("comparator low over the whole window", +1)
    return 0.5 * (inputs[last_low] + inputs[last_low + 1])


def choose_code(dc_offsets, latch_share):
    """Code whose predicted clocked offset (DC balance plus the latch share) is nearest zero.

    Ties go to the smaller magnitude, then to the lower code.
    """
    candidates = [(abs(offset + latch_share), code & 31, code) for code, offset in dc_offsets.items()]
    if not candidates:
        raise TrimError("no trim code left to try")
    return min(candidates)[2]


def best_measured(measured):
    """Code and offset with the smallest magnitude among clocked results {code: offset}."""
    if not measured:
        raise TrimError("no clocked offset measured")
    code = min(measured, key=lambda c: (abs(measured[c]), c & 31, c))
    return code, measured[code]


# decks

def standard_cells():
    """The kit's standard-cell netlist, which holds the EN buffer's inverters."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TrimError("PDK_ROOT is not set, so the EN buffer's standard cells can't be found")
    path = Path(root) / STANDARD_CELLS
    if not path.is_file():
        raise TrimError(f"missing {path}")
    return path


# SLOPE pins at the design code, from the file that the macro's decks include; a deck may set
# slope_code again after these lines, and the later value holds
SLOPE_PINS_FILE = Path(__file__).resolve().parent / "slope_pins.inc"
SLOPE_PINS = f".include {SLOPE_PINS_FILE}\n"

# cgm_bias behind the core's EN buffer, shared with the lag bench
BIAS_BLOCK = """* EN buffer as in the core, EN pin tied high
REN vdd en 1k
XEN_INV enb en vdd 0 sg13g2_inv_1
XEN_BUF eni enb vdd 0 sg13g2_inv_2

* bias with ammeters on the comparator branches
XBIAS vdd 0 eni enb ota_bias cmp_bias slope_bias trim_bias vstart cgm_bias
VICMP cmp_load cmp_bias 0
VITRIM trim_load trim_bias 0

* The operating point has a second solution with the bias off. These guesses lead ngspice to the
* running one, and every run is checked for it.
.nodeset v(xbias.gp)={vdd-0.58} v(xbias.gn)=0.2 v(xbias.sense)={vdd} v(xbias.kick)=0
"""

SLOPE_BLOCK = """* slope array, its output ramp_bias into the ramp integrator
""" + SLOPE_PINS + """XSLOPE vdd 0 slope_bias s0 s1 s2 s3 s4 s5 ramp_bias slope_idac
"""

# Decks whose ramp is a source load the bias's other outputs with their first devices only: IB_OTA
# with a copy of ramp_ota's bias diode and IB_SLOPE with one of the slope array's diode. The
# comparator's branch is its own cascoded output and does not see them. The ramp integrator held in
# reset (48 devices with the OTA extracted) was here before the slope array, and with it about a
# third of the trim samples stopped once with a time step too small.
BIAS_LOADS = f"""* first devices of the ramp integrator's and the slope array's bias inputs
XOTA_LOAD ota_bias ota_bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XSLOPE_DIODE slope_bias slope_bias vdd vdd sg13_lv_pmos {slope_idac.finger_device(slope_idac.DIODE_UNITS)}
"""


def pin_sources(code):
    """VCODE holds the code as a voltage, and each pin follows its bit of it, so a DC sweep can step the code."""
    code_pins(code)
    lines = [f"VCODE code 0 {code}"]
    for bit in range(6):
        lines.append(f"BT{bit} t{bit} 0 V={{vdd}}*(floor(v(code)/{2 ** bit}+0.001)-2*floor(v(code)/{2 ** (bit + 1)}+0.001))")
    return "\n".join(lines)


def deck(header, netlist, cells, code, ramp_start, ramp_stop, duration, control, vin=VIN):
    sources = pin_sources(code)
    return f"""comparator trim run
.include {header}
.include {netlist}
.include {cells}

VDD vdd 0 {{vdd}}
{sources}

{BIAS_BLOCK}
{BIAS_LOADS}
VRAMP ramp 0 pwl(0 {ramp_start:.6f} {duration:.4e} {ramp_stop:.6f})
RINP ramp inp 1k
VVIN vin 0 {vin}
RINN vin inn 1k
VCLK clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY:.3e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.4e} {CLOCK_PERIOD:.3e})
RCLK clksrc clk 1k

XPRE vdd 0 inp inn outp outn cmp_load enb cmp_preamp
XDAC vdd 0 trim_load t0 t1 t2 t3 t4 t5 outp outn trim_idac
XLAT vdd 0 outp outn cmp_load clk out cmp_latch

.control
{control}
echo trim run done
.endc
.end
"""


BIAS_VECTORS = "v(vstart) i(vicmp) i(vitrim)"
SWEEP_VECTORS = f"v(inp)-v(inn) v(outp) v(outn) {BIAS_VECTORS}"


def dc_control(codes, span=DC_SPAN, step=DC_STEP, vin=VIN, prefix="dc"):
    lines = [f"alter vvin dc = {vin:g}"]
    for code in codes:
        code_pins(code)
        lines.append(f"alter vcode dc = {code}")
        lines.append(f"dc vramp {vin - span:.6f} {vin + span:.6f} {step:.6e}")
        lines.append(f"wrdata {prefix}_{code}.dat {SWEEP_VECTORS}")
    return "\n".join(lines)


def all_codes_control(span=DC_SPAN, step=DC_STEP, vin=VIN):
    """One nested DC sweep, the input difference inside and VCODE from 0 to 63 outside.

    Each code's sweep then starts from the last solution instead of a new operating point.
    """
    return "\n".join([f"alter vvin dc = {vin:g}",
                      f"dc vramp {vin - span:.6f} {vin + span:.6f} {step:.6e} vcode 0 63 1",
                      f"wrdata sweep.dat {SWEEP_VECTORS}"])


def split_sweep(path, points=int(round(2 * DC_SPAN / DC_STEP)) + 1):
    """The nested sweep's table as one block of columns for each code 0 to 63."""
    columns = table(path, 6)
    if len(columns[0]) != 64 * points:
        raise TrimError(f"{path.name}: {len(columns[0])} rows, expected 64 sweeps of {points}")
    first = columns[0][:points]
    blocks = {}
    for code in range(64):
        rows = slice(code * points, (code + 1) * points)
        if any(abs(x - y) > 1e-9 for x, y in zip(columns[0][rows], first)):
            raise TrimError(f"{path.name}: the sweep of code {code} does not repeat the first one's inputs")
        blocks[code] = [column[rows] for column in columns[1:]]
    return blocks


def tran_control(duration, name, vin=VIN):
    return "\n".join([
        f"dc vramp {vin - DC_SPAN:.6f} {vin + DC_SPAN:.6f} {DC_STEP:.6e}",
        f"wrdata {name}_dc.dat {SWEEP_VECTORS}",
        f"tran 1n {duration:.4e}",
        f"wrdata {name}.dat v(inp)-v(inn) v(out) {BIAS_VECTORS}",
    ])


# runs

# A transient of the extracted comparator now and then stops with a time step too small in a
# steady stretch (3 to 5 of 16 trim samples, each at one instant, every node flat before it), and
# the same deck runs through at a tighter reltol, a 0.5 ns step limit or trtol 1. Such a run is
# rerun once at RETRY_RELTOL; a second stop fails.
STALL = "Timestep too small"
RETRY_RELTOL = 5e-5


def with_option(text, option):
    """The deck with an option line ahead of its .control block, or of .end without one."""
    lines = text.splitlines()
    for anchor in (".control", ".end"):
        found = [index for index, line in enumerate(lines) if line.strip().lower() == anchor]
        if found:
            lines.insert(found[0], option)
            return "\n".join(lines) + "\n"
    raise TrimError("the deck has neither .control nor .end")


def run_ngspice(folder, name, text, outputs, marker="trim run done"):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 and STALL in log:
        (folder / f"{name}_stalled.log").write_text(log)
        print(f"{name}: time step too small, rerun once at reltol {RETRY_RELTOL:g}", file=sys.stderr)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        path.write_text(with_option(text, f".option reltol={RETRY_RELTOL:g}"))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode} on {name}")
    check_log(log, marker)


def read_sweep(path):
    """Balance point of one DC sweep file, refused when the bias was off anywhere in it."""
    _, inputs, outp, outn, vstart, ib_cmp, ib_trim = table(path, 6)
    check_bias(vstart, ib_cmp, ib_trim, path.name)
    return balance_point(inputs, outp, outn)


def sweep_codes(folder, header, netlist, cells):
    """Balance point of every code; a code whose outputs never cross is left out."""
    text = deck(header, netlist, cells, UNTRIMMED_CODE, VIN, VIN, 1e-6, all_codes_control())
    run_ngspice(folder, "sweep", text, ["sweep.dat"])
    blocks = split_sweep(folder / "sweep.dat")
    offsets = {}
    for code in all_codes():
        inputs, outp, outn, vstart, ib_cmp, ib_trim = blocks[code]
        check_bias(vstart, ib_cmp, ib_trim, f"sweep.dat, code {code}")
        try:
            offsets[code] = balance_point(inputs, outp, outn)
        except NoCrossing:
            pass
    if UNTRIMMED_CODE not in offsets:
        raise TrimError("the untrimmed code has no balance point within the sweep")
    return offsets


def clocked_offset(folder, header, netlist, cells, vdd, code, center, half_width, step, expected_dc, vin=VIN):
    count = int(round(2 * half_width / step)) + 1
    lead = 2
    duration = CLOCK_DELAY + (count + lead) * CLOCK_PERIOD
    slope = step / CLOCK_PERIOD
    start = vin + center - half_width - lead * step - slope * CLOCK_DELAY
    stop = start + slope * duration
    name = f"tran_{code}" if vin == VIN else f"tran_{code}_{vin * 1e3:.0f}mv"
    text = deck(header, netlist, cells, code, start, stop, duration, tran_control(duration, name, vin), vin)
    run_ngspice(folder, name, text, [f"{name}_dc.dat", f"{name}.dat"])

    dc_here = read_sweep(folder / f"{name}_dc.dat")
    if abs(dc_here - expected_dc) > DC_AGREEMENT:
        raise TrimError(f"code {code}: DC balance {dc_here * 1e3:.3f} mV in the clocked deck, "
                        f"{expected_dc * 1e3:.3f} mV in the sweep, so the mismatch draws differ")

    path = folder / f"{name}.dat"
    times, inputs, out, vstart, ib_cmp, ib_trim = table(path, 5)
    if times[-1] < duration * 0.999:
        raise TrimError(f"{path.name} ends at {times[-1]:.4g} s, before {duration:.4g} s")
    check_bias(vstart, ib_cmp, ib_trim, path.name)
    edges = clock_edges(count + lead)[lead:]
    edge_inputs = [interpolate(times, inputs, edge) for edge in edges]
    bits = decisions(times, out, edges, vdd, CLOCK_PERIOD - 1e-9)
    return flip_offset(edge_inputs, bits)


def search_window(folder, header, netlist, cells, vdd, code, predicted, expected_dc, vin=VIN,
                  half_width=RAMP_HALF_WIDTH):
    """Clocked offset of one code with VIN at vin.

    When the flip falls outside the fine window, a coarse ramp beside it finds the flip and a fine
    window around that gives the figure.
    """
    try:
        return clocked_offset(folder, header, netlist, cells, vdd, code, predicted, half_width,
                              RAMP_STEP, expected_dc, vin)
    except WindowMiss as miss:
        center = predicted + miss.direction * (WIDE_HALF_WIDTH + half_width)
        coarse = clocked_offset(folder, header, netlist, cells, vdd, code, center, WIDE_HALF_WIDTH,
                                WIDE_STEP, expected_dc, vin)
    return clocked_offset(folder, header, netlist, cells, vdd, code, coarse, max(RAMP_HALF_WIDTH, 2 * WIDE_STEP),
                          RAMP_STEP, expected_dc, vin)


def located_offset(folder, header, netlist, cells, vdd, code, predicted, expected_dc):
    """Clocked offset of a code whose latch share is not known yet.

    A coarse ramp about the DC prediction finds the flip, or a wide one beside it when it misses,
    and a fine window about that flip gives the figure at the fine step.
    """
    try:
        coarse = clocked_offset(folder, header, netlist, cells, vdd, code, predicted, COARSE_HALF_WIDTH,
                                COARSE_STEP, expected_dc)
        step = COARSE_STEP
    except WindowMiss as miss:
        center = predicted + miss.direction * (WIDE_HALF_WIDTH + COARSE_HALF_WIDTH)
        coarse = clocked_offset(folder, header, netlist, cells, vdd, code, center, WIDE_HALF_WIDTH, WIDE_STEP,
                                expected_dc)
        step = WIDE_STEP
    return search_window(folder, header, netlist, cells, vdd, code, coarse, expected_dc,
                         half_width=max(LEVEL_HALF_WIDTH, 2 * step))


def level_offset(folder, header, netlist, cells, vdd, code, vin, dc_at_vin, latch_share):
    """Clocked offset of the chosen code with VIN at another level of the input range.

    One run sweeps the code at VIN, which must give the balance point of the first sweep (the same
    mismatch draw), and at vin; the clocked search then starts from the balance point at vin plus the
    latch share found at VIN.
    """
    tag = f"{vin * 1e3:.0f}mv"
    control = "\n".join([dc_control([code], prefix=f"check_{tag}"),
                          dc_control([code], vin=vin, prefix=f"level_{tag}")])
    run_ngspice(folder, f"level_{tag}", deck(header, netlist, cells, code, vin, vin, 1e-6, control, vin),
                [f"check_{tag}_{code}.dat", f"level_{tag}_{code}.dat"])
    again = read_sweep(folder / f"check_{tag}_{code}.dat")
    if abs(again - dc_at_vin) > DC_AGREEMENT:
        raise TrimError(f"code {code}: DC balance {again * 1e3:.3f} mV in the level run, "
                        f"{dc_at_vin * 1e3:.3f} mV in the sweep, so the mismatch draws differ")
    balance = read_sweep(folder / f"level_{tag}_{code}.dat")
    return search_window(folder, header, netlist, cells, vdd, code, balance + latch_share, balance, vin,
                         LEVEL_HALF_WIDTH)


def worst(offsets):
    """The offset of largest magnitude; on a tie, the first."""
    if not offsets:
        raise TrimError("no offsets to judge")
    values = list(offsets)
    if not all(value == value for value in values):
        raise TrimError("an offset is not a number")
    return max(values, key=abs)


def environment():
    """signoff's variables for a command bench: deck header, netlist, run folder and supply."""
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    return header, netlist, folder, float(os.environ["SIGNOFF_VDD"])


def main():
    try:
        header, netlist, folder, vdd = environment()
    except (KeyError, ValueError) as error:
        print(f"trim: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        cells = standard_cells()
        dc_offsets = sweep_codes(folder, header, netlist, cells)
        before = located_offset(folder, header, netlist, cells, vdd, UNTRIMMED_CODE,
                                dc_offsets[UNTRIMMED_CODE], dc_offsets[UNTRIMMED_CODE])
        latch_share = before - dc_offsets[UNTRIMMED_CODE]

        measured = {UNTRIMMED_CODE: before}
        for _ in range(MAX_CHECKS):
            if abs(best_measured(measured)[1]) <= GOOD_ENOUGH:
                break
            code = choose_code(dc_offsets, latch_share)
            if code in measured:
                break
            measured[code] = search_window(folder, header, netlist, cells, vdd, code,
                                           dc_offsets[code] + latch_share, dc_offsets[code],
                                           half_width=LEVEL_HALF_WIDTH)
            latch_share = measured[code] - dc_offsets[code]
        code, after = best_measured(measured)
        latch_share = after - dc_offsets[code]
        levels = {level: level_offset(folder, header, netlist, cells, vdd, code, level, dc_offsets[code], latch_share)
                  for level in RANGE_LEVELS}
        range_worst = worst([after, *levels.values()])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    step = (dc_offsets.get(63, float("nan")) - dc_offsets.get(31, float("nan"))) / 62
    print(f"offset_before_mv = {before * 1e3:.4f}")
    print(f"offset_after_mv = {after * 1e3:.4f}")
    for level, offset in levels.items():
        print(f"offset_{level * 1e3:.0f}mv_mv = {offset * 1e3:.4f}")
    print(f"offset_worst_mv = {range_worst * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
