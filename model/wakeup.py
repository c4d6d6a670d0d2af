"""Wake-ups: the trim search on ical, the settle after a change-over, the lactate replay."""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .chain import BITS, TRANSIMPEDANCE
from .noise import Site

CLOCK = 100e3
SETTLE_CYCLES = (8, 96, 1024, 3072)
FULL_SCALE = 8e-6
SINK_CURRENT = 1e-6
FLOAT_TIME = 5e-6
CALIBRATION_CURRENT = 4e-6
VTOP = 2.6
VCAL = 1.8
REFERENCE_OHM = 100


@dataclass
class Comparator:
    """Input offset (out against vcal at the decision) and noise, both in volts."""

    offset: float = 0.0
    noise: float = 0.0


def trim_search(chain, comparator, rng=None, current=CALIBRATION_CURRENT):
    """Successive approximation from the MSB with the half leg off, as trim_sar runs it."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        drop = current * chain.gain(current, trial, half=False)
        # vtop reaches the core through the bench's 100 Ohm, which carries the resistor current
        out = VTOP - REFERENCE_OHM * drop / chain.resistance - drop
        margin = out - VCAL - comparator.offset
        if rng is not None and comparator.noise > 0:
            margin += rng.normal(0.0, comparator.noise)
        if margin > 0:
            code = trial
    return code


def settle_error(step, site, current, setting, loop_resistance=0.0, points=20000):
    """Reading error (A) when ready rises, after a change-over that meets a step (V).

    The step is the set point minus the parked potential. The WE loop can only source, so
    while the double layer sits above its final potential by more than (I + sink) * Rs the
    pin current is pinned at minus the sink. The sink runs for the first half of the
    settle. Both regimes are linear, so each time step is solved exactly.
    """
    step, current = np.broadcast_arrays(np.atleast_1d(np.asarray(step, float)),
                                        np.asarray(current, float))
    duration = SETTLE_CYCLES[setting] / CLOCK
    series = site.rs + loop_resistance
    rct = site.rct
    dt = duration / points

    free_decay = np.exp(-dt * (1 / series + (0 if np.isinf(rct) else 1 / rct)) / site.cdl)
    held_decay = 1.0 if np.isinf(rct) else np.exp(-dt / (rct * site.cdl))

    # deviation of the double layer from its final potential, after the 5 us float
    layer = -step - current * FLOAT_TIME / site.cdl
    for index in range(points):
        sink = SINK_CURRENT if index < points // 2 else 0.0
        held = layer > (current + sink) * series
        if np.isinf(rct):
            held_next = layer - (sink + current) * dt / site.cdl
        else:
            floor = -(sink + current) * rct
            held_next = floor + (layer - floor) * held_decay
        layer = np.where(held, held_next, layer * free_decay)

    pin = np.maximum(current - layer / series, 0.0)
    return pin - current


def step_limit(site, current, setting, loop_resistance=0.0, sign=1, largest=0.05,
               resolution=2e-5, limit=0.01 * FULL_SCALE):
    """Largest step of one sign (V) below which every step settles within the limit."""
    steps = sign * np.arange(resolution, largest + resolution / 2, resolution)
    errors = np.abs(settle_error(steps, site, current, setting, loop_resistance))
    failing = np.nonzero(errors > limit)[0]
    if len(failing) == 0:
        return largest
    return float(abs(steps[failing[0]])) - resolution


@dataclass
class Record:
    time: np.ndarray
    lactate: np.ndarray
    sample_period: float
    sensitivity: float
    background: float
    step: float

    def level(self, moment):
        index = np.searchsorted(self.time, moment, side="right") - 1
        if index < 0:
            raise ValueError(f"{moment} s is before the record starts")
        return self.lactate[index]


def load_record(path):
    """A lactate record: '# key = value' lines, then rows of time_s and lactate_mm."""
    path = Path(path)
    settings = {}
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals:
                settings[key.strip()] = float(value)
        elif line.strip():
            rows.append(line)
    table = list(csv.DictReader(rows))
    needed = ("sample_period_s", "sensitivity_ua_per_mm", "background_ua", "step_mm")
    missing = [key for key in needed if key not in settings]
    if missing or not table:
        raise ValueError(f"{path}: missing {', '.join(missing) or 'rows'}")
    time = np.array([float(row["time_s"]) for row in table])
    lactate = np.array([float(row["lactate_mm"]) for row in table])
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: times must rise")
    return Record(time, lactate, settings["sample_period_s"],
                  1e-6 * settings["sensitivity_ua_per_mm"], 1e-6 * settings["background_ua"],
                  settings["step_mm"])


@dataclass
class Wakeup:
    """What every sample of the replay goes through."""

    site: Site
    setting: int
    reading_noise: float
    step_low: float
    step_high: float


def replay(record, chain, comparator, wakeup, rng, end=None):
    """Read the record through wake-ups; returns the recovered steps (mM) and the codes."""
    end = record.time[-1] + (record.time[-1] - record.time[-2]) if end is None else end
    moments = np.arange(0.0, end, record.sample_period)
    levels = np.array([record.level(moment) for moment in moments])
    sensor = record.background + record.sensitivity * levels
    # the lead ammeter also counts what Rct carries when the pin sits off 650 mV
    current = sensor + chain.pin_error(sensor) / wakeup.site.rct

    codes = np.array([trim_search(chain, comparator, rng) for _ in moments])
    steps = rng.uniform(wakeup.step_low, wakeup.step_high, len(moments))
    recharge = settle_error(steps, wakeup.site, current, wakeup.setting,
                            chain.loop_resistance(), points=2000)
    noise = rng.normal(0.0, wakeup.reading_noise, len(moments)) if wakeup.reading_noise > 0 \
        else np.zeros(len(moments))
    seen = current + recharge + noise
    read = np.array([value * chain.gain(value, code, half=True) for value, code in zip(seen, codes)])
    values = (read / TRANSIMPEDANCE - record.background) / record.sensitivity

    if len(np.unique(record.lactate)) != len(record.lactate):
        raise ValueError("every level of the record must be new")
    plateaus = [values[levels == level].mean() for level in record.lactate]
    return np.diff(plateaus), np.array(codes)


def step_errors_pct(steps, step):
    return 100 * np.abs(np.asarray(steps) - step) / step
