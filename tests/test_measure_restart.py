# Divider restart measurement

import argparse

import numpy as np
import pytest

from benches.measure import restart, waves
from tests.synthetic import VDD, square

PERIOD = 0.5e-9
STEP = 10e-12
MODULUS = 32
RELEASE = 20.3e-9


def write_case(path, first=3e-9, second=None, during=None, columns=None):
    """Input clock, the counters' clock at 4 input periods, hold falling at RELEASE and div rising
    first seconds past 32 input periods after it, then second seconds after that (32 periods)."""
    stop = RELEASE + 2 * MODULUS * PERIOD + 10e-9
    time = np.arange(0, stop, STEP)
    cycles = int(stop / PERIOD) + 1
    clock = square(time, np.arange(cycles) * PERIOD, PERIOD / 2)
    clk = square(time, np.arange(0, cycles, 4) * PERIOD + 0.1e-9, 2 * PERIOD)
    hold = VDD - square(time, [RELEASE], stop)
    rises = [RELEASE + MODULUS * PERIOD + first]
    rises.append(rises[0] + (MODULUS * PERIOD if second is None else second))
    if during is not None:
        rises.insert(0, during)
    div = square(time, rises, 2 * PERIOD)
    names = columns or ["time", "v(in)", "v(div)", "v(pre)", "v(hold)", "clk"]
    np.savetxt(path, np.column_stack([time, clock, div, clk, hold, clk]), header=" ".join(names), comments="")
    return path


def test_known_answer(tmp_path):
    print("checking a first edge 3 ns past 32 input periods, released 1.2 ns after a clk fall")
    found = restart.restart(write_case(tmp_path / "run.txt"), MODULUS, VDD)
    assert found["offset"] == pytest.approx(3e-9, abs=2 * STEP)
    assert found["period_error"] == pytest.approx(0, abs=2 * STEP)
    assert found["input_period"] == pytest.approx(PERIOD, abs=STEP)
    assert found["phase"] == pytest.approx(1.2e-9 / 2e-9, abs=0.02)


def test_command_line(tmp_path):
    print("checking the figures printed for one run")
    parser = argparse.ArgumentParser()
    restart.arguments(parser)
    options = parser.parse_args(["--file", str(write_case(tmp_path / "run.txt", first=4e-9)), "--modulus", "32",
                                 "--vdd", str(VDD)])
    figures = restart.measure(options)
    assert figures["first_edge_ns"] == pytest.approx(4.0, abs=0.03)


def test_edge_during_hold_fails(tmp_path):
    print("checking that a div edge while hold is high fails")
    with pytest.raises(waves.MeasureError, match="during hold"):
        restart.restart(write_case(tmp_path / "run.txt", during=10e-9), MODULUS, VDD)


def test_missing_edge_fails(tmp_path):
    print("checking that a run with no second div edge fails")
    with pytest.raises(waves.MeasureError, match="div edges after the release"):
        restart.restart(write_case(tmp_path / "run.txt", second=40e-9), MODULUS, VDD)


def test_early_edge_fails(tmp_path):
    print("checking that a first edge in the first three quarters of a period fails")
    with pytest.raises(waves.MeasureError, match="under 0.75"):
        restart.restart(write_case(tmp_path / "run.txt", first=-6e-9), MODULUS, VDD)


def test_lost_frame_fails(tmp_path):
    print("checking that a first period one prescaler cycle short fails")
    with pytest.raises(waves.MeasureError, match="input periods, not 32"):
        restart.restart(write_case(tmp_path / "run.txt", second=28 * PERIOD), MODULUS, VDD)


def test_missing_column_fails(tmp_path):
    print("checking that a file without hold fails")
    path = write_case(tmp_path / "run.txt", columns=["time", "v(in)", "v(div)", "v(pre)", "v(other)", "clk"])
    with pytest.raises(waves.MeasureError, match="no column hold"):
        restart.restart(path, MODULUS, VDD)


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled file fails")
    path = tmp_path / "run.txt"
    path.write_text("time v(in) v(div) v(pre) v(hold) clk\n0 0 0 0 1.2 0\n1e-12 0 zero\n")
    with pytest.raises(waves.MeasureError):
        restart.restart(path, MODULUS, VDD)
