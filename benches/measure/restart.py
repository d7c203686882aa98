# Divider restart after hold

import numpy as np

from . import waves

# The first div edge must not come earlier than this share of a divider period after the release.
EARLIEST = 0.75


def arguments(parser):
    parser.add_argument("--file", required=True, help="wrdata file of one release run")
    parser.add_argument("--modulus", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=None)


def restart(path, modulus, vdd):
    """Time from hold's fall to the first div rising edge less modulus input periods, the error of
    the next div period, and the release's phase in the counters' clock period."""
    time, columns = waves.read(path)
    hold = waves.column(columns, "hold")
    div = waves.column(columns, "div")

    # find the release
    falls = waves.crossings(time, hold, 0.5 * vdd, False)
    rises = waves.crossings(time, hold, 0.5 * vdd, True)
    if falls.size != 1 or rises.size:
        raise waves.MeasureError(f"{path}: hold fell {falls.size} times and rose {rises.size} times, "
                                 "expected one fall")
    release = float(falls[0])

    # input period after the release
    clock = waves.edges(time, waves.column(columns, "in"), vdd)
    clock = clock[clock > release]
    if clock.size < 2:
        raise waves.MeasureError(f"{path}: no input clock after the release")
    input_period = float(np.median(np.diff(clock)))

    # div edges on either side of the release
    edges = waves.edges(time, div, vdd)
    during = edges[edges < release]
    if during.size:
        raise waves.MeasureError(f"{path}: div rose at {during[0] * 1e9:.3f} ns, during hold")
    after = edges[edges > release]
    if after.size < 2:
        raise waves.MeasureError(f"{path}: {after.size} div edges after the release, 2 needed")
    offset = float(after[0] - release - modulus * input_period)
    if after[0] - release < EARLIEST * modulus * input_period:
        raise waves.MeasureError(f"{path}: first div edge {(after[0] - release) * 1e9:.3f} ns after the "
                                 f"release, under {EARLIEST} of a divider period")
    period_error = float(after[1] - after[0] - modulus * input_period)
    if abs(period_error) >= 0.25 * input_period:
        raise waves.MeasureError(f"{path}: the first div period after the release is "
                                 f"{(after[1] - after[0]) / input_period:.2f} input periods, not {modulus}")

    # phase of the release in the counters' clock, which take its falling edge
    counted = waves.edges(time, waves.column(columns, "clk"), vdd, rising=False)
    before = counted[counted < release]
    if before.size < 2:
        raise waves.MeasureError(f"{path}: fewer than two clk edges before the release")
    phase = float((release - before[-1]) / (before[-1] - before[-2]))
    return {"release": release, "offset": offset, "period_error": period_error, "phase": phase,
            "input_period": input_period}


def measure(options):
    vdd = waves.supply(options)
    found = restart(options.file, options.modulus, vdd)
    return {"first_edge_ns": found["offset"] * 1e9, "period_error_ps": found["period_error"] * 1e12,
            "release_phase": found["phase"]}
