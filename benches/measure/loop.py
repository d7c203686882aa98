# Loop lock figures

import numpy as np

from .waves import MeasureError, column, edges, read, run_file, supply

REFERENCE_HZ = 62.5e6


def arguments(parser):
    parser.add_argument("--file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--ratio", type=int, default=32)
    parser.add_argument("--ref", default="ref")
    parser.add_argument("--div", default="div")
    parser.add_argument("--clock", default="clk", help="output clock column; empty to count divider edges")
    parser.add_argument("--settled", type=int, default=32, help="reference cycles judged for phase")
    parser.add_argument("--counted", type=int, default=64, help="reference cycles judged for frequency")


def offsets(ref_edges, div_edges):
    """Offset of the nearest divider edge from each reference edge (positive: divider late)."""
    if div_edges.size == 0:
        raise MeasureError("the divider never switched")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before, after = div_edges[index - 1], div_edges[index]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def measure(options):
    time, columns = read(run_file(options, "loop.txt"))
    vdd = supply(options)
    ref = edges(time, column(columns, options.ref), vdd)
    div = edges(time, column(columns, options.div), vdd)
    clock = edges(time, column(columns, options.clock), vdd) if options.clock else div
    ratio = options.ratio if options.clock else 1

    # judge the last reference cycles
    needed = max(options.settled, options.counted) + 1
    if ref.size < needed:
        raise MeasureError(f"{ref.size} reference edges, {needed} needed")
    reference_period = np.mean(np.diff(ref[-needed:]))
    if abs(reference_period * REFERENCE_HZ - 1) > 0.01:
        raise MeasureError(f"reference period {reference_period * 1e9:.3f} ns is not 62.5 MHz")
    phase = offsets(ref[-options.settled:], div)

    # count output cycles over the frequency window
    start, stop = ref[-options.counted - 1], ref[-1]
    inside = clock[(clock >= start - 0.5 * reference_period / ratio) & (clock <= stop + 0.5 * reference_period / ratio)]
    if inside.size < 2:
        raise MeasureError("no output clock in the frequency window")
    output_hz = (inside.size - 1) / (inside[-1] - inside[0])
    error_ppm = (output_hz * reference_period / ratio - 1) * 1e6

    # find when the phase last left 50 ps
    every = offsets(ref, div)
    outside = np.nonzero(np.abs(every) > 50e-12)[0]
    if outside.size == 0:
        settled_at = ref[0]
    elif outside[-1] + 1 < ref.size:
        settled_at = ref[outside[-1] + 1]
    else:
        settled_at = time[-1]

    return {
        "settled_error_ps": float(np.max(np.abs(phase))) * 1e12,
        "phase_offset_ps": float(np.mean(phase)) * 1e12,
        "freq_error_ppm": abs(error_ppm),
        "settle_time_ns": float(settled_at) * 1e9,
    }
