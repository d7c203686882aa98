# Supply pushing of the oscillator and the clock-path delays

import argparse
import os
from collections import OrderedDict

import numpy as np

from . import lockpoint, waves

STEP_V = 0.012

# A dead tank still crosses zero on the solver's noise, so a tank with less differential swing
# than this is taken as stopped.
RUNNING_SWING_V = 0.1

# reference into refbuf, its swing fixed for CLEAN_CYCLES and then following the supply
REFERENCE_PERIOD = 16e-9
CLEAN_CYCLES = 2


def arguments(parser):
    parser.add_argument("--low", default=None, help="wrdata file of the run 12 mV below nominal")
    parser.add_argument("--high", default=None, help="wrdata file of the run 12 mV above nominal")
    parser.add_argument("--vdd", type=float, default=None, help="nominal supply")
    parser.add_argument("--start", type=float, default=15e-9, help="settling time left out of each run")
    parser.add_argument("--reference", type=float, default=5e-9, help="first reference edge of each run")


def frequency(time, difference, start):
    """Mean frequency of a differential tank voltage from its rising zero crossings after start."""
    late = difference[time >= start]
    if late.size == 0 or np.ptp(late) < RUNNING_SWING_V:
        raise waves.MeasureError(f"the oscillator did not run (swing under {RUNNING_SWING_V:g} V after start)")
    found = waves.crossings(time, difference, 0.0)
    found = found[found >= start]
    if found.size < 4:
        raise waves.MeasureError("the oscillator did not run")
    return (found.size - 1) / (found[-1] - found[0])


def delay(reference, edges, start):
    """Mean time from the latest reference crossing to each edge after start."""
    edges = edges[(edges >= start) & (edges > reference[0])] if reference.size else edges[:0]
    if edges.size == 0:
        raise waves.MeasureError("no edge to time against the tank")
    latest = reference[np.searchsorted(reference, edges) - 1]
    return float(np.mean(edges - latest))


def slope(low, high, period):
    """Delay change per mV between the two runs, unwrapped where a delay passes a whole period."""
    change = high - low
    change -= period * np.round(change / period)
    return change / (2 * STEP_V * 1e3)


def reference_delays(time, source, output, nominal, supply, first):
    """refbuf's delay behind the reference source, for the clean and the supply-following cycles.

    Each source edge is timed at half its own swing, nominal for the clean cycles and the run's
    supply after them, so the threshold's move with the swing stays in the following case.
    """
    split = first + (CLEAN_CYCLES - 0.25) * REFERENCE_PERIOD
    rising = waves.edges(time, output, supply, True)
    found = {}
    for name, label, high, kept in (("clean", "fixed-swing", nominal, (rising >= first) & (rising < split)),
                                    ("follow", "supply-following", supply, rising >= split)):
        sources = np.concatenate([waves.edges(time, source, high, True), waves.edges(time, source, high, False)])
        try:
            found[name] = lockpoint.following_delay(sources, rising[kept], REFERENCE_PERIOD)
        except waves.MeasureError as error:
            raise waves.MeasureError(f"refbuf behind the {label} reference: {error}") from None
    return found


def timings(path, vdd, start, nominal, reference):
    """Frequency, clock buffer delays on both edges, the divider delay and refbuf's, of one run."""
    time, columns = waves.read(path)
    difference = waves.column(columns, "lp") - waves.column(columns, "ln")
    found = {"frequency": frequency(time, difference, start)}
    rising = waves.crossings(time, difference, 0.0, True)
    falling = waves.crossings(time, difference, 0.0, False)
    clock = waves.column(columns, "clk")
    found["clk_rise"] = delay(rising, waves.edges(time, clock, vdd, True), start)
    found["clk_fall"] = delay(falling, waves.edges(time, clock, vdd, False), start)
    found["div"] = delay(rising, waves.edges(time, waves.column(columns, "div"), vdd, True), start)
    refbuf = reference_delays(time, waves.column(columns, "ref_src"), waves.column(columns, "ref_pfd"),
                              nominal, vdd, reference)
    found["refbuf"], found["refbuf_follow"] = refbuf["clean"], refbuf["follow"]
    return found


def measure(options):
    vdd = waves.supply(options)
    low = timings(waves.run_file(argparse.Namespace(file=options.low), os.path.join("low", "push.txt")),
                  vdd - STEP_V, options.start, vdd, options.reference)
    high = timings(waves.run_file(argparse.Namespace(file=options.high), os.path.join("high", "push.txt")),
                   vdd + STEP_V, options.start, vdd, options.reference)
    period = 2 / (low["frequency"] + high["frequency"])

    figures = OrderedDict()
    figures["f_ghz"] = (low["frequency"] + high["frequency"]) / 2e9
    figures["vco_mhz_per_v"] = (high["frequency"] - low["frequency"]) / (2 * STEP_V) / 1e6
    rise = slope(low["clk_rise"], high["clk_rise"], period)
    fall = slope(low["clk_fall"], high["clk_fall"], period)
    figures["clkbuf_rise_ps_per_mv"] = rise * 1e12
    figures["clkbuf_fall_ps_per_mv"] = fall * 1e12
    figures["clkbuf_ps_per_mv"] = (rise if abs(rise) >= abs(fall) else fall) * 1e12
    divider = slope(low["div"], high["div"], period)
    figures["divider_ps_per_mv"] = divider * 1e12

    # refbuf and the path to the PFD, div less ref, for both reference cases
    for case, suffix in (("refbuf", ""), ("refbuf_follow", "_follow")):
        refbuf = lockpoint.supply_slope(high[case], low[case], STEP_V) * 1e-3
        figures[f"refbuf{suffix}_ps_per_mv"] = refbuf * 1e12
        figures[f"path{suffix}_ps_per_mv"] = (divider - refbuf) * 1e12
    figures["refbuf_delay_ps"] = (low["refbuf"] + high["refbuf"]) / 2 * 1e12
    return figures
