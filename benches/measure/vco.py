# Oscillator band sweep

import glob
import math
import os
from collections import OrderedDict

import numpy as np

from . import waves

BANDS = 16
ENDS = (-40.0, 125.0)
REFERENCE = 62.5e6
WINDOW = 5e-9
GUARD = 0.1e-9
SHORTEST = 5e-9
LEAST_PERIODS = 6


def arguments(parser):
    parser.add_argument("--folder", default=None, help="run folder holding vco_tTEMP")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--temp", type=float, default=None, help="the corner's own temperature")


def corner_temperature(options):
    if options.temp is not None:
        return options.temp
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise waves.MeasureError("no temperature given and SIGNOFF_TEMP is not set") from error


def grid(vdd, count):
    """The vctrl points from 0.3 V to vdd - 0.3 V."""
    return 0.3 + np.arange(count) * (vdd - 0.6) / (count - 1)


def frequency(time, vd, start, stop):
    """Mean frequency of the rising zero crossings between start and stop, unwarped."""
    inside = (time >= start) & (time <= stop)
    rises = waves.crossings(time[inside], vd[inside], 0.0, True)
    if rises.size < LEAST_PERIODS + 1:
        return None
    counted = (rises.size - 1) / (rises[-1] - rises[0])

    # undo the trapezoidal rule's warping with the steps the run took between the crossings
    spanned = time[inside]
    first = max(np.searchsorted(spanned, rises[0]) - 1, 0)
    last = np.searchsorted(spanned, rises[-1]) + 1
    return waves.unwarped(counted, np.diff(spanned[first:last]))


def intervals(time, band, point):
    """Spans of constant band and point, as (band, point, start, stop)."""
    change = np.nonzero((np.diff(band) != 0) | (np.diff(point) != 0))[0]
    starts = np.concatenate([[0], change + 1])
    stops = np.concatenate([change, [time.size - 1]])
    return [(int(band[a]), int(point[a]), time[a], time[b]) for a, b in zip(starts, stops)]


def sweep(path, vdd):
    """Frequency, swing, charge and supply current at every band and point of one run."""
    time, raw = waves.read(path)
    vd = waves.column(raw, "vd")
    source = waves.column(raw, "vsrc")
    charge_current = waves.column(raw, "i(bctl)")
    supply_current = waves.column(raw, "i(vdd)")
    temperature = float(np.median(waves.column(raw, "tsense")))
    band = np.rint(waves.column(raw, "band")).astype(int)

    # find the points from the source's levels, ignoring samples on its edges
    rounded = np.round(source, 4)
    held = np.concatenate([np.diff(time), [0.0]])
    values, index = np.unique(rounded, return_inverse=True)
    levels = values[np.bincount(index, weights=held) > SHORTEST]
    count = levels.size
    if count < 3 or abs(levels[0] - 0.3) > 1e-3 or abs(levels[-1] - (vdd - 0.3)) > 1e-3:
        raise waves.MeasureError(f"{path}: vctrl source does not span 0.3 V to vdd - 0.3 V in steps")
    points = grid(vdd, count)
    if np.max(np.abs(levels - points)) > 1e-3:
        raise waves.MeasureError(f"{path}: vctrl levels are not equally spaced")
    point = np.rint((source - points[0]) / (points[1] - points[0])).astype(int)

    # measure the end of each dwell
    table = {}
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (charge_current[1:] + charge_current[:-1]) * np.diff(time))])
    last = None
    for b, p, start, stop in intervals(time, band, point):
        if stop - start < SHORTEST:
            continue
        if (b, p) in table:
            raise waves.MeasureError(f"{path}: band {b} point {p} appears twice")
        end = stop - GUARD
        f = frequency(time, vd, end - WINDOW, end)
        if f is None:
            raise waves.MeasureError(f"{path}: band {b} at {points[p]:.3f} V does not oscillate")
        inside = (time >= end - WINDOW) & (time <= end)
        entry = {
            "f": f,
            "swing": 0.5 * (vd[inside].max() - vd[inside].min()),
            "current": -waves.average(time[inside], supply_current[inside]),
            "cap": None,
        }
        # Take the charge between the readings before and after a step, each as its mean over the
        # window, because the charge ripples at the tank frequency.
        held = waves.average(time[inside], charge[inside])
        if last is not None and last[0] == b and last[1] != p:
            step = points[p] - points[last[1]]
            entry["cap"] = (points[p] + points[last[1]]) / 2, -(held - last[2]) / step
        table[(b, p)] = entry
        last = (b, p, held)
    missing = [(b, p) for b in range(BANDS) for p in range(count) if (b, p) not in table]
    if missing:
        raise waves.MeasureError(f"{path}: {len(missing)} band and point pairs not measured, first {missing[0]}")
    print(f"vco: {path} at {temperature:.0f} C, {count} points in each band")
    return temperature, Run(points, table)


class Run:
    """One sweep: the vctrl points and the measurements at each band and point."""

    def __init__(self, points, table):
        self.points = points
        self.table = table
        self.mid = points.size // 2
        self.last = points.size - 1

    def f(self, band, point):
        return self.table[(band, point)]["f"]

    def curve(self, band):
        return np.array([self.f(band, p) for p in range(self.points.size)])


def count(f):
    return math.floor(f * 128 / (4 * REFERENCE))


def search(run, n):
    """Band chosen by the search rule, and whether band_error is raised."""
    target = 32 * n

    def counted(band, p=run.mid):
        return count(run.f(band, p))

    band = 0
    for bit in (8, 4, 2, 1):
        if counted(band | bit) <= target:
            band |= bit
    if band < BANDS - 1:
        below, above = counted(band), counted(band + 1)
        if abs(above - target) < abs(below - target):
            band += 1
    error = False
    if band == 0 and counted(0) > target:
        error = counted(0, run.last) > target
    if band == BANDS - 1 and counted(band) < target:
        error = counted(band, 0) < target
    return band, error


def span(run, band):
    ends = (run.f(band, 0), run.f(band, run.last))
    return min(ends), max(ends)


def margin(run, band, n):
    """Least distance in MHz of the target inside the band's range over the window."""
    low, high = span(run, band)
    target = n * REFERENCE
    return min(high - target, target - low) / 1e6


def slopes(run, band):
    """Gain magnitude of each segment between adjacent points, MHz/V."""
    return np.abs(np.diff(run.curve(band))) / np.diff(run.points) / 1e6


def half_gain(run, band):
    """Smaller half-span in MHz, and the gain over that half in MHz/V."""
    f = run.curve(band)
    halves = (abs(f[0] - f[run.mid]), abs(f[run.mid] - f[-1]))
    smaller = min(halves) / 1e6
    return smaller, smaller / (run.points[run.mid] - run.points[0])


def gain_ratio(run, band, reach):
    """Greatest over least gain within reach of mid-window, from a cubic through the points."""
    fit = np.polyfit(run.points, run.curve(band), 3)
    middle = run.points[run.mid]
    where = np.linspace(max(middle - reach, run.points[0]), min(middle + reach, run.points[-1]), 41)
    gain = np.abs(np.polyval(np.polyder(fit), where))
    if gain.min() <= 0:
        raise waves.MeasureError(f"band {band} has no gain somewhere near mid-window")
    return float(gain.max() / gain.min())


def measure(options):
    vdd = waves.supply(options)
    corner = corner_temperature(options)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waves.MeasureError("no folder given and SIGNOFF_DIR is not set")
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "vco_t*"))):
        temperature, run = sweep(path, vdd)
        runs[round(temperature)] = run
    for wanted in (corner,) + ENDS:
        if round(wanted) not in runs:
            raise waves.MeasureError(f"no run at {wanted:.0f} C in {folder}")
    own = runs[round(corner)]
    cold, hot = runs[round(ENDS[0])], runs[round(ENDS[1])]
    figures = OrderedDict()

    # range and overlap at the corner
    figures["fmin_ghz"] = span(own, 0)[0] / 1e9
    figures["fmax_ghz"] = span(own, BANDS - 1)[1] / 1e9
    figures["overlap_min_mhz"] = min(span(own, b)[1] - span(own, b + 1)[0] for b in range(BANDS - 1)) / 1e6
    steps = [own.f(b + 1, own.mid) - own.f(b, own.mid) for b in range(BANDS - 1)]
    figures["band_step_min_mhz"] = min(steps) / 1e6
    figures["band_step_max_mhz"] = max(steps) / 1e6

    # bands the search picks at each end, judged at the other
    hold = []
    for n in (32, 31):
        for here, there, name in ((cold, hot, "cold"), (hot, cold, "hot")):
            band, error = search(here, n)
            other = margin(there, band, n)
            same = margin(here, band, n)
            print(f"vco: N = {n}, search at the {name} end picks band {band}"
                  f"{' with band_error' if error else ''}, margin {same:.2f} MHz there and {other:.2f} MHz at the other end")
            hold.append(-abs(other) if error else other)
    figures["temp_hold_margin_mhz"] = min(hold)

    # gain of the bands the search picks at the corner
    picks = {n: search(own, n)[0] for n in (32, 31)}
    figures["kvco_band_n32"] = picks[32]
    figures["kvco_band_n31"] = picks[31]
    figures["kvco_half_n32_mhz_per_v"] = half_gain(own, picks[32])[1]
    figures["kvco_half_n31_mhz_per_v"] = half_gain(own, picks[31])[1]
    figures["half_span_n32_mhz"] = min(half_gain(run, picks[32])[0] for run in (own, cold, hot))
    figures["half_span_n31_mhz"] = min(half_gain(run, picks[31])[0] for run in (own, cold, hot))
    segments = slopes(own, picks[32])
    figures["kvco_min_mhz_per_v"] = float(segments.min())
    figures["kvco_max_mhz_per_v"] = float(segments.max())
    figures["kvco_mid_mhz_per_v"] = float(np.mean(segments[own.mid - 1:own.mid + 1]))

    # fixed-band drift from -40 to 125 C on the picked bands, at the window ends and middle
    pairs = ((0, 0), (hot.mid, cold.mid), (hot.last, cold.last))
    drift = np.array([[hot.f(b, h) - cold.f(b, c) for h, c in pairs] for b in picks.values()]) / 1e6
    figures["drift_mid_mhz"] = float(drift[0, 1])
    figures["drift_max_mhz"] = float(np.abs(drift).max())

    # gain ratio where lock can fall: mid-window plus half a step, the count resolution and the drift
    near_steps = [steps[b + side] for b in picks.values() for side in (-1, 0) if 0 <= b + side < BANDS - 1]
    weaker = min(figures["kvco_half_n32_mhz_per_v"], figures["kvco_half_n31_mhz_per_v"])
    reach = (max(near_steps) / 2e6 + 2.0 + figures["drift_max_mhz"]) / weaker
    figures["lock_reach_v"] = reach
    figures["kvco_lock_ratio"] = max(gain_ratio(own, b, reach) for b in picks.values())

    # vctrl capacitance, swing and power at the corner
    caps = [entry["cap"] for entry in own.table.values() if entry["cap"]]
    middle = [c for v, c in caps if abs(v - own.points[own.mid]) < own.points[1] - own.points[0]]
    if not middle:
        raise waves.MeasureError("no vctrl step next to mid-window")
    figures["cvctrl_ff"] = float(np.mean(middle)) * 1e15
    figures["cvctrl_min_ff"] = min(c for _, c in caps) * 1e15
    figures["cvctrl_max_ff"] = max(c for _, c in caps) * 1e15
    figures["amplitude_v"] = min(entry["swing"] for entry in own.table.values())
    figures["power_mw"] = own.table[(picks[32], own.mid)]["current"] * vdd * 1e3
    for name, value in figures.items():
        if not np.isfinite(value):
            raise waves.MeasureError(f"{name} is not a number")
    return figures
