#!/usr/bin/env python3
"""Behavioural model from block runs at one corner, held to the code of the core's own comparator."""

import math
import os
import sys
from pathlib import Path

import numpy as np

import crossing
import harness
import lag
import macro_run
import trim
import wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import ssadc8_model as model  # noqa: E402

CLOCK_PERIOD = 20e-9
CLOCK_DELAY = 10e-9
CLOCK_EDGE = 100e-12
RESET_COUNTS = 10
# The logic's bridges drop RST 1.3 ns after the release edge (conversion bench, typical), and the
# ramp run drives it the same way so that t_d matches.
RST_DELAY = 1.3e-9
END_COUNTS = 257

# the conversion row's case, and the ends of the input range
VIN = 0.39
RANGE_LEVELS = (0.15, 0.40)
RESIDUAL_COUNTS = (0, 2, 5, 20, 128, 250)
LOW_LAG_RUNS = 4
TRIM_CODES = (0, 31, 63)

# noise band, from about 200 conversions to far past every pole
NOISE_BAND = (1e3, 10e9)
NOISE_POINTS = 20
# poly resistor check: current noise at the top of a short sweep against 4kT/R
RESISTOR_VOLTS = 0.1
RESISTOR_BAND = (1e3, 1e6)
RESISTOR_RATIO = (0.8, 1.25)

RAMP_INT = ROOT / "spice" / "ramp_int.spice"
CORE = ROOT / "spice" / "ssadc8_core.spice"
MARKER = "model run done"


class BenchError(Exception):
    """A block run or the ramp run that gives no usable figure."""


def table(path, vectors):
    """Columns of a wrdata file (x first) as arrays."""
    try:
        columns = wrdata.read(path, vectors).columns
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None
    return [np.array(column) for column in columns]


def run(folder, name, text, outputs, marker=MARKER):
    try:
        harness.run_ngspice(folder, name, text, outputs, marker)
    except harness.BenchError as error:
        raise BenchError(str(error)) from None


# ramp run: the core on the conversion bench's pins, without the logic

def ramp_deck(header, netlist, cells):
    fall = CLOCK_DELAY + RESET_COUNTS * CLOCK_PERIOD + RST_DELAY
    duration = CLOCK_DELAY + (RESET_COUNTS + END_COUNTS) * CLOCK_PERIOD
    pins = "\n".join(f"Rt{bit} t{bit} 0 1k" for bit in range(6)) + "\n" + harness.SLOPE_PINS
    return f"""model: ramp with the clocked comparator on it
.include {header}
.include {netlist}
.include {cells}
.include {RAMP_INT}
.include {CORE}

* pins as in the conversion bench, EN high, trim code 0, slope code 58
Vdd vdd 0 {{vdd}}
Vclk clk_drive 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.4e} {CLOCK_PERIOD:.4e})
Rclk clk_drive clk 100
Ren vdd en 1k
Vvin vin_drive 0 {VIN}
Rvin vin_drive vin 20k
Cvin vin 0 2p
{pins}

* RST as the logic drives it: ten counts of reset, then one ramp
Vrst rst 0 pwl(0 {{vdd}} {fall:.5e} {{vdd}} {fall + CLOCK_EDGE:.5e} 0)

Xcore vdd 0 en 0 clk vin t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 s5 rst cmp clko ssadc8_core

* The operating point has a second solution with the bias off. These guesses lead ngspice to the
* running one, and the run is checked for it.
.nodeset v(xcore.xbias.gp)={{vdd-0.58}} v(xcore.xbias.gn)=0.2 v(xcore.xbias.sense)={{vdd}} v(xcore.xbias.kick)=0

.control
set num_threads=1
save clk rst xcore.ramp xcore.vstart cmp
tran 1n {duration:.5e}
wrdata ramp.dat v(clk) v(rst) v(xcore.ramp) v(xcore.vstart) v(cmp)
echo {MARKER}
.endc
.end
"""


def strobe_code(position, cmp, vdd):
    """The code that the logic makes of the comparator's decisions.

    The logic samples CMP on count edge j for strobe j, and the code is one less than the first
    strobe that reads high, 255 when none does.
    """
    edges = np.arange(1, model.STROBES + 1, dtype=float)
    if position[0] > edges[0] or position[-1] < edges[-1]:
        raise BenchError("the run does not cover every count edge")
    levels = np.interp(edges, position, cmp)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise BenchError("CMP lies between logic levels at a count edge")
    high = np.nonzero(levels > 0.5 * vdd)[0]
    return int(high[0]) if len(high) else model.CODES - 1


def read_ramp(path, vdd, period=CLOCK_PERIOD):
    """The model's Ramp, the residuals {count: V}, and the comparator's code and crossing count of a ramp run."""
    time, clk, rst, ramp, vstart, cmp = table(path, 5)
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path.name}: time does not rise")
    if not vstart.min() >= harness.VSTART_MIN:
        raise BenchError(f"{path.name}: VSTART at {vstart.min() * 1e3:.4g} mV, so the bias did not come up")
    try:
        releases = crossing.release_edges(time, clk, rst, vdd / 2)
    except crossing.BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if len(releases) != 1:
        raise BenchError(f"{path.name}: RST was released {len(releases)} times, expected once")
    position = (time - releases[0][0]) / period
    strobes = model.strobe_positions()
    if position[0] > 0 or position[-1] < max(model.STROBES, *RESIDUAL_COUNTS):
        raise BenchError(f"{path.name}: the run does not cover the release and every strobe")

    levels = np.interp(strobes, position, ramp)
    found = model.ramp_from_levels(levels, float(np.interp(0.0, position, ramp)))
    residuals = {count: float(np.interp(count, position, ramp) - found.line(count)) for count in RESIDUAL_COUNTS}
    try:
        code = strobe_code(position, cmp, vdd)
    except BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None
    count, _ = crossing.crossing_count(time, ramp, np.full(time.size, VIN), releases[0][0], period)
    return found, residuals, code, count


# the short ramp run of the range bench: bias and ramp_int alone, no clock

def plain_ramp_duration():
    return lag.RESET_TIME + (END_COUNTS + 1) * CLOCK_PERIOD


def read_plain_ramp(path, period=CLOCK_PERIOD):
    """The model's Ramp from lag.slope_deck() run over every strobe; the release is RST's fall."""
    time, ramp, vstart, ib_cmp, ib_trim = table(path, 4)
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path.name}: time does not rise")
    harness.check_bias(list(vstart), list(ib_cmp), list(ib_trim), path.name)
    position = (time - (lag.RESET_TIME + lag.CLOCK_EDGE / 2)) / period
    if position[0] > 0 or position[-1] < model.strobe_positions()[-1]:
        raise BenchError(f"{path.name}: the run does not cover the release and every strobe")
    levels = np.interp(model.strobe_positions(), position, ramp)
    return model.ramp_from_levels(levels, float(np.interp(0.0, position, ramp)))


# comparator, by the lag bench's routine

def measure_comparator(bench, slope):
    """The model's Comparator (offset and delay, trim code 0) and the lag's resolution in counts.

    The lag runs take the slope of the lag routine's own short ramp at the design code, since the
    ramp run ends last. The delay is what is left of the lag once the offset is taken out at that
    slope, and the model puts the offset back at the ramp run's slope.
    """
    try:
        offset = bench.offset()
        low, high = lag.bisect_lag(lambda target: bench.lag_run(target, slope), CLOCK_PERIOD)
        delay = lag.delay_ns(0.5 * (low + high), offset, slope)
    except (lag.LagError, harness.BenchError) as error:
        raise BenchError(f"comparator: {error}") from None
    return model.Comparator(offset, delay * 1e-9 / CLOCK_PERIOD), 0.5 * (high - low)


# slope code: the array's ends on short plain ramps, and the lag at the lowest code

def measure_slope_array(bench):
    """The model's SlopeArray from the lag routine's slope runs at the design code and at both ends."""
    codes = (0, harness.SLOPE_DESIGN_CODE, model.SLOPE_CODES - 1)
    try:
        slopes = {code: bench.slope(code) for code in codes}
    except (lag.LagError, harness.BenchError) as error:
        raise BenchError(f"slope code: {error}") from None
    design = slopes[harness.SLOPE_DESIGN_CODE]
    return model.SlopeArray({code: slope / design for code, slope in slopes.items()}, harness.SLOPE_DESIGN_CODE), slopes


def measure_low_lag(bench, slope, design_slope):
    """The lag routine's lag (counts) and its resolution on a ramp of the lowest code's slope.

    Its runs lead the crossing by as many strobes as the design slope's runs do (12 at typical),
    not by the same 20 mV, which at under half the slope doubled their length, and they bisect
    LOW_LAG_RUNS times: 0.06 count of resolution against a 0.3 count limit.
    """
    lead = lag.lead_strobes(design_slope)
    try:
        low, high = lag.bisect_lag(lambda target: bench.lag_run(target, slope, lead), CLOCK_PERIOD, LOW_LAG_RUNS)
    except (lag.LagError, harness.BenchError) as error:
        raise BenchError(f"lag at the lowest slope code: {error}") from None
    return 0.5 * (low + high), 0.5 * (high - low)


def slope_code_figures(array, slopes, ramp, comparator, lag_low, resolution):
    """The measured ratios and, at the lowest code, the model's lag against the lag routine's."""
    top = model.SLOPE_CODES - 1
    low_ramp = array.ramp(ramp, 0)
    return {"slope_ratio_low": array.ratio(0), "slope_ratio_high": array.ratio(top),
            "slope_low_mv": slopes[0] * 1e3, "slope_high_mv": slopes[top] * 1e3,
            "lag_low_counts": lag_low, "lag_low_resolution_counts": resolution,
            "lag_low_model_counts": comparator.lag(low_ramp.slope),
            "codes_range_low": model.codes_in_range(low_ramp, *RANGE_LEVELS),
            "codes_range_design": model.codes_in_range(ramp, *RANGE_LEVELS),
            "codes_range_high": model.codes_in_range(array.ramp(ramp, top), *RANGE_LEVELS)}


def measure_trim_step(folder, header, netlist, cells, vdd):
    """Offset move (V) for one magnitude step with T5 set, from DC balance points at VIN."""
    control = harness.dc_control(TRIM_CODES, vin=VIN)
    text = trim.comparator_deck(header, netlist, cells, control, VIN, code=0, ramp=(VIN, VIN, 1e-6),
                                title="comparator trim step")
    try:
        harness.run_ngspice(folder, "trim_step", text, [f"dc_{code}.dat" for code in TRIM_CODES])
        balance = {code: harness.read_sweep(folder / f"dc_{code}.dat") for code in TRIM_CODES}
    except harness.BenchError as error:
        raise BenchError(f"trim step: {error}") from None
    return (balance[63] - balance[31]) / (2 * model.TRIM_MAGNITUDE)


# noise

def noise_sweep(output, source, name):
    first, last = NOISE_BAND
    return f"""noise {output} {source} dec {NOISE_POINTS} {first:g} {last:g}
setplot previous
wrdata {name}.dat onoise_spectrum inoise_spectrum"""


def comparator_noise_deck(header, netlist, cells):
    first, last = RESISTOR_BAND
    return lag.preamble("model: comparator and ramp buffer noise", header, netlist, cells, [RAMP_INT], slope=True) + f"""
.option sparse

* the ramp integrator held in reset, its RST the input of the ramp's noise runs
VRST rst 0 dc {{vdd}} ac 1
XRAMP vdd 0 vstart ota_bias ramp_bias rst enb ramp ramp_int
Cw_ramp ramp 0 15f

* comparator as in the core with both inputs at VIN, latch in its reset phase
VRAMP inp 0 dc {VIN} ac 1
VVIN vin 0 {VIN}
XPRE vdd 0 inp vin outp outn cmp_load enb cmp_preamp
XDAC vdd 0 trim_load 0 0 0 0 0 0 outp outn trim_idac
VCLKL clkl 0 0
XLAT vdd 0 outp outn cmp_load clkl decide cmp_latch
Cw_outp outp 0 1f
Cw_outn outn 0 1f

* one rppd and one rsil alone, their current read through a 1 ohm transresistance
VRT rt_drive 0 dc {RESISTOR_VOLTS} ac 1
XRT_RPPD rt_drive rt_rppd 0 rppd w=0.5u l=96u b=0
VRT_RPPD rt_rppd 0 0
HRT_RPPD rppd_current 0 VRT_RPPD 1
XRT_RSIL rt_drive rt_rsil 0 rsil w=0.5u l=330u b=0
VRT_RSIL rt_rsil 0 0
HRT_RSIL rsil_current 0 VRT_RSIL 1

.control
set num_threads=1
dc vrt {RESISTOR_VOLTS * 0.99:g} {RESISTOR_VOLTS * 1.01:g} {RESISTOR_VOLTS * 0.01:g}
wrdata noise_op.dat {lag.BIAS_VECTORS} i(vrt_rppd) i(vrt_rsil)
{noise_sweep("v(xlat.sp, xlat.sn)", "vramp", "noise_comparator")}
{noise_sweep("v(xramp.sum)", "vrst", "noise_buffer")}
{noise_sweep("v(ramp, xramp.sum)", "vrst", "noise_reset")}
noise v(rppd_current) vrt dec 5 {first:g} {last:g}
setplot previous
wrdata noise_rppd.dat onoise_spectrum
noise v(rsil_current) vrt dec 5 {first:g} {last:g}
setplot previous
wrdata noise_rsil.dat onoise_spectrum
echo {MARKER}
.endc
.end
"""


def current_noise_deck(header, netlist, cells):
    return lag.preamble("model: ramp current noise", header, netlist, cells, [RAMP_INT], slope=True) + f"""
.option sparse

* The integrator is opened with SUM held at VSTART through an ammeter and RAMP on the same source,
* so C_int carries no noise current and the ammeter reads the ramp sink alone.
VRST rst 0 dc 0 ac 1
VSUM sum_hold 0 dc 0.1
VISUM sum_hold sum 0
HSUM sink_current 0 VISUM 1
XRAMP vdd 0 vstart ota_bias ramp_bias rst enb sum_hold sum sum ramp_int_open

* comparator as in the core, for the bias's own loads
VVIN vin 0 {VIN}
XPRE vdd 0 vin vin outp outn cmp_load enb cmp_preamp
XDAC vdd 0 trim_load 0 0 0 0 0 0 outp outn trim_idac

.control
set num_threads=1
op
let hold = v(vstart)
alter vsum dc = hold
dc vrst -1m 1m 1m
wrdata noise_sink_op.dat {lag.BIAS_VECTORS} i(visum) v(sum)
{noise_sweep("v(sink_current)", "vrst", "noise_current")}
echo {MARKER}
.endc
.end
"""


def spectrum(path, vectors=2):
    """Frequency and densities of a noise run, the band checked."""
    columns = table(path, vectors)
    frequency = columns[0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path.name}: the frequencies do not rise")
    if any(np.any(column < 0) for column in columns[1:]):
        raise BenchError(f"{path.name}: a negative noise density")
    return columns


def operating_point(path, vectors):
    """The middle row of a three-point DC sweep, the bias checked."""
    columns = table(path, vectors)
    if len(columns[0]) != 3:
        raise BenchError(f"{path.name}: {len(columns[0])} points, expected 3")
    try:
        harness.check_bias(*(list(column) for column in columns[1:4]), path.name)
    except harness.BenchError as error:
        raise BenchError(str(error)) from None
    return [float(column[1]) for column in columns]


def resistor_ratio(path, volts, current, temperature):
    """The resistor's current noise at the top of its sweep against 4kT/R."""
    _, density = spectrum(path, 1)
    if not current > 0:
        raise BenchError(f"{path.name}: no current through the resistor")
    return float(density[-1] ** 2 / (4 * model.BOLTZMANN * temperature * current / volts))


def read_noise(folder, slope, temperature, period=CLOCK_PERIOD):
    """The model's Noise, C_int and the two resistor ratios."""
    *_, rppd_current, rsil_current = operating_point(folder / "noise_op.dat", 5)
    ratios = {"rppd": resistor_ratio(folder / "noise_rppd.dat", RESISTOR_VOLTS, rppd_current, temperature),
              "rsil": resistor_ratio(folder / "noise_rsil.dat", RESISTOR_VOLTS, rsil_current, temperature)}
    for name, ratio in ratios.items():
        if not RESISTOR_RATIO[0] <= ratio <= RESISTOR_RATIO[1]:
            raise BenchError(f"the {name} resistor's noise is {ratio:.3g} times 4kT/R, so .noise does not see it")

    frequency, output, referred = spectrum(folder / "noise_comparator.dat")
    if np.any(referred <= 0):
        raise BenchError("noise_comparator.dat: no input-referred density")
    gain = output / referred
    sweeps = {}
    for name in ("buffer", "reset", "current"):
        sweeps[name] = spectrum(folder / f"noise_{name}.dat")
        if not np.allclose(sweeps[name][0], frequency, rtol=1e-9):
            raise BenchError(f"noise_{name}.dat: another frequency grid than the comparator's")

    *_, sink, _ = operating_point(folder / "noise_sink_op.dat", 5)
    if not sink > 0:
        raise BenchError("noise_sink_op.dat: the ramp sink draws no current")
    capacitance = sink * period / slope
    noise = model.Noise(
        comparator=model.sampled_noise(frequency, output, gain),
        buffer=model.shaped_noise(frequency, sweeps["buffer"][1], gain),
        reset=math.sqrt(model.band_power(frequency, sweeps["reset"][1])),
        current=model.integrated_current_noise(frequency, sweeps["current"][1], capacitance, model.STROBES * period),
    )
    return noise, capacitance, ratios


# the ramp run beside the block runs

def start_ramp(folder, header, netlist, cells):
    """Start the ramp run as a second ngspice process."""
    try:
        return macro_run.start(folder, "ramp", ramp_deck(header, netlist, cells), ["ramp.dat"], logic=False)
    except macro_run.RunError as error:
        raise BenchError(str(error)) from None


def finish_ramp(folder, process, log, vdd):
    """read_ramp() of the ramp run, once it has ended."""
    try:
        macro_run.finish(folder, "ramp", process, log, MARKER)
    except macro_run.RunError as error:
        raise BenchError(str(error)) from None
    return read_ramp(folder / "ramp.dat", vdd)


# figures

def parameter_figures(ramp, comparator, residuals, resolution, lag_slope):
    found = {
        "v0_mv": ramp.v0 * 1e3,
        "slope_mv": ramp.slope * 1e3,
        "ramp_delay_counts": ramp.delay,
        "offset_mv": comparator.offset * 1e3,
        "delay_ns": comparator.delay * CLOCK_PERIOD * 1e9,
        "lag_counts": comparator.lag(ramp.slope),
        "lag_resolution_counts": resolution,
        "lag_slope_mv": lag_slope * 1e3,
    }
    found |= {f"residual_{count}_mv": value * 1e3 for count, value in residuals.items()}
    return found


def transfer_figures(ramp, comparator):
    """Worst DNL and INL over the full transfer, and over the codes inside the input range."""
    levels = model.transition_levels(ramp, comparator)
    linearity = model.linearity(levels)
    dnl_code, dnl = linearity.worst_dnl()
    inl_code, inl = linearity.worst_inl()
    found = {"lsb_mv": linearity.lsb * 1e3, "dnl_lsb": abs(dnl), "dnl_signed_lsb": dnl, "dnl_code": dnl_code,
             "inl_lsb": abs(inl), "inl_signed_lsb": inl, "inl_code": inl_code}

    inside = (levels >= RANGE_LEVELS[0]) & (levels <= RANGE_LEVELS[1])
    if inside.sum() >= 2:
        found["dnl_range_lsb"] = float(np.abs(linearity.dnl[inside[:-1] & inside[1:]]).max())
        found["inl_range_lsb"] = float(np.abs(linearity.inl[inside]).max())
    return found


def noise_figures(noise, capacitance, ratios):
    return {"noise_mv_rms": noise.total() * 1e3, "noise_comparator_mv": noise.comparator * 1e3,
            "noise_buffer_mv": noise.buffer * 1e3, "noise_reset_mv": noise.reset * 1e3,
            "noise_current_mv": noise.current * 1e3, "c_int_pf": capacitance * 1e12,
            **{f"{name}_noise_ratio": ratio for name, ratio in ratios.items()}}


def main(argv):
    mode = argv[1] if len(argv) > 1 else "full"
    if mode not in ("full", "range") or len(argv) > 2:
        print("usage: model.py [range]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, vdd = harness.environment()
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        print(f"model: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    process = log = None
    found = {}
    try:
        cells = harness.standard_cells()
        if mode == "full":
            process, log = start_ramp(folder, header, netlist, cells)

        if mode == "range":
            # The comparator's lag (under 0.1 count at every corner on the lag bench) is left out,
            # since these codes sit tens of codes inside 1 and 254; the model bench carries it.
            run(folder, "ramp_plain", lag.slope_deck(header, netlist, cells, plain_ramp_duration()), ["slope.dat"],
                lag.MARKER)
            ramp = read_plain_ramp(folder / "slope.dat")
            found |= {"v0_mv": ramp.v0 * 1e3, "slope_mv": ramp.slope * 1e3, "ramp_delay_counts": ramp.delay}
            for level in RANGE_LEVELS:
                found[f"code_{level * 1e3:.0f}mv"] = model.code(ramp, model.Comparator(), level)
        else:
            bench = lag.Bench(folder, header, netlist, cells, vdd)
            array, slopes = measure_slope_array(bench)
            design_slope = slopes[harness.SLOPE_DESIGN_CODE]
            comparator, resolution = measure_comparator(bench, design_slope)
            lag_low, low_resolution = measure_low_lag(bench, slopes[0], design_slope)

            step = measure_trim_step(folder, header, netlist, cells, vdd)
            comparator.trim = model.Trim(step)

            run(folder, "noise_comparator", comparator_noise_deck(header, netlist, cells),
                [f"noise_{name}.dat" for name in ("op", "comparator", "buffer", "reset", "rppd", "rsil")])
            run(folder, "noise_current", current_noise_deck(header, netlist, cells),
                ["noise_sink_op.dat", "noise_current.dat"])

            ramp, residuals, simulated, count = finish_ramp(folder, process, log, vdd)
            process = log = None
            found |= parameter_figures(ramp, comparator, residuals, resolution, design_slope)
            found |= slope_code_figures(array, slopes, ramp, comparator, lag_low, low_resolution)
            found |= {"trim_step_mv": step * 1e3, "trim_range_mv": comparator.trim.range * 1e3}
            found |= noise_figures(*read_noise(folder, ramp.slope, temperature))
            found |= transfer_figures(ramp, comparator)

            predicted = model.code(ramp, comparator, VIN)
            found |= {"code_model": predicted, "code_transistor": simulated, "crossing_transistor": count,
                      "code_err_lsb": abs(predicted - simulated)}
    except (BenchError, model.ModelError, harness.BenchError, lag.LagError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        macro_run.stop(process, log)

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
