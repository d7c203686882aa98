# Divider periods, retime margins and the frequency count

import argparse
import os
from collections import OrderedDict

import numpy as np

from . import waves

MODULI = (32, 31)
BITS = 11

# Window runs at the channels' frequencies: name suffix, run folder and modulus
CHANNELS = (("2g0", "w2g0", 32), ("1g94", "w1g94", 31))


def arguments(parser):
    parser.add_argument("--file", default=None, help="wrdata file of the N = 32 run")
    parser.add_argument("--file31", default=None, help="wrdata file of the N = 31 run")
    parser.add_argument("--count-file", default=None, help="wrdata file of the frequency count run")
    parser.add_argument("--file-2g0", default=None, help="wrdata file of the window run at 2.0 GHz")
    parser.add_argument("--file-1g94", default=None, help="wrdata file of the window run at 1.9375 GHz")
    parser.add_argument("--window-skip", type=int, default=2,
                        help="div periods dropped at the start of a window run")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--skip", type=int, default=2,
                        help="div periods dropped at the start of a long run, after the held start")
    parser.add_argument("--cycles", type=int, default=100, help="length of the gate window in clock cycles")


def periods(path, modulus, vdd, skip):
    """Count div periods that differ from modulus input periods by a quarter period or more."""
    time, columns = waves.read(path)
    clock = waves.column(columns, "in")
    div = waves.column(columns, "div")

    # measure the input period, leaving out the gap while divbuf's bias starts up
    clock_edges = waves.edges(time, clock, vdd)
    if clock_edges.size < 2:
        raise waves.MeasureError(f"{path}: no input clock")
    gaps = np.diff(clock_edges)
    input_period = float(np.mean(gaps[gaps < 1.5 * np.median(gaps)]))

    # judge every settled output period
    div_periods = np.diff(waves.edges(time, div, vdd))[skip:]
    wrong = np.abs(div_periods - modulus * input_period) >= 0.25 * input_period
    print(f"N = {modulus}: input period {input_period * 1e12:.2f} ps, "
          f"{div_periods.size} div periods, {int(wrong.sum())} wrong", flush=True)
    return int(wrong.sum()), int(div_periods.size)


def around(path, data, sampling):
    """Least time from a sampling edge to the next data edge, and from a data edge to the next
    sampling edge."""
    data = data[(data > sampling[0]) & (data < sampling[-1])] if sampling.size else data[:0]
    if data.size == 0:
        raise waves.MeasureError(f"{path}: no data edge between two sampling edges")
    index = np.searchsorted(sampling, data)
    after = data - sampling[index - 1]
    before = sampling[index] - data
    return float(after.min()), float(before.min())


def settled(path, time, columns, vdd, skip):
    """Time of the div edge that ends the settling periods."""
    div = waves.edges(time, waves.column(columns, "div"), vdd)
    if div.size <= skip:
        raise waves.MeasureError(f"{path}: {div.size} div edges, more than {skip} needed")
    return div[skip]


def margins(path, vdd, skip):
    """Margins of retime's first flip-flop, which samples on ck (its clock at half the supply).

    The data edges are the edges of pre while the frame marker is high, which are the only ones
    that reach that flip-flop.
    """
    time, columns = waves.read(path)
    start = settled(path, time, columns, vdd, skip)
    pre = waves.column(columns, "pre")
    frame = waves.column(columns, "frame")
    sampling = waves.crossings(time, waves.column(columns, "ck"), 0.5 * vdd)
    data = np.concatenate([waves.crossings(time, pre, 0.5 * vdd, rising) for rising in (True, False)])
    data = np.sort(data[(np.interp(data, time, frame) > 0.5 * vdd) & (data > start)])
    return around(path, data, sampling)


def window(path, vdd, skip):
    """Window of the CML master: from each crossing of its data pair (rq against rqb) back to the
    last rising crossing of ckp over ckn, where the master samples, and on to the next one."""
    time, columns = waves.read(path)
    start = settled(path, time, columns, vdd, skip)
    clock = waves.column(columns, "ckp") - waves.column(columns, "ckn")
    sampling = waves.crossings(time, clock, 0.0, True)
    pair = waves.column(columns, "rq") - waves.column(columns, "rqb")
    data = np.sort(np.concatenate([waves.crossings(time, pair, 0.0, rising) for rising in (True, False)]))
    return around(path, data[data > start], sampling)


def count(path, vdd, cycles):
    """The count left in the counter after one gate window, and the clock edges inside the window
    that the synchroniser saw.

    The first synchroniser stage (gate1) changes a clock-to-output delay after the clock edge that
    took the gate, so the clock edges between its two changes are the ones that must be counted.
    That window must be the gate window to within one cycle of the given length.
    """
    time, columns = waves.read(path)
    clock = waves.column(columns, "pre")
    opened = waves.crossings(time, waves.column(columns, "gate"), 0.5 * vdd, True)
    closed = waves.crossings(time, waves.column(columns, "gate"), 0.5 * vdd, False)
    if opened.size != 1 or closed.size != 1 or closed[0] <= opened[0]:
        raise waves.MeasureError(f"{path}: expected one gate window, found {opened.size} openings "
                                 f"and {closed.size} closings")
    taken = waves.crossings(time, waves.column(columns, "gate1"), 0.5 * vdd, True)
    dropped = waves.crossings(time, waves.column(columns, "gate1"), 0.5 * vdd, False)
    if taken.size != 1 or dropped.size != 1 or dropped[0] <= taken[0]:
        raise waves.MeasureError(f"{path}: the synchroniser did not take one window")

    # expected count: clock edges inside the synchronised window
    edges = waves.crossings(time, clock, 0.5 * vdd, True)
    expected = int(np.sum((edges > taken[0]) & (edges <= dropped[0])))
    if abs(expected - cycles) > 1:
        raise waves.MeasureError(f"{path}: the synchroniser kept {expected} clock edges of a "
                                 f"{cycles}-cycle gate window")

    # read the bits at the end of the run
    found = 0
    for bit in range(BITS):
        level = waves.column(columns, f"q{bit}")[-1]
        if 0.2 * vdd < level < 0.8 * vdd:
            raise waves.MeasureError(f"{path}: q{bit} ends at {level:.3f} V, between the logic levels")
        found |= int(level > 0.5 * vdd) << bit

    # narrowest pulse of the gated clock
    gated = waves.column(columns, "gclk")
    rises = waves.crossings(time, gated, 0.5 * vdd, True)
    falls = waves.crossings(time, gated, 0.5 * vdd, False)
    if rises.size == 0:
        raise waves.MeasureError(f"{path}: the gated clock never rose")
    falls = falls[falls > rises[0]]
    pulses = min(rises.size, falls.size)
    narrowest = float(np.min(falls[:pulses] - rises[:pulses])) if pulses else 0.0
    # mean power while the window is open
    inside = (time > opened[0]) & (time < closed[0])
    power = float(np.mean(waves.column(columns, "supply")[inside])) * vdd
    print(f"count: {expected} clock edges in the window, {found} counted, {rises.size} gated pulses",
          flush=True)
    return found, expected, narrowest, power


def measure(options):
    vdd = waves.supply(options)
    files = {
        32: waves.run_file(argparse.Namespace(file=options.file), os.path.join("n32", "divider.txt")),
        31: waves.run_file(argparse.Namespace(file=options.file31), os.path.join("n31", "divider.txt")),
    }
    results = {modulus: periods(files[modulus], modulus, vdd, options.skip) for modulus in MODULI}
    figures = OrderedDict()
    figures["n32_errors"] = results[32][0]
    figures["n31_errors"] = results[31][0]
    figures["periods_checked"] = min(results[32][1], results[31][1])

    # retime margins over both runs at 2.4 GHz, then at each channel
    for name, measure_one in (("first", margins), ("window", window)):
        found = [measure_one(files[modulus], vdd, options.skip) for modulus in MODULI]
        figures[f"{name}_after_ps_2g4"] = min(after for after, _ in found) * 1e12
        figures[f"{name}_before_ps_2g4"] = min(before for _, before in found) * 1e12
    for suffix, folder, _ in CHANNELS:
        path = waves.run_file(argparse.Namespace(file=getattr(options, f"file_{suffix}")),
                              os.path.join(folder, "divider.txt"))
        for name, measure_one in (("first", margins), ("window", window)):
            after, before = measure_one(path, vdd, options.window_skip)
            figures[f"{name}_after_ps_{suffix}"] = after * 1e12
            figures[f"{name}_before_ps_{suffix}"] = before * 1e12

    # frequency count
    count_file = waves.run_file(argparse.Namespace(file=options.count_file), os.path.join("count", "fcount.txt"))
    counted, expected, narrowest, power = count(count_file, vdd, options.cycles)
    figures["fcount_count"] = counted
    figures["fcount_expected"] = expected
    figures["fcount_error"] = counted - expected
    figures["fcount_narrowest_ps"] = narrowest * 1e12
    figures["fcount_power_uw"] = power * 1e6
    return figures
