# Model bench tests

import shutil

import numpy as np
import pytest

from benches import model as bench
from model import budget


@pytest.mark.parametrize("order", [1, -1])
def test_lock_time_takes_the_slower_ratio(order):
    print(f"lock times of N = 31 and 32, order {order}")
    runs = {31: {"lock_time_us": 14.2, "locked": 1.0}, 32: {"lock_time_us": 11.0, "locked": 1.0}}
    runs = dict(sorted(runs.items(), reverse=order < 0))
    assert bench.lock_time(runs) == (14.2, 31)


def test_lock_time_counts_a_missed_lock_as_the_whole_run():
    runs = {31: {"lock_time_us": 3.0, "locked": 0.0}, 32: {"lock_time_us": 11.0, "locked": 1.0}}
    assert bench.lock_time(runs) == (bench.RNM_STOP_US, 31)
    unsettled = {31: {"lock_time_us": 9.0, "locked": 1.0}, 32: {"lock_time_us": -1.0, "locked": 1.0}}
    assert bench.lock_time(unsettled) == (bench.RNM_STOP_US, 32)
    with pytest.raises(bench.ModelError):
        bench.lock_time({})


def test_jitter_groups_add_the_bias_paths():
    found = {"oscillator": 3e-13, "pump": 4e-13, "r1": 1e-13, "r3": 1e-13, "divider": 1e-13, "clkbuf": 1e-13,
             "bias_oscillator": 3e-13, "bias_pump": 4e-13, "total": 8e-13}
    groups = bench.jitter_groups(found)
    assert groups["bias"] == pytest.approx(5e-13)
    assert groups["total"] == 8e-13
    assert "bias_pump" not in groups


def test_pump_noise_floor_and_excess():
    frequency = np.geomspace(1e3, 1e9, 19)
    density = 1e-22 + 1e-16 / frequency
    floor, excess = bench.split_pump_noise(frequency, density)
    assert floor(np.array([1e5]))[0] == pytest.approx(density[-1], rel=1e-9)
    assert excess(np.array([1e3]))[0] == pytest.approx(1e-19, rel=1e-3)


def test_missing_model_sources_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RNM_LIST", "model/rnm/none.f")
    with pytest.raises(bench.ModelError):
        bench.compile_rnm(tmp_path)


FAKE = """module fake;
  initial begin
    $display("lock_time_us = %s", "{value}");
    $display("locked = 1");
    $finish;
  end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("value, good", [("12.5", True), ("twelve", False)])
def test_rnm_output_is_read_or_refused(tmp_path, value, good):
    print(f"a fake loop printing lock_time_us = {value}")
    source = tmp_path / "fake.sv"
    source.write_text(FAKE.replace("{value}", value))
    binary = tmp_path / "fake.vvp"
    import subprocess

    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source)], check=True)
    params_path = tmp_path / "x.params"
    params_path.write_text("")
    if good:
        assert bench.rnm_run(binary, params_path, 32, tmp_path)["lock_time_us"] == 12.5
    else:
        with pytest.raises(bench.ModelError):
            bench.rnm_run(binary, params_path, 32, tmp_path)


def test_worst_figures_in_either_order():
    print("two loops: the bench prints the lower and the higher bandwidth")
    filter_ = budget.Filter(8.5e3, 57e-12, 0.25e-12, 5e3, 0.85e-12)
    loops = [("weak", budget.Loop(800e-6, 50e6, 32, filter_)), ("strong", budget.Loop(800e-6, 90e6, 31, filter_))]
    for order in (1, -1):
        worst = budget.worst(loops[::order])
        assert worst["bandwidth_low"][1] == "weak" and worst["bandwidth_high"][1] == "strong"


def test_rising_curves_are_told_apart():
    from types import SimpleNamespace

    volts = np.linspace(0.3, 0.9, 7)
    falling = np.array([2.0e9 + 17e6 * band - 75e6 * volts for band in range(16)])
    rising = falling[:, ::-1].copy()
    # a first-cut curve that rises and flattens with a small dip at the top still counts as rising
    rising[:, -1] = rising[:, -2] - 1e5
    assert bench.rising(SimpleNamespace(tuning=SimpleNamespace(curves=rising)))
    assert not bench.rising(SimpleNamespace(tuning=SimpleNamespace(curves=falling)))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_jitter_and_ripple_in_either_order(order):
    jitters = [({"total": 5e-13}, "N = 31"), ({"total": 6e-13}, "N = 32")][::order]
    assert bench.largest(jitters, lambda item: item[0]["total"])[1] == "N = 32"
    ripples = [((9e-12, 1), "N = 31"), ((4e-12, -1), "N = 32")][::order]
    assert bench.largest(ripples, lambda item: item[0][0])[1] == "N = 31"
    with pytest.raises(bench.ModelError):
        bench.largest([], lambda item: item)


def test_lock_time_adds_the_start():
    started = ({"start_ns": 300.0, "wait_ns": 1024.0}, None)
    total, reason = bench.powered_lock_time(15.2, started)
    assert total == pytest.approx(15.5)
    assert reason is None


def test_lock_time_refused_past_the_wait_or_without_a_start():
    late = ({"start_ns": 1100.0, "wait_ns": 1024.0}, None)
    assert bench.powered_lock_time(15.2, late)[0] is None
    assert "beyond" in bench.powered_lock_time(15.2, late)[1]
    assert bench.powered_lock_time(15.2, (None, "the prescaler output did not settle"))[0] is None
    assert bench.powered_lock_time(15.2, None)[0] is None


def test_start_run_without_cells_gives_a_reason(tmp_path):
    from types import SimpleNamespace

    setup = SimpleNamespace(corner="tt", vdd=1.2, header=str(tmp_path / "header.spice"),
                            netlist=tmp_path / "absent.spice", folder=tmp_path)
    figures, reason = bench.start_run(setup)
    assert figures is None
    assert reason


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_figures_take_the_worst_loop(order):
    print("supply_dj from the ripple run: the loop that passes the tank's wander most, in either order")
    from types import SimpleNamespace

    def tank(push):
        return budget.square_response(lambda f: -push / (2j * np.pi * f * 2e9), samples=128)[1]

    period = {"tank": tank(4e6), "clkbuf": np.full(128, 30e-12), "frequency": 2e9}
    settling = {"tank": tank(5e6), "clkbuf": np.full(128, 30e-12), "frequency": 2e9}
    tuned = SimpleNamespace(ripple={"last": period, "earlier": settling, "pushing": 4e6}, lock_sensitivity=0.0)
    narrow = budget.Loop(800e-6, 40e6, 32, budget.Filter(8.5e3, 57e-12, 0.25e-12, 5e3, 0.85e-12))
    wide = budget.Loop(800e-6, 90e6, 32, budget.Filter(8.5e3, 57e-12, 0.25e-12, 5e3, 0.85e-12))
    loops = [("N = 31", narrow), ("N = 32", wide)][::order]
    labels = {}
    found = bench.ripple_figures(tuned, loops, labels)
    each = {label: budget.ripple_total(budget.measured_ripple(loop, period["tank"], period["clkbuf"], 0.0))
            for label, loop in loops}
    worst = max(each, key=each.get)
    assert labels["supply_dj"] == worst
    assert found["supply_dj_ps"] == pytest.approx(each[worst] * 1e12)
    assert found["supply_dj_clkbuf_ps"] == pytest.approx(0.0, abs=1e-9)
    assert found["supply_dj_period_change_ps"] < 0
