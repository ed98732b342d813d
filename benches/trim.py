"""Comparator offset trim of one mismatch sample, found from the pins as a test floor finds it.

With both comparator inputs on VIN through the test-mode switch, the tester's search (trim_search.sv
in d_cosim) steps the TRIM pins on the latch's decisions alone, in one transient. The found code's
offset is then measured at 0.30 V and at both ends of the input range, by a search of the ramp
input's step on the same decisions, and the code is held at the cold and hot ends of the operating
range, where each lag is the comparator's delay plus the offset over the trimmed slope.
"""

import math
import sys

import harness
import pin_search
from harness import BenchError

VIN = 0.3
RANGE_LEVELS = (0.15, 0.40)
UNTRIMMED_CODE = 0

# held ends: temperature, supply and the slope that the SLOPE trim gives there (V a count)
HELD = {"cold": (0.0, 1.08, 1.24e-3), "hot": (85.0, 1.32, 1.30e-3)}
HELD_LEVELS = (0.15, 0.40)

# The delay at each held end, in counts, lies inside these bounds; the held_delay bench measures
# it on the nominal part by the lag routine, and its row holds these numbers.
DELAY_BOUNDS = {"cold": (0.22, 0.34), "hot": (0.22, 0.34)}

# TRIM search: a decision three rising edges after the pins change, from the strobe 2.5 periods on
SEARCH_WAIT = 3
DECISIONS = 6
SEARCH_START = 45e-9
SEARCH_IMAGE = harness.ROOT / "build" / "trim_search.vvp"

# offset search: the ramp input stepped about a centre, -128 to 126 steps (127 when none read high),
# a decision on the edge after each step; a window that misses is searched again wide about zero,
# then fine about the flip
OFFSET_LOW = -128
OFFSET_HIGH = 127
OFFSET_BITS = 9
OFFSET_WAIT = 1
OFFSET_DECISIONS = 8
FINE_STEP = 25e-6
WIDE_STEP = 200e-6
# the untrimmed offset is first looked for where the found setting puts it
STEP_GUESS = 0.5e-3
OFFSET_IMAGE = harness.ROOT / "build" / "offset_search.vvp"

# VIN behind 1 kohm for the offsets, which are static; the held delay sees the pixel column, as the
# conversion does, and its 40 ns time constant would also hold up a search's steps
TRIM_SOURCE = (1e3, 0.0)
COLUMN_SOURCE = (20e3, 2e-12)

MARKER = "trim run done"


# search records

def rising_edges(times, wave, vdd):
    """Instants at which a waveform rises through half the supply."""
    edges = []
    for k in range(1, len(times)):
        low, high = wave[k - 1], wave[k]
        if low < 0.5 * vdd <= high:
            edges.append(times[k - 1] + (times[k] - times[k - 1]) * (0.5 * vdd - low) / (high - low))
    return edges


def logic_levels(times, waves, time, vdd):
    """Logic level of each waveform at one instant; a level between 20 and 80 % of the supply fails."""
    bits = []
    for wave in waves:
        level = harness.interpolate(times, wave, time)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"{level:.3f} V at {time * 1e9:.1f} ns is not a logic level")
        bits.append(1 if level > 0.5 * vdd else 0)
    return bits


def unsigned(bits):
    """Value of bits given LSB first."""
    return sum(bit << position for position, bit in enumerate(bits))


def signed(bits):
    """Two's complement value of bits given LSB first."""
    value = unsigned(bits)
    return value - (1 << len(bits)) if bits[-1] else value


def search_steps(times, clock, word, decision, vdd, value, start, wait, count):
    """(setting, decision) at each of a search's read edges, read just before the edge.

    word holds the setting's waveforms, LSB first, and value turns their levels into a setting. The
    tester counts rising CLK edges from the first one after start, and reads on every wait-th.
    """
    edges = [edge for edge in rising_edges(times, clock, vdd) if edge > start]
    reads = edges[wait - 1::wait][:count]
    if len(reads) < count:
        raise BenchError(f"the run holds {len(reads)} read edges, not the search's {count}")
    steps = []
    for edge in reads:
        setting = value(logic_levels(times, word, edge - 1e-9, vdd))
        bit, = logic_levels(times, [decision], edge - 1e-9, vdd)
        steps.append((setting, bit))
    return steps


def replayed(steps, low, high, final):
    """The setting that the record gives, which the tester's own result must equal."""
    try:
        setting = pin_search.replay(steps, low, high)
    except pin_search.SearchError as error:
        raise BenchError(f"search record: {error}") from None
    if final != setting:
        raise BenchError(f"the tester ended on {final}, the record on {setting}")
    return setting


# decks

def comparator_deck(header, netlist, cells, control, vin, source=TRIM_SOURCE, code=None, test_mode=False,
                    ramp=None, window=(0.0, FINE_STEP), temperature=None, supply=None,
                    title="comparator trim run"):
    """The comparator as in the core, biased by cgm_bias and clocked through the core's clock gate.

    With code the TRIM pins hold it, and without it the tester's TRIM search drives them. ramp is
    (start, stop, duration) of an ideal ramp into the switch's RAMP input; without it, the offset
    search steps that input about VIN plus window's centre, window's step a setting. Every deck holds the same devices in the same order, so a
    sample keeps its mismatch draw from run to run.
    """
    resistance, capacitance = source
    lines = [title, f".include {header}", f".include {netlist}", f".include {cells}",
             f".include {harness.ROOT / 'spice' / 'cmp_inmux.spice'}"]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    if supply is not None:
        lines.append(f".param vdd={supply:g}")
    lines += ["", "VDD vdd 0 {vdd}", "", harness.BIAS_BLOCK, harness.BIAS_LOADS]
    lines += [
        "* clock pin and the core's clock gate",
        f"VCLK clk_drive 0 pulse(0 {{vdd}} {harness.CLOCK_DELAY:.4e} {harness.CLOCK_EDGE:.4e} {harness.CLOCK_EDGE:.4e} "
        f"{harness.CLOCK_PERIOD / 2 - harness.CLOCK_EDGE:.4e} {harness.CLOCK_PERIOD:.4e})",
        "RCLK clk_drive clk 100",
        "XCLK_GATE clkb clk eni vdd 0 sg13g2_nand2_1",
        "XCLK_INV clki clkb vdd 0 sg13g2_inv_2",
        "XCLK_OUT clko clki vdd 0 sg13g2_buf_1",
        "XCLK_LATCH clkl clki enb vdd 0 sg13g2_nor2_1",
        "Cw_clkl clkl 0 5f",
        "",
        "* inputs, and the test-mode switch in front of the preamp",
    ]
    if ramp:
        start, stop, duration = ramp
        lines.append(f"VRAMP ramp_drive 0 pwl(0 {start:.7f} {duration:.5e} {stop:.7f})")
    else:
        weights = " + ".join(f"{1 << bit}*v(s{bit})" for bit in range(OFFSET_BITS - 1))
        center, step = window
        lines.append(f"BRAMP ramp_drive 0 V={vin + center:.7f} + {step:g}*({weights} - {1 << (OFFSET_BITS - 1)}*v(s{OFFSET_BITS - 1}))/{{vdd}}")
    lines += [
        "RRAMP ramp_drive ramp 1k",
        "Cw_ramp ramp 0 15f",
        f"VVIN vin_drive 0 {vin:g}",
        f"RVIN vin_drive vin {resistance:g}",
    ]
    if capacitance:
        lines.append(f"CVIN vin 0 {capacitance:g}")
    lines += [
        "Cw_vin vin 0 5f",
        f"VSEL sel 0 {'{vdd}' if test_mode else 0}",
        f"VSELB selb 0 {0 if test_mode else '{vdd}'}",
        "XMUX vdd 0 ramp vin sel selb inp cmp_inmux",
        "",
        "* comparator",
        "XPRE vdd 0 inp vin outp outn cmp_load enb cmp_preamp",
        "XDAC vdd 0 trim_load t0 t1 t2 t3 t4 t5 outp outn trim_idac",
        "XLAT vdd 0 outp outn cmp_load clkl decide cmp_latch",
        "XCMP_BUF cmp decide vdd 0 sg13g2_buf_1",
        "Cw_outp outp 0 1f",
        "Cw_outn outn 0 1f",
        "",
        "* testers on the clock pin and the comparator's output",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        f"VRUN run 0 pwl(0 0 {SEARCH_START:.4e} 0 {SEARCH_START + harness.CLOCK_EDGE:.4e} {{vdd}})",
        "Ain [clk run cmp] [dclk drun dcmp] to_logic",
    ]
    if code is None:
        lines += [
            f'.model trim_tester d_cosim simulation="ivlng" sim_args=["{SEARCH_IMAGE}"]',
            "Atrim [dcmp drun dclk] [dnone ddone dt5 dt4 dt3 dt2 dt1 dt0] trim_tester",
            "Atrim_out [dt0 dt1 dt2 dt3 dt4 dt5 ddone dnone] [t0 t1 t2 t3 t4 t5 done none] from_logic",
        ]
    else:
        lines.append(harness.pin_sources(code))
    if not ramp:
        bits = range(OFFSET_BITS)
        lines += [
            f'.model offset_tester d_cosim simulation="ivlng" sim_args=["{OFFSET_IMAGE}"]',
            f"Aoffset [dcmp drun dclk] [ddone {' '.join(f'ds{bit}' for bit in reversed(bits))}] offset_tester",
            f"Aoffset_out [{' '.join(f'ds{bit}' for bit in bits)} ddone] [{' '.join(f's{bit}' for bit in bits)} done] from_logic",
        ]
    lines += ["", ".control", "set num_threads=1", control, f"echo {MARKER}", ".endc", ".end", ""]
    return "\n".join(lines)


BIAS_VECTORS = harness.BIAS_VECTORS
PIN_VECTORS = " ".join(f"v(t{bit})" for bit in range(6))
STEP_VECTORS = " ".join(f"v(s{bit})" for bit in range(OFFSET_BITS))


# runs

class Sample:
    """One mismatch sample's comparator on the trim floor and at the held ends."""

    def __init__(self, folder, header, netlist, cells, vdd):
        self.folder, self.header, self.netlist, self.cells, self.vdd = folder, header, netlist, cells, vdd

    def run(self, name, text, duration, vectors):
        for image in (SEARCH_IMAGE, OFFSET_IMAGE):
            if not image.is_file():
                raise BenchError(f"missing {image}; make rtl builds it")
        harness.run_ngspice(self.folder, name, text, [f"{name}.dat"], MARKER)
        table = harness.table(self.folder / f"{name}.dat", vectors)
        if table[0][-1] < duration * 0.999:
            raise BenchError(f"{name}.dat ends at {table[0][-1]:.4g} s, before {duration:.4g} s")
        harness.check_bias(*table[-3:], f"{name}.dat")
        return table

    def search(self):
        """Setting found by the tester's TRIM search with both inputs on VIN at 0.30 V."""
        duration = SEARCH_START + (SEARCH_WAIT * DECISIONS + 2) * harness.CLOCK_PERIOD + harness.CLOCK_DELAY
        control = f"tran 1n {duration:.4e}\nwrdata search.dat v(clk) {PIN_VECTORS} v(cmp) v(done) v(none) {BIAS_VECTORS}"
        text = comparator_deck(self.header, self.netlist, self.cells, control, VIN, test_mode=True, ramp=(VIN, VIN, duration))
        times, clock, *rest = self.run("search", text, duration, 13)
        pins, decision, done, none = rest[:6], rest[6], rest[7], rest[8]

        def setting(bits):
            return pin_search.trim_setting(unsigned(bits))

        steps = search_steps(times, clock, pins, decision, self.vdd, setting, SEARCH_START, SEARCH_WAIT, DECISIONS)
        done_level, none_level = logic_levels(times, [done, none], times[-1], self.vdd)
        if not done_level:
            raise BenchError("the TRIM search did not finish")
        final = pin_search.TRIM_HIGH if none_level else setting(logic_levels(times, pins, times[-1], self.vdd))
        return replayed(steps, pin_search.TRIM_LOW, pin_search.TRIM_HIGH, final)

    def ramp(self, name, vin, code, source, start, slope, strobes, step, temperature=None, supply=None):
        """Decisions at the strobes for an ideal ramp from start rising at slope (V/s), max step `step`."""
        duration = strobes[-1] + harness.CLOCK_PERIOD / 2 + 1e-9
        control = f"tran {step:.3e} {duration:.5e}\nwrdata {name}.dat v(cmp) {BIAS_VECTORS}"
        text = comparator_deck(self.header, self.netlist, self.cells, control, vin, source, code,
                               ramp=(start, start + slope * duration, duration), temperature=temperature,
                               supply=supply)
        times, out, *_ = self.run(name, text, duration, 4)
        return harness.decisions(times, out, strobes, supply or self.vdd, harness.CLOCK_PERIOD / 2)

    def window(self, name, vin, code, center, step, source, temperature, supply):
        """Setting (-128 to 128) found by one offset search about center, step volts a setting."""
        vdd = supply or self.vdd
        duration = SEARCH_START + (OFFSET_WAIT * OFFSET_DECISIONS + 2) * harness.CLOCK_PERIOD + harness.CLOCK_DELAY
        control = f"tran 1n {duration:.4e}\nwrdata {name}.dat v(clk) {STEP_VECTORS} v(cmp) v(done) {BIAS_VECTORS}"
        text = comparator_deck(self.header, self.netlist, self.cells, control, vin, source, code,
                               window=(center, step), temperature=temperature, supply=supply)
        times, clock, *rest = self.run(name, text, duration, 4 + OFFSET_BITS + 2)
        word, decision, done = rest[:OFFSET_BITS], rest[OFFSET_BITS], rest[OFFSET_BITS + 1]
        steps = search_steps(times, clock, word, decision, vdd, signed, SEARCH_START, OFFSET_WAIT, OFFSET_DECISIONS)
        if logic_levels(times, [done], times[-1], vdd) != [1]:
            raise BenchError(f"{name}: the offset search did not finish")
        return replayed(steps, OFFSET_LOW, OFFSET_HIGH, signed(logic_levels(times, word, times[-1], vdd)))

    def offset(self, name, vin, code, guess, source=TRIM_SOURCE, temperature=None, supply=None):
        """Offset of a code, positive when the comparator reads late.

        A fine search about guess gives it; when its window misses, a wide search about zero and a
        fine one about its flip follow.
        """
        held = (source, temperature, supply)
        step = FINE_STEP
        setting = self.window(name, vin, code, guess, step, *held)
        if inside(setting):
            return flip(guess, step, setting)
        wide = self.window(f"{name}_wide", vin, code, 0.0, WIDE_STEP, *held)
        if not inside(wide):
            raise BenchError(f"{name}: the offset lies outside +-{OFFSET_HIGH * WIDE_STEP * 1e3:.1f} mV")
        center = flip(0.0, WIDE_STEP, wide)
        setting = self.window(f"{name}_again", vin, code, center, step, *held)
        if not inside(setting):
            raise BenchError(f"{name}: the fine search about the wide one's flip missed it")
        return flip(center, step, setting)


def search_code(folder, header, netlist, cells, vdd):
    """TRIM code that the tester's search finds for the part in the netlist, VIN at 0.30 V."""
    setting = Sample(folder, header, netlist, cells, vdd).search()
    if setting == pin_search.TRIM_HIGH:
        raise BenchError("no TRIM code reads early, so the offset lies outside the trim range")
    return pin_search.trim_pins(setting)


def inside(setting):
    """True when a search ended inside its window, not on either end."""
    return OFFSET_LOW < setting < OFFSET_HIGH


def flip(center, step, setting):
    """Input difference at the flip, halfway between the lowest setting that reads high and the one below."""
    return center + (setting - 0.5) * step


def held_lag_bounds(offsets, slope_count, delay_bounds):
    """Lag interval at each input level: the delay's bounds plus that level's offset over the slope."""
    if not slope_count > 0:
        raise BenchError("the slope must be positive")
    low, high = delay_bounds
    if low > high:
        raise BenchError(f"delay bounds {low} to {high} are reversed")
    return {level: (low + offset / slope_count, high + offset / slope_count) for level, offset in offsets.items()}


def worst(values):
    """The value of largest magnitude; on a tie, the first."""
    values = list(values)
    if not values:
        raise BenchError("no values to judge")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a value is not a number")
    return max(values, key=abs)


def main():
    try:
        header, netlist, folder, vdd = harness.environment()
    except (KeyError, ValueError) as error:
        print(f"trim: environment not set: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        cells = harness.standard_cells()
        code = search_code(folder, header, netlist, cells, vdd)
        setting = pin_search.trim_setting(code)
        sample = Sample(folder, header, netlist, cells, vdd)

        before = sample.offset("untrimmed", VIN, UNTRIMMED_CODE, (setting - 0.5) * STEP_GUESS)
        after = sample.offset("trimmed", VIN, code, 0.0)
        levels = {level: sample.offset(f"trimmed_{level * 1e3:.0f}mv", level, code, after) for level in RANGE_LEVELS}
        figures.update(offset_before_mv=before * 1e3, offset_after_mv=after * 1e3)
        for level, offset in levels.items():
            figures[f"offset_{level * 1e3:.0f}mv_mv"] = offset * 1e3
        figures["offset_worst_mv"] = worst([after, *levels.values()]) * 1e3

        ends = []
        for end, (temperature, supply, slope_count) in HELD.items():
            offsets = {level: sample.offset(f"{end}_{level * 1e3:.0f}mv", level, code, levels[level],
                                            temperature=temperature, supply=supply) for level in HELD_LEVELS}
            for level, (low, high) in held_lag_bounds(offsets, slope_count, DELAY_BOUNDS[end]).items():
                figures[f"offset_{end}_{level * 1e3:.0f}mv_mv"] = offsets[level] * 1e3
                ends += [low, high]
        figures["lag_trimmed_worst_counts"] = worst(ends)
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
