# Loop bench plumbing

import math
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from model import params


def test_held_start_keeps_only_the_counters(tmp_path):
    print("held start: divider and fcount kept, the rest left to the operating point")
    (tmp_path / "nodes.txt").write_text(
        "* Intermediate Transient Solution\n"
        ".ic v(vctrl) = 0.7\n"
        ".ic v(xpll.mid) = 0.7\n"
        ".ic v(xpll.xdivider.xpcounter.c0) = 1.2\n"
        ".ic v(xpll.xfcount.q3) = 0\n"
        ".ic v(xpll.xvco.sa0) = -0.002\n"
        ".ic v(xpll.xdividerx.n1) = 0.3\n"
    )
    held = loop.held_operating_point(tmp_path).splitlines()
    assert held == [".ic v(xpll.xdivider.xpcounter.c0)=1.2", ".ic v(xpll.xfcount.q3)=0"]


def test_held_start_missing_or_empty_fails(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.held_operating_point(tmp_path)
    (tmp_path / "nodes.txt").write_text(".ic v(vctrl) = 0.7\n")
    with pytest.raises(loop.SimulationError):
        loop.held_operating_point(tmp_path)


def test_held_oscillator_keeps_its_bias_in_the_loop(tmp_path):
    print("oscillator state: bias nodes kept and renamed, tank and coupling nodes left out")
    (tmp_path / "nodes.txt").write_text(
        "* Intermediate Transient Solution\n"
        ".ic v(lp) = 0.5\n"
        ".ic v(xvco.vcg) = 0.567538\n"
        ".ic v(xvco.xcva0.1) = 0.508\n"
        ".ic v(xvco.sa0) = 0.106394\n"
        ".ic v(xbank.a0) = 1.31247\n"
        ".ic v(xbias.x3) = 1.09\n"
        ".ic v(vtemp) = 0.431478\n"
        ".ic v(xvco.xr1.dt) = 0\n"
    )
    held = loop.held_oscillator(tmp_path).splitlines()
    assert held == [".ic v(xpll.xvco.vcg)=0.567538", ".ic v(xpll.xvco.sa0)=0.106394",
                    ".ic v(xpll.xbank.a0)=1.31247", ".ic v(xpll.vtemp)=0.431478"]


def test_held_oscillator_missing_or_empty_fails(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.held_oscillator(tmp_path)
    (tmp_path / "nodes.txt").write_text(".ic v(lp) = 0.5\n.ic v(xvco.xcva0.1) = 0.5\n")
    with pytest.raises(loop.SimulationError):
        loop.held_oscillator(tmp_path)


def chirped_clock(start_hz, slope_hz_per_s, stop=80e-9, step=2e-12):
    """Clock columns whose frequency rises linearly from start_hz."""
    time = np.arange(0, stop, step)
    phase = start_hz * time + 0.5 * slope_hz_per_s * time**2
    return time, {"clk": 0.6 * (1 + np.sin(2 * np.pi * phase))}


def test_period_drift_reads_a_steady_clock_as_still():
    print("period drift: a steady 2 GHz clock reads within 1 ppm of no drift")
    time, columns = chirped_clock(2e9, 0.0)
    assert abs(loop.period_drift(time, columns, 1.2, 40e-9, 2, 2e9)) < 1


def test_period_drift_follows_a_rising_frequency():
    print("period drift: 10 ppm/ns at 2 GHz reads 160 ppm over one reference period")
    time, columns = chirped_clock(2e9, 2e9 * 10e-6 / 1e-9)
    assert loop.period_drift(time, columns, 1.2, 40e-9, 2, 2e9) == pytest.approx(160, abs=2)


def loop_only_blocks(blocks):
    """A loop-only block measurement, with the timing that it leaves out not a number."""
    volts = np.linspace(0.3, 0.9, 5)
    curves = np.array([2e9 - 1e8 * volts + 1.7e7 * (band - 8) for band in range(16)])
    tuned = blocks.Tuning(
        volts=volts, curves=curves, measured_bands=[9], residual=0.0, drift={}, lock_vctrl=0.612, lock_band=9,
        pushing=math.nan, cvctrl=1.9e-12, clkbuf_sensitivity=math.nan, divider_sensitivity=math.nan, divider_delay=math.nan,
        clkbuf_delay=80e-12, amplitude=0.5, common_mode=0.6, frequency=2e9, settling=0.0, settle_gap=0.0, settle_time=0.0,
    )
    setup = blocks.Setup("tt", 1.2, 27.0, "header.spice", Path("cells.spice"), Path("."))
    pump = {"volts": volts, "up": np.full(5, 800e-6), "down": np.full(5, 810e-6), "leak": np.zeros(5)}
    filter_ = {"r1": 8e3, "c1": 50e-12, "c2": 0.3e-12, "r3": 5e3, "c3_filter": 0.2e-12}
    levels = {"mid": 0.6, "low": 0.3, "high": 0.9}
    return blocks.Blocks(setup, filter_, levels, pump, math.nan, math.nan, tuned, None, None, None, None, [])


def test_step_timing_completes_a_loop_only_measurement(monkeypatch):
    print("step timing: overlap and divider chain measured at the lock point, pushing and lockdet as stand-ins")
    from benches import blocks

    chains = []

    def chain(setup, name, points, chain=False):
        chains.append((name, points, chain))
        return [{"divider_delay": 510e-12}, {"divider_delay": 490e-12}]

    monkeypatch.setattr(blocks, "pfd_overlap", lambda setup: (300e-12, [290e-12, 310e-12]))
    monkeypatch.setattr(blocks, "oscillator_points", chain)
    measured = loop_only_blocks(blocks)
    with pytest.raises(params.ParameterError):
        blocks.parameters(measured)
    loop.step_timing(blocks, measured.setup, measured)

    # the chain runs as the full measurement runs it
    [(name, points, chained)] = chains
    assert name == "tuning_chain" and chained
    assert [(point.band, point.vctrl, point.supply_step, point.extend) for point in points] == [
        (9, 0.612, blocks.SUPPLY_STEP, True), (9, 0.612, -blocks.SUPPLY_STEP, True)]

    # the parameter file is complete
    scalars = blocks.parameters(measured).scalars
    assert scalars["overlap"] == pytest.approx(300e-12)
    assert scalars["div_delay"] == pytest.approx(500e-12)
    assert scalars["push"] == 0.0
    assert scalars["lockdet_delay"] == pytest.approx(1.3e-9)
    assert any("stand-ins" in note for note in measured.notes)
