"""Figures from the tables that the benches write with ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A table or a waveform that cannot give the figure asked for."""


def read_table(path):
    """Columns of a wrdata table (wr_singlescale, wr_vecnames) by name.

    A complex vector takes two columns under one name and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not names or not rows:
        raise MeasureError(f"{path}: empty")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the header")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def loop_phase(loop):
    """Unwrapped phase of a loop gain in degrees, its first point within -180 to +180."""
    phase = np.degrees(np.unwrap(np.angle(np.asarray(loop, dtype=complex))))
    return phase - 360 * math.floor((phase[0] + 180) / 360)


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from a series voltage and a shunt current injected at the same point.

    voltage_ratio is -v(return side)/v(amplifier side) with the voltage source driven, and
    current_ratio is i/(1 - i) with a unit current into the amplifier side, where i is the
    current that the idle voltage source carries from the amplifier side to the return side.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape:
        raise MeasureError("voltage and current ratios differ in length")
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("voltage and current ratios cancel at some frequency")
    return (voltage_ratio * current_ratio - 1) / denominator


def downward_crossings(frequency, loop):
    """Phase margin and frequency of every downward unity crossing of a loop gain, in order.

    This judges nothing about the rest of the sweep, which is what phase_margin adds.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise MeasureError("loop gain needs matching frequency and gain vectors")
    if np.any(loop == 0):
        raise MeasureError("loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(loop))
    phase = loop_phase(loop)
    found = []
    for index in range(1, len(magnitude)):
        if magnitude[index - 1] >= 0 > magnitude[index]:
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
            crossing = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            found.append((margin, crossing))
    return found


def phase_margin(frequency, loop):
    """Phase margin at the unity crossing of a loop gain.

    The loop gain carries the feedback sign, so a stable loop starts near 0 degrees. A gain
    that rises through 0 dB anywhere, or still stands above it at the top of the sweep, has
    no margin that this can judge.
    Returns (margin in degrees, crossing frequency).
    """
    found = downward_crossings(frequency, loop)
    magnitude = 20 * np.log10(np.abs(np.asarray(loop, dtype=complex)))
    phase = loop_phase(loop)
    if magnitude[0] <= 0:
        raise MeasureError("no loop gain at the lowest frequency")
    if not -135 <= phase[0] <= 45:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees, so the feedback is positive")

    if magnitude[-1] >= 0:
        raise MeasureError(f"loop gain is still {magnitude[-1]:.1f} dB at {frequency[-1]:.3g} Hz")
    for index in range(1, len(magnitude)):
        if magnitude[index - 1] < 0 <= magnitude[index]:
            raise MeasureError(f"loop gain rises through 0 dB near {frequency[index]:.3g} Hz")

    # starting above 0 dB, ending below it and never rising, the gain crosses exactly once
    return found[0]


def line_error_fs(x, y, full_scale):
    """Largest deviation from the least-squares line, in % of full scale of x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("a line fit needs three or more matching points")
    slope, offset = np.polyfit(x, y, 1)
    if slope == 0:
        raise MeasureError("flat transfer")
    deviation = y - (slope * x + offset)
    return 100 * np.max(np.abs(deviation)) / abs(slope * full_scale)


def crossing(time, signal, level, rising=True, after=None):
    """Time of the first crossing of a level in one direction, after a given time."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = 1 if after is None else max(1, int(np.searchsorted(time, after)))
    for index in range(start, len(time)):
        before, now = signal[index - 1], signal[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    direction = "rise" if rising else "fall"
    raise MeasureError(f"no {direction} through {level:g}")


def crossings(time, signal, level, rising=True):
    """Times of every crossing of a level in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    found = []
    for index in range(1, len(time)):
        before, now = signal[index - 1], signal[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, signal, moment):
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run")
    return float(np.interp(moment, time, signal))


def window_mean(time, signal, start, stop):
    """Time average of a signal over [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def settle_time(time, signal, target, limit, start):
    """Time from start until the signal last leaves target +/- limit.

    Returns infinity when the signal is outside the band at the end of the run.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(signal, dtype=float) - target)
    outside = error > limit
    if outside[-1]:
        return math.inf
    late = outside & (time >= start)
    if not np.any(late):
        return 0.0
    last = int(np.max(np.nonzero(late)))
    share = (error[last] - limit) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - start


def log_interpolate(frequency, density, at):
    """A noise density at one frequency, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the spectrum")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))
