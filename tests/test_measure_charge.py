# Capacitance at vctrl tests

import numpy as np
import pytest

from benches.measure import charge
from benches.measure.waves import MeasureError

STEP_TIME = 5e-12
CAPACITANCE = 1.65e-12


def ramp(time, at, width=0.5e-9):
    return np.clip((time - at) / width, 0, 1)


def varactor_run(step, at, back=None, stop=81e-9, gain=100e6, drift=-0.6e-6, ripple=2e-3, seed_phase=0.0):
    """A varactor node of known capacitance behind 1 ns of RC, its oscillator pulled by vctrl.

    The current into vctrl carries a large term at twice the oscillator frequency and a smaller
    one at the frequency itself, both locked to the tank's phase, and a bias drift that decays.
    """
    time = np.arange(0, stop, STEP_TIME)
    source = step * (ramp(time, at) - (ramp(time, back) if back is not None else 0))
    tau = 1e-9
    node = np.zeros_like(time)
    for index in range(1, time.size):
        node[index] = node[index - 1] + (source[index] - node[index - 1]) * STEP_TIME / tau
    frequency = 2e9 - gain * node
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * STEP_TIME)]) + seed_phase
    current = CAPACITANCE * np.gradient(node, time)
    current += ripple * np.sin(2 * phase + 0.3) + 0.25 * ripple * np.cos(phase)
    current += drift * np.exp(-time / 25e-9)
    tank = 0.6 * np.sin(phase)
    return time, current, tank


def old_difference(stepped, flat, step, at):
    """The former estimate: both runs' integrated current from 1 ns before the step, differenced."""
    found = []
    for time, current, _ in (stepped, flat):
        keep = time >= at - 1e-9
        found.append(np.trapezoid(current[keep], time[keep]))
    return (found[0] - found[1]) / step


def test_step_and_back_known_answer():
    print("step of 40 mV at 50 ns, back at 65 ns, under 2 mA of ripple")
    time, current, tank = varactor_run(0.04, 50e-9, back=65e-9)
    found = charge.step_capacitance(time, current, tank, 0.04, 50e-9, back=65e-9)
    print(f"  {found * 1e15:.1f} fF for {CAPACITANCE * 1e15:.0f} fF")
    assert found == pytest.approx(CAPACITANCE, rel=0.02)


def test_negative_step_known_answer():
    time, current, tank = varactor_run(-0.04, 50e-9, back=65e-9)
    assert charge.step_capacitance(time, current, tank, -0.04, 50e-9, back=65e-9) == pytest.approx(CAPACITANCE, rel=0.02)


def test_swapped_current_fails():
    print("current of the wrong sign: no capacitance")
    time, current, tank = varactor_run(0.04, 50e-9, back=65e-9)
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, -current, tank, 0.04, 50e-9, back=65e-9)


def test_phases_drift_apart_against_flat_run():
    print("stepped and flat runs whose phases drift apart after the step")
    stepped = varactor_run(0.02, 50e-9, stop=82e-9, gain=500e6)
    flat = varactor_run(0.0, 50e-9, stop=82e-9, gain=500e6)
    old = old_difference(stepped, flat, 0.02, 50e-9)
    found = charge.step_capacitance(*stepped, 0.02, 50e-9, flat=flat)
    print(f"  former estimate {old * 1e15:.0f} fF, now {found * 1e15:.1f} fF, for {CAPACITANCE * 1e15:.0f} fF")
    assert abs(old / CAPACITANCE - 1) > 0.2
    assert found == pytest.approx(CAPACITANCE, rel=0.02)


def test_flat_run_with_other_start_phase():
    stepped = varactor_run(0.02, 50e-9, stop=82e-9)
    flat = varactor_run(0.0, 50e-9, stop=82e-9, seed_phase=1.1)
    assert charge.step_capacitance(*stepped, 0.02, 50e-9, flat=flat, stop=80e-9) == pytest.approx(CAPACITANCE, rel=0.02)


def test_cycle_charge_is_flat_without_a_step():
    time, current, tank = varactor_run(0.0, 50e-9, drift=0.0)
    crossed, found = charge.cycle_charge(time, current, tank)
    assert crossed.size > 100
    assert np.ptp(found) < 0.01e-15


def test_missing_or_garbled_runs_fail():
    print("garbled, short or stopped runs fail")
    time, current, tank = varactor_run(0.04, 50e-9, back=65e-9)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, bad, tank, 0.04, 50e-9, back=65e-9)
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, current[:-1], tank, 0.04, 50e-9, back=65e-9)
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, current, np.zeros_like(tank), 0.04, 50e-9, back=65e-9)
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, current, tank, 0.0, 50e-9, back=65e-9)
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, current, tank, 0.04, 50e-9, back=45e-9)
    with pytest.raises(MeasureError):
        charge.step_capacitance(time[:14000], current[:14000], tank[:14000], 0.04, 50e-9, back=65e-9)
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, current, tank, 0.04, 0.5e-9, back=65e-9)
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, current, tank, 0.04, 50e-9, flat=(time[:8000], current[:8000], tank[:8000]))
    with pytest.raises(MeasureError):
        charge.step_capacitance(time, current, tank, 0.04, 50e-9, flat=(time, current))


def test_charge_table_known_answer():
    print("charge table from a capacitance rising 2 pF/V")
    volts = np.array([0.3, 0.6, 0.9])
    grid, found = charge.charge_table(volts, 1.2e-12 + 2e-12 * (volts - 0.3), 0.0, 1.2, count=121)
    assert grid[0] == 0.0 and grid[-1] == 1.2
    assert found[0] == 0.0
    # held at 1.2 pF below 0.3 V and 2.4 pF above 0.9 V
    expected = 1.2e-12 * 0.3 + (1.2e-12 * 0.6 + 1e-12 * 0.36) + 2.4e-12 * 0.3
    assert found[-1] == pytest.approx(expected, rel=1e-3)
    assert np.all(np.diff(found) > 0)


def test_charge_table_garbled_fails():
    with pytest.raises(MeasureError):
        charge.charge_table([0.6, 0.3], [1e-12, 1e-12], 0.0, 1.2)
    with pytest.raises(MeasureError):
        charge.charge_table([0.3, 0.6], [1e-12, -1e-12], 0.0, 1.2)
    with pytest.raises(MeasureError):
        charge.charge_table([0.3, 0.6], [1e-12], 0.0, 1.2)
    with pytest.raises(MeasureError):
        charge.charge_table([0.3, np.nan], [1e-12, 1e-12], 0.0, 1.2)
    with pytest.raises(MeasureError):
        charge.charge_table([0.3, 0.6], [1e-12, 1e-12], 1.2, 0.0)
