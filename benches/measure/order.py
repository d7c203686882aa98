# Prescaler node order

from collections import OrderedDict

import numpy as np

from . import waves

# Published order of the divide-by-4/5 counter, rebuilt from the text of Yang, Dehng and Liu,
# 'High-speed divide-by-4/5 counter for a dual-modulus prescaler' (Electronics Letters, 1997),
# section 'Circuit description'. Each row is one edge in an output period:
# node, direction, the input edge it follows, the input edge it must precede, and the edge it
# must come after. Input edges are numbered from the rising edge that starts the period
# (0 rising, 1 falling, 2 rising, ...). The letter's OUT*2 is out2.
ORDER = {
    "mc0": [
        ("ckx", "fall", 0, 1, None),
        ("out2", "fall", 0, 2, ("ckx", "fall", 0)),
        ("out", "fall", 0, 2, ("out2", "fall", 0)),
        ("ckx", "rise", 1, 2, None),
        ("ckx", "fall", 2, 3, None),
        ("out2", "rise", 2, 4, ("ckx", "fall", 2)),
        ("ckx", "rise", 3, 4, None),
        ("ckx", "fall", 4, 5, None),
        ("out2", "fall", 4, 6, ("ckx", "fall", 4)),
        ("out", "rise", 4, 6, ("out2", "fall", 4)),
        ("ckx", "rise", 5, 6, None),
        ("ckx", "fall", 6, 7, None),
        ("out2", "rise", 6, 8, ("ckx", "fall", 6)),
        ("ckx", "rise", 7, 8, None),
    ],
    "mc1": [
        ("ckx", "fall", 0, 1, None),
        ("out2", "fall", 0, 2, ("ckx", "fall", 0)),
        ("mcx", "rise", 0, 2, ("out2", "fall", 0)),
        ("out", "fall", 0, 2, ("out2", "fall", 0)),
        ("a", "rise", 0, 2, ("ckx", "fall", 0)),
        ("b", "fall", 0, 2, ("a", "rise", 0)),
        ("ckx", "rise", 1, 2, None),
        ("ckx", "fall", 2, 3, None),
        ("out2", "rise", 2, 4, ("ckx", "fall", 2)),
        ("ckx", "rise", 3, 4, None),
        ("ckx", "fall", 4, 5, None),
        ("out2", "fall", 4, 6, ("ckx", "fall", 4)),
        ("out", "rise", 4, 6, ("out2", "fall", 4)),
        ("ckx", "rise", 5, 6, None),
        ("ckx", "fall", 6, 7, None),
        ("out2", "rise", 6, 8, ("ckx", "fall", 6)),
        ("mcx", "fall", 6, 8, ("out2", "rise", 6)),
        ("ckx", "rise", 7, 8, None),
        # CKx held high through input edges 8 and 9
        ("a", "fall", 8, 9, None),
        ("b", "rise", 9, 10, ("a", "fall", 8)),
    ],
}
MODULUS = {"mc0": 4, "mc1": 5}
NODES = ("a", "b", "ckx", "mcx", "out2", "out")
COLUMNS = {"in": "in", "mc": "mc", "a": "x1.a", "b": "x1.b", "ckx": "x1.ckx",
           "mcx": "x1.mcx", "out2": "x1.out2", "out": "out"}


def arguments(parser):
    parser.add_argument("--file", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--periods", type=int, default=4, help="output periods needed in each mode")
    parser.add_argument("--skip", type=int, default=2, help="output periods ignored after settling or a mode change")


def mode_spans(time, mc, vdd):
    """Spans in which mc is steady, as (mode, start, stop)."""
    changes = np.sort(np.concatenate([waves.edges(time, mc, vdd, True),
                                      waves.edges(time, mc, vdd, False)]))
    bounds = np.concatenate([[time[0]], changes, [time[-1]]])
    spans = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time <= stop)
        level = np.median(mc[inside]) if inside.any() else 0.0
        spans.append(("mc1" if level > 0.5 * vdd else "mc0", start, stop))
    return spans


def check_period(expected, modulus, input_edges, start_index, node_edges, decisions):
    """True when one output period holds exactly the expected edges in the expected order."""
    anchors = input_edges[start_index:start_index + 2 * modulus + 3]
    if len(anchors) < 2 * modulus + 3:
        return None
    found = {}
    for node, direction, after_edge, before_edge, cause in expected:
        times = node_edges[(node, direction)]
        inside = times[(times >= anchors[after_edge]) & (times < anchors[before_edge])]
        if inside.size != 1:
            return False
        if cause is not None and (cause not in found or found[cause] >= inside[0]):
            return False
        found[(node, direction, after_edge)] = inside[0]
        if node == "mcx":
            decisions.append(inside[0] - anchors[after_edge])

    # nothing else may switch within the period
    period_start, period_stop = anchors[0], anchors[2 * modulus]
    for node in NODES:
        for direction in ("rise", "fall"):
            times = node_edges[(node, direction)]
            count = np.count_nonzero((times >= period_start) & (times < period_stop))
            wanted = sum(1 for row in expected if row[0] == node and row[1] == direction
                         and anchors[row[2]] < period_stop)
            if count != wanted:
                return False
    return True


def judge_mode(mode, spans, time, columns, vdd, options):
    input_rise = waves.edges(time, columns["in"], vdd, True)
    input_fall = waves.edges(time, columns["in"], vdd, False)
    input_edges = np.sort(np.concatenate([input_rise, input_fall]))
    node_edges = {}
    for node in NODES:
        node_edges[(node, "rise")] = waves.edges(time, columns[node], vdd, True)
        node_edges[(node, "fall")] = waves.edges(time, columns[node], vdd, False)
    modulus = MODULUS[mode]
    expected = ORDER[mode]
    passed = failed = 0
    decisions = []
    for span_mode, start, stop in spans:
        if span_mode != mode:
            continue

        # align each period on the rise of out, which follows input edge 4
        out_rise = node_edges[("out", "rise")]
        out_rise = out_rise[(out_rise > start) & (out_rise < stop)][options.skip:]
        for edge in out_rise:
            rising_before = np.nonzero(input_edges < edge)[0]
            if rising_before.size < 5:
                continue
            index = rising_before[-1]
            if input_edges[index] not in input_rise:
                index -= 1
            first = index - 4
            last = first + 2 * modulus + 2
            if first < 0 or last >= input_edges.size or input_edges[last] > stop:
                continue
            period_decisions = []
            verdict = check_period(expected, modulus, input_edges, first, node_edges, period_decisions)
            if verdict is None:
                continue
            if verdict:
                passed += 1
                decisions += period_decisions
            else:
                failed += 1
                print(f"order {mode}: period from {input_edges[first] * 1e9:.3f} ns is out of order")
    print(f"order {mode}: {passed} periods in order, {failed} not")
    return passed, failed, decisions


def measure(options):
    vdd = waves.supply(options)
    time, raw = waves.read(waves.run_file(options, "order.txt"))
    columns = {key: waves.column(raw, name) for key, name in COLUMNS.items()}
    spans = mode_spans(time, columns["mc"], vdd)
    figures = OrderedDict()
    for mode in ("mc0", "mc1"):
        passed, failed, decisions = judge_mode(mode, spans, time, columns, vdd, options)
        figures[f"{mode}_ok"] = 1 if failed == 0 and passed >= options.periods else 0

    # slowest MCx change after the input edge that starts it, in periods that kept the order
    if decisions:
        figures["mcx_delay_ps"] = max(decisions) * 1e12
    return figures
