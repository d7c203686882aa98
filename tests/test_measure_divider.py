# Divider period measurement

import argparse

import numpy as np
import pytest

from benches.measure import divider, waves
from tests.synthetic import square

VDD = 1.2
PERIOD = 1 / 2.4e9
STEP = 20e-12


def write_case(path, moduli):
    """Input clock and a div output whose periods are the given input-period counts."""
    cycles = sum(moduli) + 40
    time = np.arange(0, cycles * PERIOD, STEP)
    clock = square(time, np.arange(cycles) * PERIOD, PERIOD / 2)
    rises = np.cumsum([0] + list(moduli)) * PERIOD + 5 * PERIOD + 60e-12
    div = square(time, rises, 4 * PERIOD)
    np.savetxt(path, np.column_stack([time, clock, div]), header="time v(in) v(div)", comments="")


def run(first, second, *extra):
    parser = argparse.ArgumentParser()
    divider.arguments(parser)
    options = ["--file", str(first), "--file31", str(second), "--vdd", str(VDD), *extra]
    return divider.measure(parser.parse_args(options))


def test_correct_division(tmp_path):
    print("checking 70 periods of 32 and 68 of 31")
    write_case(tmp_path / "a.txt", [32] * 70)
    write_case(tmp_path / "b.txt", [31] * 68)
    figures = run(tmp_path / "a.txt", tmp_path / "b.txt")
    assert figures["n32_errors"] == 0
    assert figures["n31_errors"] == 0
    assert figures["periods_checked"] == 66


def test_smaller_count_is_reported(tmp_path):
    print("checking the smaller count in both orders")
    write_case(tmp_path / "a.txt", [32] * 50)
    write_case(tmp_path / "b.txt", [31] * 68)
    assert run(tmp_path / "a.txt", tmp_path / "b.txt")["periods_checked"] == 48
    write_case(tmp_path / "a.txt", [32] * 70)
    write_case(tmp_path / "b.txt", [31] * 40)
    assert run(tmp_path / "a.txt", tmp_path / "b.txt")["periods_checked"] == 38


def test_settling_periods_are_skipped(tmp_path):
    print("checking that two settling periods are dropped and a third is judged")
    write_case(tmp_path / "a.txt", [20, 27] + [32] * 68)
    write_case(tmp_path / "b.txt", [31] * 68)
    assert run(tmp_path / "a.txt", tmp_path / "b.txt")["n32_errors"] == 0
    write_case(tmp_path / "a.txt", [20, 27, 30] + [32] * 68)
    assert run(tmp_path / "a.txt", tmp_path / "b.txt")["n32_errors"] == 1


def test_one_input_period_off_in_each_run(tmp_path):
    print("checking one period of 33 among 32s and one of 30 among 31s")
    moduli32 = [32] * 70
    moduli32[30] = 33
    moduli31 = [31] * 68
    moduli31[40] = 30
    write_case(tmp_path / "a.txt", moduli32)
    write_case(tmp_path / "b.txt", moduli31)
    figures = run(tmp_path / "a.txt", tmp_path / "b.txt")
    assert figures["n32_errors"] == 1
    assert figures["n31_errors"] == 1


def test_swapped_moduli_fail(tmp_path):
    print("checking that 31 where 32 is expected, and 32 where 31 is, both fail")
    write_case(tmp_path / "a.txt", [31] * 70)
    write_case(tmp_path / "b.txt", [32] * 68)
    figures = run(tmp_path / "a.txt", tmp_path / "b.txt")
    assert figures["n32_errors"] == 68
    assert figures["n31_errors"] == 66


def test_half_and_double_rate_fail(tmp_path):
    print("checking divide by 16 and by 62")
    write_case(tmp_path / "a.txt", [16] * 140)
    write_case(tmp_path / "b.txt", [62] * 34)
    figures = run(tmp_path / "a.txt", tmp_path / "b.txt")
    assert figures["n32_errors"] == 138
    assert figures["n31_errors"] == 32


def test_missing_file_fails(tmp_path):
    print("checking a missing file")
    write_case(tmp_path / "a.txt", [32] * 70)
    with pytest.raises(waves.MeasureError):
        run(tmp_path / "a.txt", tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    print("checking a garbled and an empty file")
    write_case(tmp_path / "a.txt", [32] * 70)
    (tmp_path / "b.txt").write_text("time v(in) v(div)\n1e-9 0.0 zero\n")
    with pytest.raises(waves.MeasureError):
        run(tmp_path / "a.txt", tmp_path / "b.txt")
    (tmp_path / "b.txt").write_text("")
    with pytest.raises(waves.MeasureError):
        run(tmp_path / "a.txt", tmp_path / "b.txt")


def test_missing_column_fails(tmp_path):
    print("checking a file without div")
    write_case(tmp_path / "a.txt", [32] * 70)
    (tmp_path / "b.txt").write_text("time v(in)\n0 0\n1e-9 1.2\n")
    with pytest.raises(waves.MeasureError):
        run(tmp_path / "a.txt", tmp_path / "b.txt")
