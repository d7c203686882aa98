# Prescaler output periods

from collections import OrderedDict

import numpy as np

from . import waves
from .order import MODULUS, mode_spans


def arguments(parser):
    parser.add_argument("--file", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--skip", type=int, default=2, help="output periods ignored after settling or a mode change")


def judge_span(out_rise, input_period, modulus, start, stop, skip):
    """Wrong output periods and periods judged in one span of steady mc."""
    edges = out_rise[(out_rise > start) & (out_rise < stop)][skip:]
    periods = np.diff(edges)
    errors = int(np.count_nonzero(np.abs(periods - modulus * input_period) > 0.25 * input_period))

    # a stopped output leaves a long tail with no edges
    last = edges[-1] if edges.size else start
    if stop - last > 2 * modulus * input_period:
        errors += 1
    return errors, periods.size


def measure(options):
    vdd = waves.supply(options)
    time, raw = waves.read(waves.run_file(options, "prescaler.txt"))
    clock = waves.column(raw, "in")
    mc = waves.column(raw, "mc")
    out = waves.column(raw, "out")

    # take the input period from the input clock itself
    input_rise = waves.edges(time, clock, vdd, True)
    if input_rise.size < 16:
        raise waves.MeasureError("the input clock has too few edges")
    input_period = float(np.median(np.diff(input_rise)))
    print(f"prescaler: input period {input_period * 1e12:.1f} ps")

    out_rise = waves.edges(time, out, vdd, True)
    errors = {"mc0": 0, "mc1": 0}
    checked = {"mc0": 0, "mc1": 0}
    for mode, start, stop in mode_spans(time, mc, vdd):
        span_errors, span_checked = judge_span(out_rise, input_period, MODULUS[mode], start, stop, options.skip)
        print(f"prescaler: {mode} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
              f"{span_checked} periods, {span_errors} wrong")
        errors[mode] += span_errors
        checked[mode] += span_checked

    figures = OrderedDict()
    figures["div4_errors"] = errors["mc0"]
    figures["div5_errors"] = errors["mc1"]
    figures["periods_checked"] = min(checked["mc0"], checked["mc1"])
    figures["errors"] = errors["mc0"] + errors["mc1"]
    return figures
