# Prescaler period measurement

import argparse

import numpy as np
import pytest

from benches.measure import prescaler, waves
from tests.synthetic import square

VDD = 1.2
PERIOD = 400e-12
STEP = 10e-12


def write_case(path, moduli, switch_period):
    """Input clock, mc and an output whose periods are the given input-period counts."""
    cycles = sum(moduli) + 8
    time = np.arange(0, cycles * PERIOD, STEP)
    clock = square(time, np.arange(cycles) * PERIOD, PERIOD / 2)
    rises = np.cumsum([0] + list(moduli)) * PERIOD + 3 * PERIOD + 50e-12
    out = square(time, rises[:-1], 2 * PERIOD)
    mc = np.where(time >= switch_period * PERIOD, VDD, 0.0)
    np.savetxt(path, np.column_stack([time, clock, mc, out]), header="time v(in) v(mc) v(out)", comments="")


def run(path):
    parser = argparse.ArgumentParser()
    prescaler.arguments(parser)
    return prescaler.measure(parser.parse_args(["--file", str(path), "--vdd", str(VDD)]))


def modes(count4, count5):
    return [4] * count4 + [5] * count5, 3 + 4 * count4


def test_correct_division(tmp_path):
    print("checking 70 periods of 4 then 66 of 5")
    moduli, switch = modes(70, 66)
    write_case(tmp_path / "p.txt", moduli, switch)
    figures = run(tmp_path / "p.txt")
    assert figures["div4_errors"] == 0
    assert figures["div5_errors"] == 0
    assert figures["periods_checked"] == 63


def test_smaller_count_is_reported(tmp_path):
    print("checking the smaller count in both orders")
    moduli, switch = modes(40, 66)
    write_case(tmp_path / "p.txt", moduli, switch)
    assert run(tmp_path / "p.txt")["periods_checked"] == 37
    moduli, switch = modes(70, 30)
    write_case(tmp_path / "p.txt", moduli, switch)
    assert run(tmp_path / "p.txt")["periods_checked"] == 27


def test_one_short_period_in_each_mode(tmp_path):
    print("checking one period of 3 among fours and one of 6 among fives")
    moduli, switch = modes(70, 66)
    moduli[30] = 3
    moduli[100] = 6
    write_case(tmp_path / "p.txt", moduli, switch)
    figures = run(tmp_path / "p.txt")
    assert figures["div4_errors"] == 1
    assert figures["div5_errors"] == 1
    assert figures["errors"] == 2


def test_double_period_fails(tmp_path):
    print("checking a divide by 8 where 4 is expected")
    moduli = [8] * 35 + [5] * 66
    write_case(tmp_path / "p.txt", moduli, 3 + 8 * 35)
    figures = run(tmp_path / "p.txt")
    assert figures["div4_errors"] >= 30
    assert figures["div5_errors"] == 0
    assert figures["errors"] == figures["div4_errors"]


def test_swapped_modes_fail(tmp_path):
    print("checking divide by 5 with mc low and by 4 with mc high")
    moduli = [5] * 60 + [4] * 60
    write_case(tmp_path / "p.txt", moduli, 3 + 5 * 60)
    figures = run(tmp_path / "p.txt")
    assert figures["div4_errors"] >= 50
    assert figures["div5_errors"] >= 50


def test_stopped_output_fails(tmp_path):
    print("checking an output that stops in divide by 5")
    moduli, switch = modes(70, 10)
    write_case(tmp_path / "p.txt", moduli + [400], switch)
    figures = run(tmp_path / "p.txt")
    assert figures["div5_errors"] >= 1


def test_missing_file_fails(tmp_path):
    print("checking a missing file")
    with pytest.raises(waves.MeasureError):
        run(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    print("checking a garbled file")
    path = tmp_path / "p.txt"
    path.write_text("time v(in) v(mc) v(out)\n0 0 0 0\n1e-12 0 0\n")
    with pytest.raises(waves.MeasureError):
        run(path)


def test_empty_file_fails(tmp_path):
    print("checking an empty file")
    path = tmp_path / "p.txt"
    path.write_text("")
    with pytest.raises(waves.MeasureError):
        run(path)
