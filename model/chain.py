"""Gain of the read chain: pass mirror, trim mirror k(code) and out_res."""

from dataclasses import dataclass, field

import numpy as np

TRANSIMPEDANCE = 200e3
DIODE_UNITS = 77
BASE_UNITS = 54
BITS = 6
REFERENCE_CURRENT = 4e-6


def _no_error():
    return np.array([REFERENCE_CURRENT]), np.array([0.0])


@dataclass
class Chain:
    """One corner's read chain, out = vtop - I * gain(I).

    The mirror ratio is the pass mirror and the trim mirror's base leg together (MP3 over
    MP2, then the 54 base units over the 77-unit diode), because the extracted core has
    no node between them that a block run can measure a current on.
    """

    resistance: float = TRANSIMPEDANCE
    mirror_ratio: float = 1.0
    leg_units: tuple = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
    half_units: float = 0.5
    base_units: float = BASE_UNITS
    diode_units: float = DIODE_UNITS
    linearity: tuple = field(default_factory=_no_error)
    we_error: tuple = field(default_factory=_no_error)

    def k(self, code, half):
        if not 0 <= code < 1 << BITS:
            raise ValueError(f"trim code {code} out of range")
        units = self.base_units + self.half_units * bool(half)
        units += sum(weight for bit, weight in enumerate(self.leg_units) if code >> bit & 1)
        return units / self.diode_units

    def gain(self, current, code, half):
        """Drop across out_res per ampere of WE current, in ohms."""
        currents, errors = self.linearity
        bend = np.interp(current, currents, errors)
        return self.resistance * self.mirror_ratio * self.k(code, half) * (1 + bend)

    def reading(self, current, code, half):
        """The current that out reports when it is read against the nominal 200 kOhm."""
        return current * self.gain(current, code, half) / TRANSIMPEDANCE

    def pin_error(self, current):
        """WE pin potential against vwe, in volts."""
        currents, errors = self.we_error
        return np.interp(current, currents, errors)

    def loop_resistance(self):
        """Slope of the pin error at the lowest current, which adds to Rs in a settle."""
        currents, errors = self.we_error
        if len(currents) < 2:
            return 0.0
        return max(0.0, -(errors[1] - errors[0]) / (currents[1] - currents[0]))


def linearity_from_sweep(current, drop, reference=REFERENCE_CURRENT):
    """Gain along a sweep relative to its value at the reference current."""
    current = np.asarray(current, float)
    gain = np.asarray(drop, float) / current
    return current, gain / np.interp(reference, current, gain) - 1


def line_error_fs(current, reading, full_scale):
    """Largest distance of the reading from its least-squares line, in % of full scale."""
    slope, intercept = np.polyfit(current, reading, 1)
    residual = reading - (slope * current + intercept)
    return 100 * np.max(np.abs(residual)) / (slope * full_scale)
