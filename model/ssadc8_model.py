"""Behavioural model of the ssadc8 conversion.

Positions are in counts of the 50 MHz clock from the release edge, the rising edge on which RST
falls. Strobe j (1 to 256) is the falling edge at j - 1/2, and the logic's code is the last strobe
that judged the ramp below VIN, so code = j - 1 for the first high strobe j, and 255 when none was.
"""

from dataclasses import dataclass, field
import math

STROBES = 256
CODES = 256


class ModelError(Exception):
    """Parameters that cannot describe a converter."""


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

    def at_strobe(self, strobe):
        """RAMP at strobe 1 to 256."""
        return self.v0 + self.slope * (strobe - 0.5 - self.delay) + self.residual[strobe - 1]


@dataclass
class Comparator:
    """Offset (V, positive when the flip comes late) and delay (counts)."""

    offset: float = 0.0
    delay: float = 0.0

    def __post_init__(self):
        if not (math.isfinite(self.offset) and math.isfinite(self.delay)):
            raise ModelError("a comparator parameter is not a number")

    def lag(self, slope):
        """Lag in counts at a ramp slope in V a count."""
        return self.offset / slope + self.delay


def decisions(ramp, comparator, vin, noise=()):
    """Decision (1 high) of each strobe 1 to 256; noise, when given, is one input-referred sample a strobe.

    A strobe judges the ramp as it stood `delay` counts earlier, and the ramp's slope carries that
    back to the strobe instant.
    """
    if noise and len(noise) != STROBES:
        raise ModelError(f"{len(noise)} noise samples, expected {STROBES}")
    threshold = vin + comparator.offset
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


# Typical corner: V0 and slope from `signoff sim signoff/ssadc8.toml conversion --corner typical`,
# offset and delay (1.29 ns at 50 MHz) from `signoff sim signoff/ssadc8.toml lag --corner typical`.
TYPICAL = {
    "ramp": Ramp(v0=0.1066, slope=1.7013e-3, delay=0.0),
    "comparator": Comparator(offset=0.03e-3, delay=0.0645),
}
