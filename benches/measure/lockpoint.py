# Lock point against the supply

import math

import numpy as np

from .waves import MeasureError

# Beyond this share of the tried span a zero crossing is extrapolated too far to trust.
REACH = 0.5


def finite(name, *values):
    for value in values:
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise MeasureError(f"{name} is missing or not finite")


def following_delay(sources, outputs, period):
    """Median delay from the latest source edge before each output edge.

    The source edges may be of both polarities, so an output that inverts its input is timed from
    the edge that set it.
    """
    sources = np.sort(np.asarray(sources, dtype=float))
    outputs = np.asarray(outputs, dtype=float)
    if sources.size < 1 or outputs.size < 2:
        raise MeasureError("too few edges to time")
    index = np.searchsorted(sources, outputs) - 1
    valid = index >= 0
    if np.count_nonzero(valid) < 2:
        raise MeasureError("no output edge follows a source edge")
    delays = outputs[valid] - sources[index[valid]]
    if np.ptp(delays) > 0.1 * period:
        raise MeasureError(f"the output edges spread {np.ptp(delays) * 1e12:.0f} ps behind their source edges")
    return float(np.median(delays))


def cycle_charge(time, current, start, period, cycles):
    """Mean charge (C) per period from start over a whole number of periods."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 3 or current.shape != time.shape:
        raise MeasureError("time and current must be arrays of one equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("a time or current value is not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time does not increase")
    if cycles < 1 or period <= 0:
        raise MeasureError("at least one whole period must be counted")
    end = start + cycles * period
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the run spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                           f"short of {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return float((np.interp(end, time, charge) - np.interp(start, time, charge)) / cycles)


def zero_offset(offsets, charges, current):
    """Edge offset (div after ref, s) at which the pump's net charge per cycle is zero.

    A straight line is fitted to the charges. A later div edge leaves the detector's up pulse
    longer, which drives the pump's sink, so the charge must fall at about the pump's current
    (current, A); a rising line means up and dn are swapped.
    """
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or charges.shape != offsets.shape:
        raise MeasureError("at least two offsets, each with its charge, are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or charge is not finite")
    span = float(np.ptp(offsets))
    if span <= 0:
        raise MeasureError("the offsets do not differ")
    finite("the pump current", current)
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not -2 * current < slope < -0.5 * current:
        raise MeasureError(f"the charge moves {slope * 1e6:.0f} uA with the div edge's delay, "
                           f"not about -{current * 1e6:.0f} uA; check the detector's outputs")
    zero = -intercept / slope
    if not offsets.min() - REACH * span <= zero <= offsets.max() + REACH * span:
        raise MeasureError(f"the charge crosses zero at {zero * 1e12:.1f} ps, outside the tried offsets")
    return float(zero)


def supply_slope(plus, minus, step):
    """Change per volt between runs step above and below the nominal supply."""
    finite("a supply run's result", plus, minus)
    if not step > 0:
        raise MeasureError("the supply step must be positive")
    return (plus - minus) / (2 * step)


def path_sensitivity(div_delays, ref_delays, step):
    """Slope (s/V) of the div edge's delay less the reference edge's, each as (plus, minus)."""
    finite("a path delay", *div_delays, *ref_delays)
    return supply_slope(div_delays[0] - ref_delays[0], div_delays[1] - ref_delays[1], step)


def pfd_sensitivity(zeros, step):
    """Slope (s/V) that the detector and pump add, as a div delay: a zero-charge offset that
    falls as the supply rises acts like a later div edge, so its slope enters with a minus sign."""
    return -supply_slope(zeros[0], zeros[1], step)
