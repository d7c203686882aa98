# Node order measurement

import argparse
from collections import defaultdict

import numpy as np
import pytest

from benches.measure import order, waves

VDD = 1.2
PERIOD = 400
NODES = ("in", "mc", "x1.a", "x1.b", "x1.ckx", "x1.mcx", "x1.out2", "out")


def simulate(switch, stop, nand_delay=30, glitch_a=False, out_on_rise=False, b_early=False):
    """Edge times in ps of a behavioural counter built as the letter describes."""
    level = {"in": 0, "mc": 0, "x1.a": 1, "x1.b": 0, "x1.ckx": 1, "x1.mcx": 1, "x1.out2": 0, "out": 0}
    trace = {node: [(0, value)] for node, value in level.items()}
    pending = defaultdict(list)

    def later(delay, node, value):
        pending[now + delay].append((node, value))

    for now in range(stop):
        changed = {}
        wanted = {"in": 1 if now % PERIOD < PERIOD // 2 else 0, "mc": 1 if now >= switch else 0}
        for node, value in pending.pop(now, []) + list(wanted.items()):
            if node == "toggle":
                node, value = value, 1 - level[value]
            if level[node] != value:
                level[node] = value
                changed[node] = value
                trace[node].append((now, value))

        # clock preprocessor
        if changed.get("in") == 1:
            if level["x1.mcx"] or level["x1.b"]:
                later(30, "x1.ckx", 0)
                if glitch_a:
                    later(10, "x1.a", 0)
                    later(25, "x1.a", 1)
            else:
                later(40, "x1.a", 0)
        if changed.get("in") == 0:
            later(30, "x1.ckx", 1)
            if level["x1.a"] == 0 or b_early:
                later(30, "x1.b", 1)
        if changed.get("x1.ckx") == 0:
            later(60, "toggle", "x1.out2")
            if level["x1.a"] == 0:
                later(20, "x1.a", 1)
        if changed.get("x1.a") == 1 and level["x1.b"] == 1:
            later(20, "x1.b", 0)

        # toggle flip-flops and mode NAND
        if "x1.out2" in changed and changed["x1.out2"] == (1 if out_on_rise else 0):
            later(60, "toggle", "out")
        nand = 0 if level["mc"] and level["out"] and level["x1.out2"] else 1
        if nand != level["x1.mcx"] and not any(n == "x1.mcx" for items in pending.values() for n, _ in items):
            later(nand_delay, "x1.mcx", nand)
    return trace


def write_waves(path, trace, stop, step=2, ramp=10):
    time = np.arange(0, stop, step, dtype=float)
    columns = [time * 1e-12]
    for node in NODES:
        points_t, points_v = [], []
        previous = trace[node][0][1]
        for when, value in trace[node]:
            points_t += [when, when + ramp]
            points_v += [previous * VDD, value * VDD]
            previous = value
        columns.append(np.interp(time, points_t, points_v))
    header = "time " + " ".join(f"v({node})" for node in NODES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def run(path, periods=4):
    parser = argparse.ArgumentParser()
    order.arguments(parser)
    options = parser.parse_args(["--file", str(path), "--vdd", str(VDD), "--periods", str(periods)])
    return order.measure(options)


def case(tmp_path, stop=40000, switch=16000, **faults):
    path = tmp_path / "order.txt"
    write_waves(path, simulate(switch, stop, **faults), stop)
    return run(path)


def test_published_order_passes(tmp_path):
    print("checking a counter built as the letter describes")
    figures = case(tmp_path)
    assert figures["mc0_ok"] == 1
    assert figures["mc1_ok"] == 1
    assert figures["mcx_delay_ps"] == pytest.approx(120, abs=2)


def test_mcx_delay_follows_the_nand(tmp_path):
    print("checking the MCx delay with a slower NAND")
    figures = case(tmp_path, nand_delay=90)
    assert figures["mc1_ok"] == 1
    assert figures["mcx_delay_ps"] == pytest.approx(180, abs=2)


def test_slow_nand_fails_divide_by_five_only(tmp_path):
    print("checking an MCx that decides after one input period")
    figures = case(tmp_path, nand_delay=PERIOD + 50)
    assert figures["mc0_ok"] == 1
    assert figures["mc1_ok"] == 0


def test_glitch_on_a_fails_both_modes(tmp_path):
    print("checking a glitch on A at every input rise")
    figures = case(tmp_path, glitch_a=True)
    assert (figures["mc0_ok"], figures["mc1_ok"]) == (0, 0)


def test_wrong_edge_of_second_flip_flop_fails(tmp_path):
    print("checking out toggling on the rise of out2")
    figures = case(tmp_path, out_on_rise=True)
    assert figures["mc0_ok"] == 0


def test_b_rising_before_a_falls_fails(tmp_path):
    print("checking B rising without A")
    figures = case(tmp_path, b_early=True)
    assert figures["mc1_ok"] == 0


def test_too_few_periods_fails(tmp_path):
    print("checking a run too short for the periods asked")
    path = tmp_path / "order.txt"
    write_waves(path, simulate(16000, 40000), 40000)
    figures = run(path, periods=40)
    assert (figures["mc0_ok"], figures["mc1_ok"]) == (0, 0)


def test_missing_file_fails(tmp_path):
    print("checking a missing file")
    with pytest.raises(waves.MeasureError):
        run(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    print("checking a garbled file")
    path = tmp_path / "order.txt"
    path.write_text("time v(in) v(mc)\n0 0 0\n1e-12 zero 0\n")
    with pytest.raises(waves.MeasureError):
        run(path)


def test_missing_node_fails(tmp_path):
    print("checking a file without node B")
    path = tmp_path / "order.txt"
    path.write_text("time v(in) v(mc) v(x1.a)\n0 0 0 0\n1e-12 1 0 0\n")
    with pytest.raises(waves.MeasureError):
        run(path)
