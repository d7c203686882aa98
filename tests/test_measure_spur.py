# Spur measurement

import argparse
import math

import numpy as np
import pytest

from benches.measure import spur, waves
from tests.synthetic import VDD

FREF = spur.FREF
KVCO = -80e6
STEP = 50e-12


def ripple_run(amplitudes, periods=72, lead=30e-12, drift=2e-3):
    """vctrl with a ripple at fref whose amplitude steps after each equal part of the last 32 periods, on a slow ramp."""
    time = np.arange(0, periods / FREF + STEP / 2, STEP)
    start = time[-1] - spur.READ_PERIODS / FREF
    amplitude = np.full_like(time, amplitudes[0])
    for index, value in enumerate(amplitudes):
        amplitude[time >= start + index * spur.READ_PERIODS / len(amplitudes) / FREF] = value
    vctrl = 0.6 + drift * time / time[-1] + amplitude * np.sin(2 * math.pi * FREF * time + 0.4)
    rises = 1e-9 + np.arange(periods) / FREF
    columns = {"vctrl": vctrl, "ref": ramps(time, rises), "div": ramps(time, rises - lead)}
    return time, columns


def ramps(time, rises, width=8e-9, edge=100e-12):
    """Logic levels with linear edges, high for width after each rise."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - width) / edge, 0, 1)
    return VDD * level


def test_spur_follows_the_narrowband_formula():
    time, columns = ripple_run([1e-3, 1e-3])
    figures = spur.loop_figures(time, columns, VDD, KVCO)
    expected = 20 * math.log10(abs(KVCO) * 1e-3 / (2 * FREF))
    assert figures["ripple_uv"] == pytest.approx(1000, rel=0.01)
    assert figures["ref_spur_dbc"] == pytest.approx(expected, abs=0.5)
    assert expected == pytest.approx(-63.9, abs=0.1)


def test_factor_of_two_and_sign_are_caught():
    small = spur.spur_dbc(KVCO, 1e-3)
    assert spur.spur_dbc(-KVCO, 1e-3) == pytest.approx(small)
    assert spur.spur_dbc(KVCO, 2e-3) - small == pytest.approx(6.02, abs=0.05)
    assert small < 0


def test_larger_part_is_reported_in_either_order():
    for amplitudes in ([2e-3, 0.5e-3], [0.5e-3, 2e-3]):
        time, columns = ripple_run(amplitudes)
        figures = spur.loop_figures(time, columns, VDD, KVCO)
        assert figures["ripple_uv"] == pytest.approx(2000, rel=0.02)
        assert figures["ripple_spread_pct"] == pytest.approx(75, abs=2)


def test_offset_is_positive_with_div_ahead():
    time, columns = ripple_run([1e-3, 1e-3], lead=30e-12)
    assert spur.loop_figures(time, columns, VDD, KVCO)["static_offset_ps"] == pytest.approx(30, abs=1)
    time, columns = ripple_run([1e-3, 1e-3], lead=-30e-12)
    assert spur.loop_figures(time, columns, VDD, KVCO)["static_offset_ps"] == pytest.approx(-30, abs=1)


def test_unlocked_loop_fails():
    time, columns = ripple_run([1e-3, 1e-3], lead=5e-9)
    with pytest.raises(waves.MeasureError, match="not locked"):
        spur.loop_figures(time, columns, VDD, KVCO)


def test_unfinished_control_voltage_fails():
    time, columns = ripple_run([1e-3, 1e-3])
    columns["vctrl"][-3] = math.nan
    with pytest.raises(waves.MeasureError, match="not finite"):
        spur.loop_figures(time, columns, VDD, KVCO)


def test_short_run_fails():
    time, columns = ripple_run([1e-3, 1e-3], periods=20)
    with pytest.raises(waves.MeasureError, match="shorter"):
        spur.loop_figures(time, columns, VDD, KVCO)


def tank_run(gain, vlow, vhigh, base=2.0e9, drift=20e6):
    """Two tanks that swap control voltages at the end of the early window, both drifting alike."""
    time = np.arange(0, spur.LATE[1] + 1e-9, 5e-12)
    swap = spur.EARLY[1]

    def tank(first, second):
        volts = np.where(time < swap, first, second)
        hertz = base + gain * (volts - 0.6) + drift * time / time[-1]
        return np.sin(2 * math.pi * np.cumsum(hertz) * 5e-12)

    a, b = tank(vlow, vhigh), tank(vhigh, vlow)
    return time, {"lpa": a, "lna": -a, "lpb": b, "lnb": -b}


def test_gain_cancels_drift():
    time, columns = tank_run(KVCO, 0.57, 0.63)
    found = spur.gain(time, columns, 0.57, 0.63, 32 * FREF)
    assert found["kvco"] == pytest.approx(KVCO, rel=0.02)
    assert found["drift"] == pytest.approx(20e6 * 24e-9 / time[-1], rel=0.05)


def test_lock_voltage_of_a_steady_oscillator():
    time, columns = tank_run(KVCO, 0.57, 0.63, base=2.004e9, drift=0.0)
    found = spur.gain(time, columns, 0.57, 0.63, 32 * FREF)
    assert found["kvco"] == pytest.approx(KVCO, rel=0.02)
    # the reading undoes the trapezoidal rule's warp, which this exact tank does not have
    warp = waves.unwarped(2.004e9, np.full(8, 5e-12)) - 2.004e9
    assert found["vlock"] == pytest.approx(0.65 + warp / abs(KVCO), abs=0.001)


def test_stopped_oscillator_fails():
    time, columns = tank_run(KVCO, 0.57, 0.63)
    columns["lpb"] = np.zeros_like(time)
    columns["lnb"] = np.zeros_like(time)
    with pytest.raises(waves.MeasureError, match="did not run"):
        spur.gain(time, columns, 0.57, 0.63, 32 * FREF)


def test_missing_and_garbled_files_fail(tmp_path):
    options = argparse.Namespace(file=str(tmp_path / "spur.txt"), gain_file=None, vdd=VDD, vlow=0.57, vhigh=0.63)
    with pytest.raises(waves.MeasureError, match="cannot read"):
        spur.measure(options)
    time, columns = tank_run(KVCO, 0.57, 0.63)
    np.savetxt(tmp_path / "gain.txt", np.column_stack([time, *columns.values()]),
               header="time v(lpa) v(lna) v(lpb) v(lnb)", comments="")
    (tmp_path / "spur.txt").write_text("time v(ref) v(div) v(vctrl)\n0 0 0 0.6\n1e-9 0 x 0.6\n")
    with pytest.raises(waves.MeasureError, match="garbled"):
        spur.measure(options)
