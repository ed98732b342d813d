"""Behavioural model of the ssadc8 conversion.

Positions are in counts of the 50 MHz clock from the release edge, the rising edge on which RST
falls. Strobe j (1 to 256) is the falling edge at j - 1/2, and the logic's code is the last strobe
that judged the ramp below VIN, so code = j - 1 for the first high strobe j, and 255 when none was.
"""

from dataclasses import dataclass, field
import math

import numpy as np

STROBES = 256
CODES = 256
FIT_COUNTS = (20, 250)
TRIM_MAGNITUDE = 31
BOLTZMANN = 1.380649e-23
# the ramp current's noise: fine grid points a decade, and periods of 1/t that it covers
FINE_POINTS = 400
OSCILLATIONS = 10


class ModelError(Exception):
    """Parameters that cannot describe a converter."""


def strobe_positions():
    """Strobe instants 1 to 256 in counts from the release edge."""
    return np.arange(1, STROBES + 1) - 0.5


# ramp

@dataclass
class Ramp:
    """V(x) = V0 + s (x - t_d) + r(x), with r taken at the strobe instants."""

    v0: float
    slope: float
    delay: float = 0.0
    residual: list = field(default_factory=lambda: [0.0] * STROBES)

    def __post_init__(self):
        if not self.slope > 0:
            raise ModelError(f"ramp slope {self.slope!r} V a count does not rise")
        if len(self.residual) != STROBES:
            raise ModelError(f"{len(self.residual)} residuals, expected one for each of {STROBES} strobes")
        if not all(math.isfinite(value) for value in [self.v0, self.delay, *self.residual]):
            raise ModelError("a ramp parameter is not a number")

    def line(self, position):
        """The ideal ramp V0 + s (x - t_d), without the residual."""
        return self.v0 + self.slope * (position - self.delay)

    def at_strobe(self, strobe):
        """RAMP at strobe 1 to 256."""
        return self.line(strobe - 0.5) + self.residual[strobe - 1]

    def at_strobes(self):
        """RAMP at every strobe, as an array."""
        return self.line(strobe_positions()) + np.asarray(self.residual, dtype=float)


def ramp_from_levels(levels, v0, fit=FIT_COUNTS):
    """The Ramp whose terms give back RAMP at every strobe instant.

    levels holds RAMP at strobes 1 to 256 and v0 the level at the release edge. The slope and the
    line's level a at x = 0 come from a least-squares line through the strobes within the fit counts,
    so t_d = (V0 - a) / s, and r(n) is what the line leaves at strobe n.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (STROBES,):
        raise ModelError(f"{levels.size} ramp levels, expected one for each of {STROBES} strobes")
    if not (np.all(np.isfinite(levels)) and math.isfinite(v0)):
        raise ModelError("a ramp level is not a number")
    positions = strobe_positions()
    window = (positions >= fit[0]) & (positions <= fit[1])
    slope, start = np.polyfit(positions[window], levels[window], 1)
    if not slope > 0:
        raise ModelError("the ramp does not rise over the fit counts")
    residual = levels - (start + slope * positions)
    return Ramp(float(v0), float(slope), float((v0 - start) / slope), [float(value) for value in residual])


# slope code

SLOPE_CODES = 64


@dataclass
class SlopeArray:
    """Ramp slope against the SLOPE code, as ratios to the slope at the design code.

    ratios maps each measured code to its slope over the design code's, and the array is linear, so
    a code in between lies on the line through its measured neighbours. The ratio is measured on
    the transistors at each end, never taken from the unit count.
    """

    ratios: dict
    design: int = 58

    def __post_init__(self):
        codes = sorted(self.ratios)
        if codes[0] != 0 or codes[-1] != SLOPE_CODES - 1:
            raise ModelError(f"slope ratios measured at {codes}, both ends 0 and {SLOPE_CODES - 1} needed")
        if self.ratios.get(self.design) != 1.0:
            raise ModelError(f"the design code {self.design} must have ratio 1")
        values = [self.ratios[code] for code in codes]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError("a slope ratio is not a positive number")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise ModelError("the slope does not rise with the code")

    def ratio(self, code):
        if not (isinstance(code, int) and 0 <= code < SLOPE_CODES):
            raise ModelError(f"slope code {code!r} outside 0 to {SLOPE_CODES - 1}")
        codes = sorted(self.ratios)
        return float(np.interp(code, codes, [self.ratios[point] for point in codes]))

    def ramp(self, ramp, code):
        """The ramp at another code: the slope scales by the ratio, and V0, t_d and the residual stay."""
        return Ramp(ramp.v0, ramp.slope * self.ratio(code), ramp.delay, list(ramp.residual))


def codes_in_range(ramp, low, high):
    """How many codes' strobe levels lie in low to high, as a count of strobes 1 to 256."""
    if not high > low:
        raise ModelError(f"input range {low!r} to {high!r} is empty")
    levels = ramp.at_strobes()
    return int(np.count_nonzero((levels >= low) & (levels <= high)))


# comparator and trim

@dataclass
class Trim:
    """Sign-magnitude trim code: T5 picks the side and T4 to T0 the magnitude, so code 32 is -0.

    step is the move of the offset (V at the input) for one magnitude step with T5 set; T5 clear
    moves it the other way.
    """

    step: float = 0.0
    code: int = 0

    def __post_init__(self):
        if not 0 <= self.code <= 63:
            raise ModelError(f"trim code {self.code} outside 0 to 63")
        if not math.isfinite(self.step):
            raise ModelError("the trim step is not a number")

    @property
    def magnitude(self):
        return self.code & TRIM_MAGNITUDE

    @property
    def sign(self):
        return 1 if self.code & 32 else -1

    @property
    def shift(self):
        return self.sign * self.magnitude * self.step

    @property
    def range(self):
        """The largest move either way."""
        return TRIM_MAGNITUDE * abs(self.step)


@dataclass
class Comparator:
    """Offset (V, positive when the flip comes late) at trim code 0, delay (counts) and trim."""

    offset: float = 0.0
    delay: float = 0.0
    trim: Trim = field(default_factory=Trim)

    def __post_init__(self):
        if not (math.isfinite(self.offset) and math.isfinite(self.delay)):
            raise ModelError("a comparator parameter is not a number")

    @property
    def trimmed_offset(self):
        return self.offset + self.trim.shift

    def lag(self, slope):
        """Lag in counts at a ramp slope in V a count."""
        return self.trimmed_offset / slope + self.delay


# code rule

def decisions(ramp, comparator, vin, noise=()):
    """Decision (1 high) of each strobe 1 to 256; noise, when given, is one input-referred sample a strobe.

    A strobe judges the ramp as it stood `delay` counts earlier, and the ramp's slope carries that
    back to the strobe instant.
    """
    if noise and len(noise) != STROBES:
        raise ModelError(f"{len(noise)} noise samples, expected {STROBES}")
    threshold = vin + comparator.trimmed_offset
    bits = []
    for strobe in range(1, STROBES + 1):
        seen = ramp.at_strobe(strobe) - ramp.slope * comparator.delay
        if noise:
            seen += noise[strobe - 1]
        bits.append(1 if seen >= threshold else 0)
    return bits


def code_of(bits):
    """The logic's code rule on strobe decisions 1 to 256."""
    if len(bits) != STROBES:
        raise ModelError(f"{len(bits)} decisions, expected {STROBES}")
    for strobe, bit in enumerate(bits, 1):
        if bit:
            return strobe - 1
    return CODES - 1


def code(ramp, comparator, vin, noise=()):
    return code_of(decisions(ramp, comparator, vin, noise))


def codes(ramp, comparator, inputs):
    """code() with noise off for many inputs at once.

    The first high strobe is the first one at which the running maximum of what the strobes see
    reaches the threshold, so a sorted search finds it.
    """
    seen = ramp.at_strobes() - ramp.slope * comparator.delay
    highest = np.maximum.accumulate(seen)
    thresholds = np.asarray(inputs, dtype=float) + comparator.trimmed_offset
    return np.minimum(np.searchsorted(highest, thresholds, side="left"), CODES - 1)


# transfer

def transition_levels(ramp, comparator, resolution=1e-3):
    """VIN at the transitions into codes 1 to 255, from a sweep in steps of `resolution` counts.

    Each level is the middle of the sweep step in which the code first reaches k.
    """
    if not 0 < resolution <= 0.1:
        raise ModelError(f"a sweep step of {resolution!r} counts is too coarse to judge DNL")
    seen = ramp.at_strobes() - ramp.slope * comparator.delay - comparator.trimmed_offset
    step = resolution * ramp.slope
    inputs = np.arange(seen.min() - ramp.slope, seen.max() + ramp.slope, step)
    found = codes(ramp, comparator, inputs)
    if np.any(np.diff(found) < 0):
        raise ModelError("the code falls somewhere as VIN rises")
    first = np.searchsorted(found, np.arange(1, CODES), side="left")
    if first[0] < 1 or first[-1] >= len(inputs):
        raise ModelError("the sweep does not reach every code")
    return 0.5 * (inputs[first - 1] + inputs[first])


@dataclass
class Linearity:
    """End-point LSB (V), DNL of codes 1 to 254 and INL at transitions 1 to 255, in LSB."""

    lsb: float
    dnl: np.ndarray
    inl: np.ndarray

    def worst_dnl(self):
        """(code, DNL) of the largest magnitude; ties go to the lower code."""
        index = int(np.argmax(np.abs(self.dnl)))
        return index + 1, float(self.dnl[index])

    def worst_inl(self):
        """(code, INL) of the largest magnitude; ties go to the lower code."""
        index = int(np.argmax(np.abs(self.inl)))
        return index + 1, float(self.inl[index])


def linearity(levels):
    """DNL and INL from the transition levels into codes 1 to 255.

    The LSB and the INL are taken against the end-point line, which runs through the first and the
    last transition, so the INL is zero at both ends and the gain error does not enter. Codes 0 and
    255 are open at one side and have no width.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"expected {CODES - 1} finite transition levels")
    if np.any(np.diff(levels) < 0):
        raise ModelError("the transition levels do not rise")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0:
        raise ModelError("the transfer has no span")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return Linearity(float(lsb), dnl, inl)


# noise

def band_power(frequency, density, weight=None):
    """The integral of density^2 (times weight) over the swept band, by trapezoids in log f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("noise spectrum of unequal or too short length")
    if not (np.all(np.isfinite(density)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise ModelError("noise spectrum with a bad frequency or density")
    power = density ** 2 * frequency * (1.0 if weight is None else np.asarray(weight, dtype=float))
    return float(np.trapezoid(power, np.log(frequency)))


def sampled_noise(frequency, output_density, gain):
    """Input-referred rms of a continuous output that the latch samples at an instant.

    All of the output noise counts, since the latch samples it, and it goes back to the input by
    the gain at the lowest frequency.
    """
    gain = np.asarray(gain, dtype=float)
    if not abs(gain[0]) > 0:
        raise ModelError("the comparator has no gain")
    return math.sqrt(band_power(frequency, output_density)) / abs(gain[0])


def shaped_noise(frequency, density, gain):
    """rms of an input noise after the comparator's own response, normalised to its gain at the lowest frequency."""
    gain = np.asarray(gain, dtype=float)
    if not abs(gain[0]) > 0:
        raise ModelError("the comparator has no gain")
    return math.sqrt(band_power(frequency, density, (gain / gain[0]) ** 2))


def integrated_current_noise(frequency, density, capacitance, time):
    """rms of (1/C) times the integral of a noise current over `time`.

    Integrating over t weights the current's spectrum S_i(f) by sin^2(pi f t) / (pi f)^2, so the
    variance is the integral of S_i(f) sin^2(pi f t) / (pi f C)^2; white noise gives S_i t / (2 C^2).
    """
    if not (capacitance > 0 and time > 0):
        raise ModelError("the integrating capacitance and time must be positive")
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    band_power(frequency, np.sqrt(np.abs(power)))

    # A noise sweep is far too coarse for sin^2 above 1/t, so the density is laid onto a fine grid
    # up to ten periods of 1/t, and sin^2 is taken at its mean of 1/2 beyond.
    corner = min(OSCILLATIONS / time, frequency[-1])
    fine = np.geomspace(frequency[0], corner, max(2, int(FINE_POINTS * math.log10(corner / frequency[0])) + 1))
    grid = np.concatenate([fine, frequency[frequency > corner]])
    grid_power = np.interp(np.log(grid), np.log(frequency), power)
    swing = np.where(grid <= corner, np.sin(np.pi * grid * time) ** 2, 0.5)
    return math.sqrt(band_power(grid, np.sqrt(grid_power), swing / (np.pi * grid * capacitance) ** 2))


def reset_noise(capacitance, temperature):
    """kT/C in V rms, temperature in kelvin."""
    return math.sqrt(BOLTZMANN * temperature / capacitance)


@dataclass
class Noise:
    """Input-referred noise terms in V rms.

    comparator: the preamp and the latch's input stage as the latch samples them; buffer: the OTA
    and VSTART, which RAMP follows at unity gain; reset: the switch noise that C_int holds from the
    release; current: the ramp current's noise integrated on C_int over the whole ramp.
    """

    comparator: float = 0.0
    buffer: float = 0.0
    reset: float = 0.0
    current: float = 0.0

    def __post_init__(self):
        terms = [self.comparator, self.buffer, self.reset, self.current]
        if not all(math.isfinite(term) and term >= 0 for term in terms):
            raise ModelError("a noise term is negative or not a number")

    def total(self):
        return math.sqrt(self.comparator ** 2 + self.buffer ** 2 + self.reset ** 2 + self.current ** 2)


# Typical corner, from `signoff sim signoff/ssadc8.toml model --corner typical`: V0, s and t_d of
# the ramp run, the comparator's offset and its delay (1.21 ns at 50 MHz) from the lag routine.
TYPICAL = {
    "ramp": Ramp(v0=0.10685, slope=1.7013e-3, delay=0.771),
    "comparator": Comparator(offset=0.03e-3, delay=0.0605),
}
