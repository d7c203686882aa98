# Divider period check

import argparse
from collections import OrderedDict

import numpy as np

from . import waves

MODULI = (32, 31)


def arguments(parser):
    parser.add_argument("--file", default=None, help="wrdata file of the N = 32 run")
    parser.add_argument("--file31", default=None, help="wrdata file of the N = 31 run")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--skip", type=int, default=2,
                        help="div periods dropped at the start while the counters settle")


def periods(path, modulus, vdd, skip):
    """Count div periods that differ from modulus input periods by a quarter period or more."""
    time, columns = waves.read(path)
    clock = waves.column(columns, "in")
    div = waves.column(columns, "div")

    # measure the input period
    clock_edges = waves.edges(time, clock, vdd)
    if clock_edges.size < 2:
        raise waves.MeasureError(f"{path}: no input clock")
    input_period = float(np.mean(np.diff(clock_edges)))

    # judge every settled output period
    div_periods = np.diff(waves.edges(time, div, vdd))[skip:]
    wrong = np.abs(div_periods - modulus * input_period) >= 0.25 * input_period
    print(f"N = {modulus}: input period {input_period * 1e12:.2f} ps, "
          f"{div_periods.size} div periods, {int(wrong.sum())} wrong")
    return int(wrong.sum()), int(div_periods.size)


def measure(options):
    vdd = waves.supply(options)
    files = {
        32: waves.run_file(options, "divider_n32.txt"),
        31: waves.run_file(argparse.Namespace(file=options.file31), "divider_n31.txt"),
    }
    results = {modulus: periods(files[modulus], modulus, vdd, options.skip) for modulus in MODULI}
    figures = OrderedDict()
    figures["n32_errors"] = results[32][0]
    figures["n31_errors"] = results[31][0]
    figures["periods_checked"] = min(results[32][1], results[31][1])
    return figures
