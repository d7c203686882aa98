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


def step_blocks():
    """Block measurements as step_blocks() returns them."""
    from benches import blocks

    volts = np.linspace(0.3, 0.9, 5)
    return {
        "setup": blocks.Setup("tt", 1.2, 27.0, "header.spice", Path("cells.spice"), Path(".")),
        "pump": {"volts": volts, "up": np.full(5, 800e-6), "down": np.full(5, 810e-6), "leak": np.zeros(5)},
        "filter": {"r1": 8e3, "c1": 50e-12, "c2": 0.3e-12, "r3": 5e3, "c3_filter": 0.2e-12},
        "levels": {"mid": 0.6, "low": 0.3, "high": 0.9, "selectable": True}, "overlap": 300e-12, "code": 3,
    }


def fitted_band():
    points = np.linspace(0.25, 0.95, 6)
    return points, 2.05e9 - 80e6 * points, np.full(6, 1.8e-12)


def test_step_parameters_carry_the_fitted_band():
    print("step parameters: the fitted band, the capacitance at the settled vctrl and the stand-ins")
    points, found, caps = fitted_band()
    counted = {8: 2.00e9, 12: 2.068e9, 10: 2.034e9}
    parameters, comments = loop.step_parameters(step_blocks(), 10, points, found, caps, 0.62, 40e-12, counted)
    assert parameters.curve_v == pytest.approx(points)
    assert parameters.curves[10] == pytest.approx(found)
    assert parameters.curves[11] - parameters.curves[10] == pytest.approx(np.full(6, 17e6))
    assert parameters.icp_unit == pytest.approx(200e-6)
    assert parameters.icp_mismatch == pytest.approx(0.0125)
    assert parameters.c3 == pytest.approx(2.0e-12)
    assert parameters.div_delay == pytest.approx(40e-12)
    assert parameters.push == 0.0 and parameters.lockdet_delay == pytest.approx(1.3e-9)
    assert any("stand-ins" in line for line in comments)


def test_step_parameters_with_one_counted_band_repeat_it():
    print("step parameters: a preset band with no search counts repeats the fitted curve")
    points, found, caps = fitted_band()
    parameters, _ = loop.step_parameters(step_blocks(), 3, points, found, caps, 0.62, 40e-12, {})
    assert parameters.curves[0] == pytest.approx(found) and parameters.curves[15] == pytest.approx(found)


def test_step_parameters_reject_a_bad_figure():
    points, found, caps = fitted_band()
    with pytest.raises(params.ParameterError):
        loop.step_parameters(step_blocks(), 3, points, found, caps, 0.62, float("nan"), {})


def test_free_run_edges_paired_by_time():
    print("checking that an extra early divider edge in one free run is not paired by count")
    first = np.array([3.1e-9, 19.11e-9, 35.09e-9, 51.07e-9, 67.05e-9])
    second = np.array([18.65e-9, 34.68e-9, 50.70e-9, 66.72e-9])
    low, high = loop.paired_edges(first, second, 40e-9)
    assert low == pytest.approx(51.07e-9)
    assert high == pytest.approx(50.70e-9)
    low, high = loop.paired_edges(second, first, 40e-9)
    assert low == pytest.approx(50.70e-9)
    assert high == pytest.approx(51.07e-9)


def test_free_run_edges_too_far_apart_fail():
    print("checking that free runs whose nearest edges are 8 ns apart fail")
    with pytest.raises(loop.MeasureError):
        loop.paired_edges(np.array([10e-9, 50e-9]), np.array([42e-9, 58e-9]), 40e-9)


def test_free_run_without_edges_fails():
    print("checking that a free run with no divider edge after the wait fails")
    with pytest.raises(loop.MeasureError):
        loop.paired_edges(np.array([10e-9, 20e-9]), np.array([12e-9, 52e-9]), 40e-9)
    with pytest.raises(loop.MeasureError):
        loop.paired_edges(np.array([10e-9, 50e-9]), np.array([]), 40e-9)


def divider_edges(start, hertz, count=5, ratio=32):
    """Divider edges every ratio output cycles from start."""
    return start + np.arange(count) * ratio / hertz


FREE_VOLTS = (0.593, 0.653)
FREE_HERTZ = (2.0025e9, 1.9975e9)


def test_start_edge_interpolated_between_runs():
    print("cycle start: runs that count alike give the edge midway at the middle voltage, no cycles parted")
    first, second = (divider_edges(2.6e-9, hertz) for hertz in FREE_HERTZ)
    target, parted = loop.start_edge(first, second, FREE_VOLTS, FREE_HERTZ, 0.623, 40e-9)
    assert parted == 0
    assert target == pytest.approx((first[3] + second[3]) / 2, abs=1e-15)
    assert target == pytest.approx(2.6e-9 + 48 / 2.0025e9 + 48 / 1.9975e9, abs=1e-15)


def test_start_edge_finds_a_run_one_cycle_late():
    print("cycle start: an extra early edge and one more output cycle in the low run part the runs by +1 cycle")
    first = np.concatenate(([3.1e-9], divider_edges(2.6e-9 + 1 / 2.0025e9, 2.0025e9)[1:]))
    second = divider_edges(2.6e-9, 1.9975e9)
    target, parted = loop.start_edge(first, second, FREE_VOLTS, FREE_HERTZ, 0.623, 40e-9)
    assert parted == -1
    target, parted = loop.start_edge(second, first, FREE_VOLTS[::-1], FREE_HERTZ[::-1], 0.623, 40e-9)
    assert parted == 1


def test_start_edge_from_the_recorded_runs_at_fast():
    print("cycle start: the fast corner's recorded free runs (edges 0.37 ns apart) are one cycle apart")
    first = np.array([3.1e-9, 19.11e-9, 35.09e-9, 51.07e-9, 67.05e-9])
    second = np.array([18.65e-9, 34.68e-9, 50.70e-9, 66.72e-9])
    _, parted = loop.start_edge(first, second, FREE_VOLTS, (32 / 15.98e-9, 32 / 16.02e-9), 0.623, 40e-9)
    assert parted == -1


def test_start_edge_with_a_bad_frequency_fails():
    first, second = (divider_edges(2.6e-9, hertz) for hertz in FREE_HERTZ)
    with pytest.raises(loop.MeasureError):
        loop.start_edge(first, second, FREE_VOLTS, (2e9, float("nan")), 0.623, 40e-9)
    with pytest.raises(loop.MeasureError):
        loop.start_edge(first, second, FREE_VOLTS, (2e9, 0.0), 0.623, 40e-9)


def test_start_edge_from_the_run_at_the_start_voltage():
    print("cycle start: the third run's edge nearest the interpolated one is taken, and none within 2 ns fails")
    third = divider_edges(2.9e-9, 2e9)
    assert loop.nearest_edge(third, 50.6e-9) == pytest.approx(2.9e-9 + 3 * 16e-9)
    with pytest.raises(loop.MeasureError):
        loop.nearest_edge(third, 44e-9)
    with pytest.raises(loop.MeasureError):
        loop.nearest_edge(np.array([]), 50e-9)


def test_reference_placed_ahead_of_the_start_edge():
    print("cycle start: the reference's delay puts an edge 150 ps ahead of the divider edge at 50.60 ns")
    delay = loop.reference_delay(50.60e-9, 150e-12, 8.02e-9)
    assert delay == pytest.approx(18.43e-9, abs=1e-15)
    assert delay + 0.02e-9 + 2 * 16e-9 == pytest.approx(50.45e-9, abs=1e-15)


def test_reference_rests_through_the_start():
    print("cycle start: the reference's first edge never comes before 8 ns")
    for target in np.linspace(40e-9, 56e-9, 33):
        delay = loop.reference_delay(target, 150e-12, 8.02e-9)
        assert 8e-9 <= delay < 24e-9


def test_restart_latency_puts_the_model_edge_at_the_step(tmp_path):
    print("restart latency: band 9 at 2.003 GHz, N = 32 and a -2 ns step give -2 ns plus 24 ps")
    path = tmp_path / "step.params"
    path.write_text(Path(loop.ROOT / "tests/cases/logic_tt.params").read_text())
    loaded = params.read(path)
    hertz = loaded.frequency(9, loaded.vpre_mid)
    latency = loop.restart_latency(path, 9, 32, -2e-9)
    assert latency == pytest.approx(-2e-9 + 16e-9 - 32 / hertz, abs=1e-15)
    assert latency == pytest.approx(-2e-9 + 24e-12, abs=0.1e-12)


def test_restart_latency_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.restart_latency(tmp_path / "none.params", 9, 32, 2e-9)
    path = tmp_path / "garbled.params"
    path.write_text(Path(loop.ROOT / "tests/cases/logic_tt.params").read_text().replace("vpre_mid 0.6", "vpre_mid 0,6"))
    with pytest.raises(loop.SimulationError):
        loop.restart_latency(path, 9, 32, 2e-9)


def test_parameter_file_takes_an_optional_restart_latency(tmp_path):
    print("parameter file: restart_latency may be left out or given once")
    text = Path(loop.ROOT / "tests/cases/logic_tt.params").read_text()
    assert params.read(loop.ROOT / "tests/cases/logic_tt.params").restart_latency == params.OPTIONAL["restart_latency"]
    path = tmp_path / "latency.params"
    path.write_text(text + "restart_latency -2.5e-9\n")
    loaded = params.read(path)
    assert loaded.restart_latency == -2.5e-9
    params.write(tmp_path / "again.params", loaded)
    assert params.read(tmp_path / "again.params").restart_latency == -2.5e-9
    path.write_text(text + "restart_latency 1e-9\nrestart_latency 2e-9\n")
    with pytest.raises(params.ParameterError):
        params.read(path)
