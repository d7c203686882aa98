# Capacitance at vctrl

import numpy as np

from .waves import MeasureError, crossings

LEAST_CYCLES = 4


def cycle_charge(time, current, tank):
    """Charge delivered into vctrl up to each rising zero crossing of the tank, and those crossings.

    The varactors draw a large current at the oscillator frequency and its harmonics. Its charge
    repeats every cycle, so it is the same at every crossing and drops out of any difference
    between two crossings, whatever the oscillator's phase.
    """
    time, current, tank = (np.asarray(values, dtype=float) for values in (time, current, tank))
    if time.ndim != 1 or time.size < 3 or current.shape != time.shape or tank.shape != time.shape:
        raise MeasureError("time, current and tank must be arrays of one equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(tank))):
        raise MeasureError("a time, current or tank value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    found = crossings(time, tank, 0.0)
    if found.size < 2 * LEAST_CYCLES:
        raise MeasureError(f"the tank crossed zero {found.size} times; the oscillator did not run")
    return found, np.interp(found, time, charge)


def step_capacitance(time, current, tank, step, at, back=None, flat=None, stop=None):
    """Capacitance at vctrl (F) from the charge that a step of vctrl draws.

    time, current, tank: the stepped run, with the current into vctrl (A, positive while it
    charges the node) and the differential tank voltage (V). step is the step of vctrl (V) at time
    at (s). The charge is read at the tank's own zero crossings, each run at its own.

    With back, the step is taken back at that time, and the charge is read over two equal spans,
    one after each edge. Half their difference is the step's charge, with any steady drift of the
    bias (equal in both spans) cancelled. With flat, a tuple (time, current, tank) of the same run
    without the step, the flat run's charge is subtracted instead, and the charge is read from the
    last crossing before the step to stop (default the end of the stepped run).
    """
    if not np.isfinite(step) or step == 0:
        raise MeasureError("the vctrl step is zero or not finite")
    stepped, charge = cycle_charge(time, current, tank)
    if flat is not None:
        if len(flat) != 3:
            raise MeasureError("the flat run must be (time, current, tank)")
        reference, reference_charge = cycle_charge(*flat)

    def before(moment, name):
        index = np.searchsorted(stepped, moment, side="right") - 1
        if index < LEAST_CYCLES - 1:
            raise MeasureError(f"fewer than {LEAST_CYCLES} tank cycles before the {name} at {moment * 1e9:.3f} ns")
        return stepped[index]

    def charge_at(moment):
        found = float(np.interp(moment, stepped, charge))
        if flat is None:
            return found
        if not reference[0] <= moment <= reference[-1]:
            raise MeasureError(f"the flat run does not span {moment * 1e9:.3f} ns")
        return found - float(np.interp(moment, reference, reference_charge))

    start = before(at, "step")
    if back is None:
        last = stepped[-1] if flat is None else min(stepped[-1], reference[-1])
        end = before(last if stop is None else min(stop, last), "end")
        if end - start < LEAST_CYCLES * np.mean(np.diff(stepped)):
            raise MeasureError("fewer than four tank cycles after the step")
        moved = charge_at(end) - charge_at(start)
    else:
        if back <= at:
            raise MeasureError("the step is taken back before it is made")
        middle = before(back, "return")
        end = middle + (middle - start)
        if end > stepped[-1]:
            raise MeasureError(f"the run ends {(end - stepped[-1]) * 1e9:.2f} ns before the second span does")
        moved = (2 * charge_at(middle) - charge_at(start) - charge_at(end)) / 2
    capacitance = moved / step
    if not capacitance > 0:
        raise MeasureError(f"the step drew {moved * 1e15:.2f} fC for {step * 1e3:.1f} mV, not a capacitance")
    return capacitance


def charge_table(volts, capacitance, low, high, count=41):
    """Charge against vctrl from capacitances measured at volts, as (volts, charge) from low to high.

    The capacitance is interpolated linearly between the measured points and held at the end
    values beyond them. The charge is zero at low.
    """
    volts, capacitance = (np.asarray(values, dtype=float) for values in (volts, capacitance))
    if volts.ndim != 1 or volts.size < 1 or volts.shape != capacitance.shape:
        raise MeasureError("volts and capacitance must be arrays of one equal length")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(capacitance))):
        raise MeasureError("a voltage or capacitance is not finite")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the voltages do not increase")
    if np.any(capacitance <= 0):
        raise MeasureError("a capacitance is not positive")
    if not high > low or count < 2:
        raise MeasureError("the table needs high above low and two points or more")
    grid = np.linspace(low, high, count)
    held = np.interp(grid, volts, capacitance)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (held[1:] + held[:-1]) * np.diff(grid))])
    return grid, charge
