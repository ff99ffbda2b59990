"""Loop equations"""

import math
from dataclasses import dataclass, replace

import numpy as np

F_REF = 100e6
T_REF = 1 / F_REF

# The pump's charge reaches the loop once a reference cycle, which acts as a
# delay of half a cycle on the loop's phase.
DETECTOR_DELAY = T_REF / 2

LOWEST = 1e3
HIGHEST = 1e9


class LoopError(ValueError):
    """A loop whose figure cannot be found."""


@dataclass(frozen=True)
class Loop:
    """Charge-pump type-II third-order loop, in SI units with kvco in Hz/V."""

    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    ratio: float
    delay: float = DETECTOR_DELAY

    def __post_init__(self):
        for name in ("icp", "kvco", "r", "c1", "c2", "ratio"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise LoopError(f"{name} = {value} must be positive and finite")
        if not (math.isfinite(self.delay) and self.delay >= 0):
            raise LoopError(f"delay = {self.delay} must not be negative")

    def impedance(self, f):
        """Filter impedance Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
        s = 2j * np.pi * np.asarray(f, float)
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * series))

    def open_loop(self, f):
        """G(s) = Icp / 2pi * Z(s) * 2pi Kvco / s / N * exp(-s Td)."""
        s = 2j * np.pi * np.asarray(f, float)
        return self.icp * self.impedance(f) * self.kvco / (s * self.ratio) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """Reference to output phase, relative to its DC value N."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def zero_hz(self):
        return 1 / (2 * math.pi * self.r * self.c1)

    def pole_hz(self):
        return (self.c1 + self.c2) / (2 * math.pi * self.r * self.c1 * self.c2)

    def phase_deg(self, f):
        """Open-loop phase, unwrapped, from -180 deg at DC."""
        lead = math.atan(f / self.zero_hz()) - math.atan(f / self.pole_hz())
        return math.degrees(-math.pi + lead - 2 * math.pi * f * self.delay)

    def crossover_hz(self):
        """Frequency of unity open-loop gain. |G| falls monotonically, so bisection on log f finds it."""
        low, high = LOWEST, HIGHEST
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise LoopError(f"no unity-gain crossing between {low:g} and {high:g} Hz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin_deg(self):
        return 180 + self.phase_deg(self.crossover_hz())

    def bandwidth_hz(self):
        """Highest frequency where the closed loop falls through -3 dB."""
        level = 1 / math.sqrt(2)
        grid = np.logspace(math.log10(LOWEST), math.log10(HIGHEST), 6001)
        magnitude = np.abs(self.closed_loop(grid))
        if not magnitude[0] > level > magnitude[-1]:
            raise LoopError("the closed loop does not fall through -3 dB in the searched range")
        above = np.nonzero(magnitude >= level)[0]
        low, high = grid[above[-1]], grid[above[-1] + 1]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= level:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def scaled(self, gain):
        """The same loop with its gain multiplied, through the pump current."""
        return replace(self, icp=self.icp * gain)


def design_filter(crossover, spread, icp, kvco, ratio):
    """R, C1 and C2 that put the zero at crossover/spread and the pole at crossover*spread.

    The detector delay is left out, so the crossover comes out slightly off where
    the delay is counted.
    """
    if not spread > 1:
        raise LoopError("the pole must lie above the zero")
    omega = 2 * math.pi * crossover
    total = icp * kvco * spread / (ratio * omega ** 2)
    c1 = total * (spread ** 2 - 1) / spread ** 2
    c2 = total / spread ** 2
    r = spread / (omega * c1)
    return r, c1, c2
