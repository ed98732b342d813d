"""Pieces that the comparator and ramp benches share: running ngspice, the bias block, pin sources and
the readings of a clocked decision."""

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
CLOCK_PERIOD = 20e-9
CLOCK_DELAY = 10e-9
CLOCK_EDGE = 100e-12
DC_SPAN = 0.04
DC_STEP = 0.5e-3

# bias running: design values are VSTART 0.11 V, IB_CMP 5 uA and IB_TRIM 2 uA
VSTART_MIN = 50e-3
IB_CMP_MIN = 2.5e-6
IB_TRIM_MIN = 1e-6
ROOT = Path(__file__).resolve().parents[1]
RAMP_INT = ROOT / "spice" / "ramp_int.spice"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    """A simulation result that is missing, garbled or cannot give a figure."""


class NoCrossing(BenchError):
    """OUTP never crosses OUTN in a DC sweep."""


class BiasOff(BenchError):
    """cgm_bias sits in its off state, or a branch of it is far below its design current."""


class WindowMiss(BenchError):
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


# ngspice output

def table(path, vectors):
    """Columns of a wrdata file (x first), with any fault in the file as a BenchError."""
    try:
        return wrdata.read(path, vectors).columns
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None


def check_log(text, marker="trim run done"):
    """Raise when an ngspice log shows an error or a cut run, or lacks the deck's closing marker."""
    patterns = [r"^\s*error", r"timestep too small", r"simulation\(s\) aborted", r"no such vector",
                r"cannot open", r"fatal"]
    for pattern in patterns:
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
            raise BenchError(f"ngspice log: {line.strip()}")
    if marker not in text:
        raise BenchError("ngspice log ends before the run finished")


# figures

def balance_point(inputs, outp, outn):
    """Input difference at which OUTP crosses OUTN, by linear interpolation.

    OUTP - OUTN must rise with the input, and the first crossing is taken.
    """
    if not len(inputs) == len(outp) == len(outn) or len(inputs) < 2:
        raise BenchError("sweep vectors of unequal or too short length")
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
        raise BenchError("bias vectors of unequal or zero length")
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
        raise BenchError(f"time {time:.4g} s outside the waveform")
    k = bisect.bisect_right(times, time)
    if k >= len(times):
        return values[-1]
    t0, t1 = times[k - 1], times[k]
    if t1 == t0:
        return values[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (time - t0) / (t1 - t0)


def decisions(times, out, edges, vdd, settle):
    """OUT level (0 or 1) read `settle` seconds after each rising edge."""
    bits = []
    for edge in edges:
        level = interpolate(times, out, edge + settle)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"OUT at {level:.3f} V, not a logic level, {settle * 1e9:.1f} ns after {edge * 1e9:.1f} ns")
        bits.append(1 if level > 0.5 * vdd else 0)
    return bits


def flip_offset(inputs, bits):
    """Offset from decisions on a rising input, each bit high when the input was judged positive.

    The flip lies between the last low decision and the edge after it, and the midpoint of the two
    inputs is returned. A window with no low or no high decision raises WindowMiss.
    """
    if len(inputs) != len(bits) or not bits:
        raise BenchError("inputs and decisions of unequal length")
    if any(b - a <= 0 for a, b in zip(inputs, inputs[1:])):
        raise BenchError("ramp inputs are not rising")
    if all(bits):
        raise WindowMiss("comparator high over the whole window", -1)
    last_low = max(k for k, bit in enumerate(bits) if bit == 0)
    if last_low == len(bits) - 1:
        raise WindowMiss("comparator low over the whole window", +1)
    return 0.5 * (inputs[last_low] + inputs[last_low + 1])


# decks

def standard_cells():
    """The kit's standard-cell netlist, which holds the EN buffer's inverters."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the EN buffer's standard cells can't be found")
    path = Path(root) / STANDARD_CELLS
    if not path.is_file():
        raise BenchError(f"missing {path}")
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


BIAS_VECTORS = "v(vstart) i(vicmp) i(vitrim)"
SWEEP_VECTORS = f"v(inp)-v(vin) v(outp) v(outn) {BIAS_VECTORS}"


def dc_control(codes, vin, span=DC_SPAN, step=DC_STEP, prefix="dc"):
    lines = [f"alter vvin dc = {vin:g}"]
    for code in codes:
        code_pins(code)
        lines.append(f"alter vcode dc = {code}")
        lines.append(f"dc vramp {vin - span:.6f} {vin + span:.6f} {step:.6e}")
        lines.append(f"wrdata {prefix}_{code}.dat {SWEEP_VECTORS}")
    return "\n".join(lines)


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
    raise BenchError("the deck has neither .control nor .end")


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
        raise BenchError(f"ngspice exited with {result.returncode} on {name}")
    check_log(log, marker)


def read_sweep(path):
    """Balance point of one DC sweep file, refused when the bias was off anywhere in it."""
    _, inputs, outp, outn, vstart, ib_cmp, ib_trim = table(path, 6)
    check_bias(vstart, ib_cmp, ib_trim, path.name)
    return balance_point(inputs, outp, outn)


def environment():
    """signoff's variables for a command bench: deck header, netlist, run folder and supply."""
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    return header, netlist, folder, float(os.environ["SIGNOFF_VDD"])
