# Start measurement

import argparse

import numpy as np
import pytest

from benches.measure import start, waves
from tests.synthetic import VDD

STEP = 20e-12
T_EN = 144e-9
FINAL = 500e6
EDGE = 100e-12


def ramps(time, rises, width):
    """Logic levels with linear 100 ps edges, high for width after each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - rise - width) / EDGE, 0, 1)
    return VDD * level


def write_run(path, settle, stop=600e-9, early=520e6):
    """en at 144 ns, the prescaler at 520 MHz until settle and at 500 MHz after it."""
    time = np.arange(0, stop, STEP)
    rises = [T_EN + 20e-9]
    while rises[-1] < stop - 2e-9:
        rises.append(rises[-1] + 1 / (early if rises[-1] < settle else FINAL))
    pre = ramps(time, rises, 0.45 / FINAL)
    en = np.where(time >= T_EN, VDD, 0.0)
    np.savetxt(path, np.column_stack([time, pre, en]), header="time v(pre) v(en)", comments="")
    return next(rise for rise in rises if rise >= settle)


def measure(path, rtl=None):
    if rtl is None:
        rtl = path.parent / "sequencer.sv"
        rtl.write_text("module s;\n  localparam int STARTUP_CYCLES = 64;\nendmodule\n")
    return start.measure(argparse.Namespace(file=str(path), vdd=VDD, rtl=str(rtl)))


def test_known_start(tmp_path):
    settled = write_run(tmp_path / "start.txt", settle=400e-9)
    assert settled == pytest.approx(400e-9, abs=2e-9)
    found = measure(tmp_path / "start.txt")
    assert found["start_ns"] == pytest.approx((settled - T_EN) * 1e9, abs=0.1)
    assert found["final_mhz"] == pytest.approx(500, rel=1e-3)
    assert found["wait_ns"] == pytest.approx(1024)
    assert found["margin_ns"] == pytest.approx(1024 - found["start_ns"])


def test_half_percent_counts_as_started(tmp_path):
    write_run(tmp_path / "start.txt", settle=400e-9, early=502.5e6)
    assert measure(tmp_path / "start.txt")["start_ns"] < 30


def test_never_settles(tmp_path):
    write_run(tmp_path / "start.txt", settle=560e-9)
    with pytest.raises(waves.MeasureError, match="not settled"):
        measure(tmp_path / "start.txt")


def test_never_runs(tmp_path):
    time = np.arange(0, 300e-9, STEP)
    en = np.where(time >= T_EN, VDD, 0.0)
    np.savetxt(tmp_path / "start.txt", np.column_stack([time, 0 * time, en]), header="time v(pre) v(en)", comments="")
    with pytest.raises(waves.MeasureError, match="never ran"):
        measure(tmp_path / "start.txt")


def test_garbled_and_missing(tmp_path):
    (tmp_path / "start.txt").write_text("time v(pre) v(en)\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "start.txt")
    with pytest.raises(waves.MeasureError):
        measure(tmp_path / "absent.txt")


def test_wait_read_from_the_sequencer(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("  localparam int STARTUP_CYCLES = 160;\n  localparam int SETTLE_CYCLES  = 8;\n")
    assert start.sequencer_wait(rtl) == pytest.approx(2.56e-6)
    rtl.write_text("  localparam int SETTLE_CYCLES  = 8;\n")
    with pytest.raises(waves.MeasureError, match="STARTUP_CYCLES"):
        start.sequencer_wait(rtl)
    with pytest.raises(waves.MeasureError):
        start.sequencer_wait(tmp_path / "absent.sv")
