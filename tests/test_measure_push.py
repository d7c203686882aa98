# Pushing measurement

import argparse

import numpy as np
import pytest

from benches.measure import push, waves
from tests.synthetic import VDD

STEP = 2e-12
STOP = 50e-9
EDGE = 20e-12


def ramps(time, rises, width):
    """Logic levels with linear 20 ps edges, high for width after each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - rise - width) / EDGE, 0, 1)
    return VDD * level


def write_run(path, frequency, clk_rise, clk_fall, div_delay, supply=VDD):
    """Tank sine, clock output with given delays on each edge, div every 32 cycles."""
    time = np.arange(0, STOP, STEP)
    period = 1 / frequency
    tank = 0.4 * np.sin(2 * np.pi * frequency * time)
    cycles = np.arange(int(STOP * frequency) + 1) * period
    clock = ramps(time, cycles + clk_rise, period / 2 + clk_fall - clk_rise) * supply / VDD
    div = ramps(time, cycles[::32] + div_delay, 16 * period) * supply / VDD
    np.savetxt(path, np.column_stack([time, 0.6 + tank / 2, 0.6 - tank / 2, clock, div]),
               header="time v(lp) v(ln) v(clk) v(div)", comments="")


def measure(low, high):
    parser = argparse.ArgumentParser()
    push.arguments(parser)
    return push.measure(parser.parse_args(["--low", str(low), "--high", str(high), "--vdd", str(VDD)]))


def test_known_pushing_and_delays(tmp_path):
    print("checking -10 MHz/V, clock edges +0.05 and -0.1 ps/mV, divider +0.2 ps/mV")
    write_run(tmp_path / "low.txt", 2.0e9 + 0.12e6, 30e-12, 40e-12, 300e-12, VDD - 0.012)
    write_run(tmp_path / "high.txt", 2.0e9 - 0.12e6, 31.2e-12, 37.6e-12, 304.8e-12, VDD + 0.012)
    figures = measure(tmp_path / "low.txt", tmp_path / "high.txt")
    assert figures["f_ghz"] == pytest.approx(2.0, abs=1e-4)
    assert figures["vco_mhz_per_v"] == pytest.approx(-10, abs=0.5)
    assert figures["clkbuf_rise_ps_per_mv"] == pytest.approx(0.05, abs=0.01)
    assert figures["clkbuf_fall_ps_per_mv"] == pytest.approx(-0.1, abs=0.01)
    assert figures["clkbuf_ps_per_mv"] == pytest.approx(-0.1, abs=0.01)
    assert figures["divider_ps_per_mv"] == pytest.approx(0.2, abs=0.01)


def test_worse_edge_in_both_orders(tmp_path):
    print("checking that the larger clock slope is reported whichever edge has it")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 300e-12)
    write_run(tmp_path / "high.txt", 2.0e9, 33.6e-12, 39.04e-12, 300e-12)
    assert measure(tmp_path / "low.txt", tmp_path / "high.txt")["clkbuf_ps_per_mv"] == pytest.approx(0.15, abs=0.01)
    write_run(tmp_path / "high.txt", 2.0e9, 30.96e-12, 43.6e-12, 300e-12)
    assert measure(tmp_path / "low.txt", tmp_path / "high.txt")["clkbuf_ps_per_mv"] == pytest.approx(0.15, abs=0.01)


def test_swapped_runs_flip_the_signs(tmp_path):
    print("checking that swapping the low and high runs flips every sign")
    write_run(tmp_path / "low.txt", 2.0e9 + 0.12e6, 30e-12, 40e-12, 300e-12)
    write_run(tmp_path / "high.txt", 2.0e9 - 0.12e6, 31.2e-12, 37.6e-12, 304.8e-12)
    figures = measure(tmp_path / "high.txt", tmp_path / "low.txt")
    assert figures["vco_mhz_per_v"] == pytest.approx(10, abs=0.5)
    assert figures["divider_ps_per_mv"] == pytest.approx(-0.2, abs=0.01)


def test_delay_across_a_period(tmp_path):
    print("checking a divider delay that passes a whole tank period between the runs")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 497e-12)
    write_run(tmp_path / "high.txt", 2.0e9, 30e-12, 40e-12, 503e-12)
    assert measure(tmp_path / "low.txt", tmp_path / "high.txt")["divider_ps_per_mv"] == pytest.approx(0.25, abs=0.01)


def test_stopped_oscillator_fails(tmp_path):
    print("checking a tank that does not oscillate")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 300e-12)
    time = np.arange(0, STOP, STEP)
    flat = np.full_like(time, 0.6)
    np.savetxt(tmp_path / "high.txt", np.column_stack([time, flat, flat, flat, flat]),
               header="time v(lp) v(ln) v(clk) v(div)", comments="")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "high.txt")


def test_missing_and_garbled_files_fail(tmp_path):
    print("checking a missing file, a garbled one and one without div")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 300e-12)
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "none.txt")
    (tmp_path / "high.txt").write_text("time v(lp) v(ln) v(clk) v(div)\n0 0.6 0.6 0 x\n")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "high.txt")
    (tmp_path / "high.txt").write_text("time v(lp) v(ln) v(clk)\n0 0.6 0.6 0\n1e-9 0.7 0.5 1.2\n")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "high.txt")
