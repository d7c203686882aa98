# Loop measurement tests

import numpy as np
import pytest

from benches.measure import loop
from benches.measure.__main__ import main

VDD = 1.2
STEP = 10e-12


def square(time, period, delay=0.0, edge=40e-12):
    """A square wave with linear edges, rising at delay + k * period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def write(path, ratio=32, offset_late=0.0, offset_early=2e-9, switch_at=1.5e-6, ppm=0.0, stop=3.0e-6, div_ppm=0.0):
    """Reference at 62.5 MHz, divider late by offset_early until switch_at and offset_late after it."""
    print(f"writing {path.name}: late {offset_late * 1e12:.1f} ps, {ppm} ppm")
    time = np.arange(0, stop, STEP)
    period = 16e-9
    ref = square(time, period, 1e-9)
    div_period = period / (1 + div_ppm * 1e-6)
    div = np.where(time < switch_at, square(time, div_period, 1e-9 + offset_early), square(time, div_period, 1e-9 + offset_late))
    clock = square(time, period / ratio / (1 + ppm * 1e-6), 0.1e-9, 20e-12)
    np.savetxt(path, np.column_stack([time, ref, div, clock]), fmt="%.9e", header="time v(ref) v(div) v(clk)", comments="")
    return path


def run(path, *extra):
    return main(["loop", "--file", str(path), "--vdd", str(VDD), *extra])


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_settled_offset_and_sign(tmp_path, capsys):
    assert run(write(tmp_path / "late.txt", offset_late=30e-12)) == 0
    late = figures(capsys)
    assert late["settled_error_ps"] == pytest.approx(30, abs=0.5)
    assert late["phase_offset_ps"] == pytest.approx(30, abs=0.5)
    assert late["settle_time_ns"] == pytest.approx(1505, abs=17)

    assert run(write(tmp_path / "early.txt", offset_late=-30e-12)) == 0
    early = figures(capsys)
    assert early["settled_error_ps"] == pytest.approx(30, abs=0.5)
    assert early["phase_offset_ps"] == pytest.approx(-30, abs=0.5)


def test_frequency_error_and_ratio(tmp_path, capsys):
    path = write(tmp_path / "fast.txt", ppm=10.0)
    assert run(path) == 0
    assert figures(capsys)["freq_error_ppm"] == pytest.approx(10, abs=0.5)

    # a clock at N = 32 judged as N = 31 is 3.2 % off
    assert run(path, "--ratio", "31") == 0
    assert figures(capsys)["freq_error_ppm"] == pytest.approx(1e6 * (32 / 31 - 1), rel=1e-3)


def test_frequency_from_divider_edges(tmp_path, capsys):
    path = write(tmp_path / "divider.txt", div_ppm=15.0)
    assert run(path, "--clock", "") == 0
    assert figures(capsys)["freq_error_ppm"] == pytest.approx(15, abs=0.5)


def test_worst_offset_in_either_order(tmp_path, capsys):
    # 40 ps early in the window then 10 ps, and the other way round
    for first, second in ((40e-12, 10e-12), (10e-12, 40e-12)):
        path = write(tmp_path / "two.txt", offset_early=first, offset_late=second, switch_at=2.5e-6)
        assert run(path) == 0
        assert figures(capsys)["settled_error_ps"] == pytest.approx(40, abs=0.5)


def test_unsettled_loop_reports_end(tmp_path, capsys):
    assert run(write(tmp_path / "never.txt", offset_late=200e-12)) == 0
    found = figures(capsys)
    assert found["settled_error_ps"] == pytest.approx(200, abs=0.5)
    assert found["settle_time_ns"] == pytest.approx(3000, abs=1)


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert run(tmp_path / "absent.txt") == 1

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref) v(div) v(clk)\n0 0 0 0\n1e-12 0 zero 0\n")
    assert run(garbled) == 1

    short = tmp_path / "short.txt"
    write(short, stop=0.5e-6)
    assert run(short) == 1

    nodiv = tmp_path / "nodiv.txt"
    nodiv.write_text("time v(ref) v(clk)\n0 0 0\n1e-12 0 0\n")
    assert run(nodiv) == 1
    assert "measure loop" in capsys.readouterr().err
