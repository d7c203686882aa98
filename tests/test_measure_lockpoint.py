# Lock point slope tests

import math

import numpy as np
import pytest

from benches import blocks
from benches.measure import lockpoint
from benches.measure.waves import MeasureError

PUMP = 800e-6
PERIOD = 16e-9
STEP = 12e-3


def pump_run(charge, leak=2e-9, cycles=5, first=2e-9, width=0.5e-9, ringing=3e-8):
    """A pump current of one net charge per reference cycle, pulses near each edge and a steady leak.

    The held node's current rings at the step rate, as trap leaves it, which must integrate out.
    """
    time = np.arange(0, first + cycles * PERIOD, 5e-12)
    current = np.full_like(time, leak)
    for cycle in range(cycles):
        edge = first + cycle * PERIOD
        pulse = (time >= edge) & (time < edge + width)
        current[pulse] += (charge - leak * PERIOD) / width
    current += ringing * (-1) ** np.arange(time.size)
    return time, current


def test_cycle_charge_known_answer():
    print("pulses of 3 fC net a cycle with a 2 nA leak: 3 fC a cycle, ringing integrated out")
    time, current = pump_run(3e-15)
    assert lockpoint.cycle_charge(time, current, 2e-9 + 1.5 * PERIOD, PERIOD, 2) == pytest.approx(3e-15, rel=1e-3)


def test_cycle_charge_refuses_short_or_garbled_runs():
    time, current = pump_run(3e-15, cycles=2)
    with pytest.raises(MeasureError):
        lockpoint.cycle_charge(time, current, 2e-9 + 1.5 * PERIOD, PERIOD, 2)
    with pytest.raises(MeasureError):
        lockpoint.cycle_charge(time, current[:-1], 1e-9, PERIOD, 1)
    broken = current.copy()
    broken[40] = math.nan
    with pytest.raises(MeasureError):
        lockpoint.cycle_charge(time, broken, 1e-9, PERIOD, 1)
    with pytest.raises(MeasureError):
        lockpoint.cycle_charge(time[::-1], current, 1e-9, PERIOD, 1)


@pytest.mark.parametrize("offsets", [(-25e-12, 25e-12), (-25e-12, 0.0, 25e-12)])
def test_zero_offset_known_answer(offsets):
    print(f"charge falling at 800 uA through zero at -9.2 ps, offsets {offsets}")
    zero = -9.2e-12
    charges = [-PUMP * (offset - zero) for offset in offsets]
    assert lockpoint.zero_offset(offsets, charges, PUMP) == pytest.approx(zero, abs=1e-15)


def test_zero_offset_catches_swapped_outputs():
    print("a charge that rises with the div edge's delay means up and dn are swapped")
    offsets = (-25e-12, 25e-12)
    with pytest.raises(MeasureError, match="swapped|detector"):
        lockpoint.zero_offset(offsets, [PUMP * offset for offset in offsets], PUMP)


def test_zero_offset_refuses_missing_or_garbled_charges():
    offsets = (-25e-12, 25e-12)
    with pytest.raises(MeasureError):
        lockpoint.zero_offset(offsets[:1], [1e-15], PUMP)
    with pytest.raises(MeasureError):
        lockpoint.zero_offset(offsets, [1e-15, math.nan], PUMP)
    with pytest.raises(MeasureError):
        lockpoint.zero_offset(offsets, [1e-15], PUMP)
    with pytest.raises(MeasureError):
        lockpoint.zero_offset((0.0, 0.0), [1e-15, -1e-15], PUMP)
    # zero far outside the tried offsets
    with pytest.raises(MeasureError):
        lockpoint.zero_offset(offsets, [-PUMP * (offset - 200e-12) for offset in offsets], PUMP)


def test_following_delay_known_answer():
    print("outputs 180 ps behind the rising source edges, and an inverting output behind the falling ones")
    rising = 4e-9 + np.arange(4) * PERIOD
    falling = rising + PERIOD / 2
    sources = np.concatenate([rising, falling])
    assert lockpoint.following_delay(sources, rising + 180e-12, PERIOD) == pytest.approx(180e-12)
    assert lockpoint.following_delay(sources, falling[:3] + 210e-12, PERIOD) == pytest.approx(210e-12)
    with pytest.raises(MeasureError):
        lockpoint.following_delay(sources, rising[:1] + 180e-12, PERIOD)
    with pytest.raises(MeasureError):
        lockpoint.following_delay([], rising + 180e-12, PERIOD)
    with pytest.raises(MeasureError):
        lockpoint.following_delay(sources, rising + np.array([100e-12, 100e-12, 3e-9, 100e-12]), PERIOD)


def test_signs_of_both_parts():
    print("div 0.5 ps later and ref 0.1 ps later at +12 mV: path +0.0167 ps/mV; zero offset rising 1.2 ps: pfd -0.05 ps/mV")
    path = lockpoint.path_sensitivity((300.5e-12, 300.0e-12), (200.1e-12, 200.0e-12), STEP)
    assert path == pytest.approx(0.4e-12 / 24e-3)
    pfd = lockpoint.pfd_sensitivity((-9.2e-12, -10.4e-12), STEP)
    assert pfd == pytest.approx(-1.2e-12 / 24e-3)
    # swapped runs give the opposite signs, which the known answers above rule out
    assert lockpoint.path_sensitivity((300.0e-12, 300.5e-12), (200.0e-12, 200.1e-12), STEP) == pytest.approx(-path)
    with pytest.raises(MeasureError):
        lockpoint.pfd_sensitivity((math.nan, -10.4e-12), STEP)
    with pytest.raises(MeasureError):
        lockpoint.path_sensitivity((None, 1.0), (1.0, 1.0), STEP)


def tuned():
    return blocks.Tuning(volts=None, curves=None, measured_bands=[], residual=0.0, drift={}, lock_vctrl=0.6, lock_band=8,
                         pushing=0.0, cvctrl=0.0, clkbuf_sensitivity=0.0, divider_sensitivity=0.0, divider_delay=0.0,
                         clkbuf_delay=0.0, amplitude=0.0, common_mode=0.0, frequency=2e9, settling=0.0, settle_gap=0.0,
                         settle_time=0.0)


def test_lock_slope_is_the_sum_of_both_parts():
    print("path +0.0167 ps/mV and pfd -0.05 ps/mV: lock -0.0333 ps/mV")
    found = tuned()
    blocks.lock_slopes(found, [-9.2e-12, -10.4e-12, {"divider": 300.5e-12, "reference": 200.1e-12},
                               {"divider": 300.0e-12, "reference": 200.0e-12}])
    assert found.path_sensitivity == pytest.approx(0.4e-12 / 24e-3)
    assert found.pfd_sensitivity == pytest.approx(-1.2e-12 / 24e-3)
    assert found.lock_sensitivity == pytest.approx(found.path_sensitivity + found.pfd_sensitivity)


def test_lock_slope_without_the_paths_stays_unknown():
    print("without refbuf only the PFD part is found, and the sum stays nan")
    found = tuned()
    blocks.lock_slopes(found, [-9.2e-12, -10.4e-12])
    assert math.isfinite(found.pfd_sensitivity)
    assert math.isnan(found.path_sensitivity) and math.isnan(found.lock_sensitivity)
    with pytest.raises(blocks.SimulationError):
        blocks.lock_slopes(tuned(), [math.nan, -10.4e-12])
    with pytest.raises(blocks.SimulationError):
        blocks.lock_slopes(tuned(), [-9.2e-12, -10.4e-12, {"divider": math.nan, "reference": 0.0},
                                     {"divider": 0.0, "reference": 0.0}])
