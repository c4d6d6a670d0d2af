"""Input-referred current noise of the read chain on a Randles site (.noise estimates)."""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Site:
    rs: float
    cdl: float
    rct: float = np.inf

    def admittance(self, frequency):
        jwc = 2j * np.pi * np.asarray(frequency, float) * self.cdl
        interface = jwc if np.isinf(self.rct) else 1 / self.rct + jwc
        return 1 / (self.rs + 1 / interface)


@dataclass
class Noise:
    """Densities on one frequency grid.

    Current groups (A/rtHz) are referred to the WE current with the pin driven by a
    current source. Amplifier groups (V/rtHz) are referred to the amplifier's own input
    and reach the WE current through the site admittance, because both vwe and RE set
    the potential across the site. The output density (V/rtHz at out) is the whole
    chain's with a 1 uF, 1 kOhm site on the pin, for what the comparator sees.
    """

    frequency: np.ndarray
    current: dict = field(default_factory=dict)
    voltage: dict = field(default_factory=dict)
    output: np.ndarray = None

    def parts(self, site):
        parts = {name: np.asarray(density, float) for name, density in self.current.items()}
        admittance = np.abs(site.admittance(self.frequency))
        for name, density in self.voltage.items():
            parts[name] = np.asarray(density, float) * admittance
        return parts

    def density(self, site):
        parts = self.parts(site)
        if not parts:
            return np.zeros_like(self.frequency, dtype=float)
        return np.sqrt(sum(part ** 2 for part in parts.values()))

    def at(self, density, frequency):
        return log_interpolate(self.frequency, density, frequency)

    def rms(self, site, low, high):
        return integrated_rms(self.frequency, self.density(site), low, high)


def log_interpolate(frequency, density, at):
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def integrated_rms(frequency, density, low, high, points=400):
    """Root of the power density integrated from low to high, on a log grid.

    Below the sweep the density is taken as flicker noise from its first point.
    """
    if not 0 < low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is outside the noise sweep")
    below = 0.0
    if low < frequency[0]:
        below = density[0] ** 2 * frequency[0] * np.log(frequency[0] / low)
        low = frequency[0]
    grid = np.logspace(np.log10(low), np.log10(high), points)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.square(density))))
    return float(np.sqrt(below + np.trapezoid(power, grid)))
