# Oscillator timing under a supply ripple

import numpy as np

from .waves import MeasureError


def spanned(times, start, period, what):
    times = np.asarray(times, dtype=float)
    if times.size < 2 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError(f"too few or unordered {what}")
    if times[0] > start or times[-1] < start + period:
        raise MeasureError(f"the {what} do not span {start * 1e9:.1f} to {(start + period) * 1e9:.1f} ns")
    return times


def grid(start, period, samples):
    if samples < 8:
        raise MeasureError("too few samples over the ripple period")
    return start + period * np.arange(samples) / samples


def lost_cycles(time, frequency):
    """Cycles that a trapezoidal run loses against the tank up to each of its time points.

    Each step h turns the tank by 2 atan(pi f h) in place of 2 pi f h, so the run loses about
    (pi f h)^3 / (3 pi) of a cycle a step. A constant step only lowers the frequency, but the
    shorter steps around each supply edge would read as a frequency jump.
    """
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if steps.size < 1 or np.any(steps < 0):
        raise MeasureError("the run's time points do not increase")
    lost = frequency * steps - np.arctan(np.pi * frequency * steps) / np.pi
    return np.concatenate([[0.0], np.cumsum(lost)])


def cycle_count(tank, time=None):
    """Cycles at each rising crossing, with the cycles that the run's steps lost added back where
    its time points are given."""
    counted = np.arange(tank.size, dtype=float)
    if time is not None:
        rate = (tank.size - 1) / (tank[-1] - tank[0])
        counted += np.interp(tank, time, lost_cycles(time, rate))
    return counted


def tank_timing(tank, start, period, samples, time=None):
    """Output timing (s) of the tank over one ripple period against its mean frequency there.

    tank holds the rising crossings. The cycle count is read on a uniform grid from start, so the
    timing is periodic; a tank running fast gives early, negative timing. time, where given, holds
    the run's time points for cycle_count. Returns the timing and the mean frequency.
    """
    tank = spanned(tank, start, period, "tank crossings")
    times = np.append(grid(start, period, samples), start + period)
    cycles = np.interp(times, tank, cycle_count(tank, time))
    frequency = (cycles[-1] - cycles[0]) / period
    timing = -(cycles - cycles[0] - frequency * (times - start)) / frequency
    return timing[:-1], frequency


def half_pushing(tank, start, period, amplitude, time=None):
    """Mean frequency over the high half of the period less that over the low half, per volt.

    The supply is high over the first half, from the rising edge at start.
    """
    tank = spanned(tank, start, period, "tank crossings")
    if not amplitude > 0:
        raise MeasureError("the ripple's amplitude must be positive")
    cycles = np.interp([start, start + period / 2, start + period], tank, cycle_count(tank, time))
    high, low = np.diff(cycles) / (period / 2)
    return (high - low) / amplitude


def buffer_timing(tank, output, start, period, samples):
    """Delay (s) of each output edge behind the tank crossing before it, on the grid.

    The output edges must stay within a third of a tank period of their mean delay.
    """
    tank = np.asarray(tank, dtype=float)
    output = spanned(output, start, period, "output edges")
    index = np.searchsorted(tank, output) - 1
    valid = index >= 0
    if np.count_nonzero(valid) < 2:
        raise MeasureError("no output edge follows a tank crossing")
    delays = output[valid] - tank[index[valid]]
    cycle = float(np.median(np.diff(tank)))
    if np.ptp(delays) > cycle / 3:
        raise MeasureError(f"the output edges spread {np.ptp(delays) * 1e12:.0f} ps behind the tank")
    return np.interp(grid(start, period, samples), output[valid], delays)
