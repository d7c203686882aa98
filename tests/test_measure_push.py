# Pushing measurement

import argparse

import numpy as np
import pytest

from benches.measure import push, waves
from tests.synthetic import VDD

STEP = 2e-12
STOP = 56e-9
EDGE = 20e-12
REFERENCE = 5e-9
REFERENCE_EDGE = 100e-12
COLUMNS = "time v(lp) v(ln) v(clk) v(div) v(ref_src) v(ref_pfd)"


def ramps(time, rises, width, edge=EDGE):
    """Logic levels with linear edges, high for width after each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - width) / edge, 0, 1)
    return VDD * level


def write_run(path, frequency, clk_rise, clk_fall, div_delay, supply=VDD, refbuf=(225e-12, 225e-12)):
    """Tank sine, clock output with given delays on each edge, div every 32 cycles, and refbuf's
    out behind a reference of nominal swing for two cycles and of the run's supply after them.

    refbuf's delays (clean, following) run from each source edge's midpoint to out's.
    """
    time = np.arange(0, STOP, STEP)
    period = 1 / frequency
    tank = 0.4 * np.sin(2 * np.pi * frequency * time)
    cycles = np.arange(int(STOP * frequency) + 1) * period
    clock = ramps(time, cycles + clk_rise, period / 2 + clk_fall - clk_rise) * supply / VDD
    div = ramps(time, cycles[::32] + div_delay, 16 * period) * supply / VDD

    # reference source and refbuf's out
    rises = REFERENCE + push.REFERENCE_PERIOD * np.arange(4)
    width = push.REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    source = ramps(time, rises[:2], width, REFERENCE_EDGE) + ramps(time, rises[2:], width, REFERENCE_EDGE) * supply / VDD
    middles = rises + REFERENCE_EDGE / 2 - EDGE / 2
    out = ramps(time, middles[:2] + refbuf[0], 4e-9) + ramps(time, middles[2:] + refbuf[1], 4e-9)
    out *= supply / VDD
    np.savetxt(path, np.column_stack([time, 0.6 + tank / 2, 0.6 - tank / 2, clock, div, source, out]),
               header=COLUMNS, comments="")


def measure(low, high):
    parser = argparse.ArgumentParser()
    push.arguments(parser)
    return push.measure(parser.parse_args(["--low", str(low), "--high", str(high), "--vdd", str(VDD),
                                           "--reference", str(REFERENCE)]))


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


def test_known_refbuf_and_path_slopes(tmp_path):
    print("checking refbuf at -0.1 (clean) and -0.14 ps/mV (following), divider +0.2: paths +0.3 and +0.34")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 300e-12, VDD - 0.012, (225e-12, 230e-12))
    write_run(tmp_path / "high.txt", 2.0e9, 30e-12, 40e-12, 304.8e-12, VDD + 0.012, (222.6e-12, 226.64e-12))
    figures = measure(tmp_path / "low.txt", tmp_path / "high.txt")
    assert figures["refbuf_ps_per_mv"] == pytest.approx(-0.1, abs=0.005)
    assert figures["refbuf_follow_ps_per_mv"] == pytest.approx(-0.14, abs=0.005)
    assert figures["path_ps_per_mv"] == pytest.approx(0.3, abs=0.005)
    assert figures["path_follow_ps_per_mv"] == pytest.approx(0.34, abs=0.005)
    assert figures["refbuf_delay_ps"] == pytest.approx(223.8, abs=0.5)


def test_following_source_timed_at_half_its_swing(tmp_path):
    print("checking that a following reference is timed at half its own swing: out fixed there reads 0")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 300e-12, VDD - 0.012)
    write_run(tmp_path / "high.txt", 2.0e9, 30e-12, 40e-12, 300e-12, VDD + 0.012)
    figures = measure(tmp_path / "low.txt", tmp_path / "high.txt")
    assert figures["refbuf_ps_per_mv"] == pytest.approx(0.0, abs=0.005)
    assert figures["refbuf_follow_ps_per_mv"] == pytest.approx(0.0, abs=0.005)


def test_swapped_runs_flip_the_refbuf_signs(tmp_path):
    print("checking that the delays swapped between the low and high runs flip refbuf's and the paths' signs")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 304.8e-12, VDD - 0.012, (222.6e-12, 226.64e-12))
    write_run(tmp_path / "high.txt", 2.0e9, 30e-12, 40e-12, 300e-12, VDD + 0.012, (225e-12, 230e-12))
    figures = measure(tmp_path / "low.txt", tmp_path / "high.txt")
    assert figures["refbuf_ps_per_mv"] == pytest.approx(0.1, abs=0.005)
    assert figures["refbuf_follow_ps_per_mv"] == pytest.approx(0.14, abs=0.005)
    assert figures["path_ps_per_mv"] == pytest.approx(-0.3, abs=0.005)
    assert figures["path_follow_ps_per_mv"] == pytest.approx(-0.34, abs=0.005)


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
    np.savetxt(tmp_path / "high.txt", np.column_stack([time, flat, flat, flat, flat, flat, flat]),
               header=COLUMNS, comments="")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "high.txt")


def test_dead_tank_with_noise_crossings_fails(tmp_path):
    print("checking a tank of 1 mV that crosses zero on noise alone, as a stopped oscillator does")
    time = np.arange(0, STOP, STEP)
    noise = 0.5e-3 * np.sin(2 * np.pi * 2.8e9 * time)
    with pytest.raises(waves.MeasureError, match="did not run"):
        push.frequency(time, noise, 15e-9)
    assert push.frequency(time, 200 * noise, 15e-9) == pytest.approx(2.8e9, rel=1e-3)


def test_refbuf_without_following_edges_fails(tmp_path):
    print("checking a refbuf out that stops after the clean cycles, and a run without ref_pfd")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 300e-12)
    write_run(tmp_path / "high.txt", 2.0e9, 30e-12, 40e-12, 300e-12)
    data = np.loadtxt(tmp_path / "high.txt", skiprows=1)
    data[data[:, 0] > REFERENCE + 1.5 * push.REFERENCE_PERIOD, 6] = 0.0
    np.savetxt(tmp_path / "high.txt", data, header=COLUMNS, comments="")
    with pytest.raises(waves.MeasureError, match="following"):
        measure(tmp_path / "low.txt", tmp_path / "high.txt")
    np.savetxt(tmp_path / "high.txt", data[:, :6], header=COLUMNS.rsplit(" ", 1)[0], comments="")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "high.txt")


def test_missing_and_garbled_files_fail(tmp_path):
    print("checking a missing file, a garbled one and one without div")
    write_run(tmp_path / "low.txt", 2.0e9, 30e-12, 40e-12, 300e-12)
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "none.txt")
    (tmp_path / "high.txt").write_text(f"{COLUMNS}\n0 0.6 0.6 0 x 0 0\n")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "high.txt")
    (tmp_path / "high.txt").write_text("time v(lp) v(ln) v(clk)\n0 0.6 0.6 0\n1e-9 0.7 0.5 1.2\n")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "low.txt", tmp_path / "high.txt")
