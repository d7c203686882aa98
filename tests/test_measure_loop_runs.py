# Cycle run, phase step and lock flag tests

import numpy as np
import pytest

from benches.measure import loop
from benches.measure.waves import MeasureError

VDD = 1.2
PERIOD = 16e-9
STEP = 5e-12


def square(time, rises, width):
    """Logic level high for width after each rise, with 20 ps edges."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - rise - width) / 20e-12, 0, 1)
    return VDD * level


def cycle_columns(phases, kick=-0.03, ratio=32, extra_clock=None, power_ma=10.0, ripple=0.0):
    """Ten reference periods with the divider late by phases[k] at reference edge k."""
    print(f"cycle run: phases {phases[0] * 1e12:.0f} to {phases[-1] * 1e12:.0f} ps, kick {kick * 1e3:.0f} mV")
    time = np.arange(0, 12 * PERIOD, STEP)
    ref_rises = 5e-9 + PERIOD * np.arange(11)
    div_rises = ref_rises + np.asarray(phases)
    clock_rises = np.concatenate([a + (b - a) * np.arange(ratio) / ratio for a, b in zip(div_rises[:-1], div_rises[1:])])
    if extra_clock is not None:
        clock_rises = np.sort(np.append(clock_rises, extra_clock))
    vctrl = 0.6 + kick * (time > ref_rises[0] + 0.2e-9) + ripple / 2 * np.sin(2 * np.pi * 2e9 * time)
    columns = {
        "ref": square(time, ref_rises, PERIOD / 2),
        "div": square(time, div_rises, PERIOD / 2),
        "clk": square(time, clock_rises, 0.1e-9),
        "vctrl": vctrl,
        "supply": np.full_like(time, -power_ma * 1e-3),
    }
    return time, columns, div_rises[0]


def shrinking(first=150e-12, factor=0.8):
    return first * factor ** np.arange(11)


def test_locked_loop_with_falling_tuning():
    time, columns, target = cycle_columns(shrinking(), kick=-0.03)
    found = loop.cycle_run(time, columns, target, 32, VDD, -1)
    assert found["count_errors"] == 0
    assert found["cycles_counted"] == 10
    assert found["correction_ok"] == 1
    assert found["first_offset_ps"] == pytest.approx(150, abs=1)
    assert found["last_offset_ps"] == pytest.approx(150 * 0.8**10, abs=1)
    assert found["first_kick_mv"] == pytest.approx(-30, abs=0.1)
    assert found["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_kick_under_ripple():
    # a 4 mV kick under 140 mV of ripple at the oscillator frequency
    time, columns, target = cycle_columns(shrinking(), kick=-0.004, ripple=0.14)
    found = loop.cycle_run(time, columns, target, 32, VDD, -1)
    assert found["first_kick_mv"] == pytest.approx(-4, abs=0.2)
    assert found["correction_ok"] == 1


def test_kick_sign_follows_tuning():
    # the same falling kick is wrong for an oscillator whose frequency rises with vctrl
    time, columns, target = cycle_columns(shrinking(), kick=-0.03)
    assert loop.cycle_run(time, columns, target, 32, VDD, 1)["correction_ok"] == 0
    time, columns, target = cycle_columns(shrinking(), kick=0.03)
    assert loop.cycle_run(time, columns, target, 32, VDD, 1)["correction_ok"] == 1


def test_growing_or_leading_error_fails():
    time, columns, target = cycle_columns(shrinking(factor=1.05))
    assert loop.cycle_run(time, columns, target, 32, VDD, -1)["correction_ok"] == 0

    # the reference behind the divider is not the case the row asks for
    time, columns, target = cycle_columns(-shrinking(), kick=0.03)
    assert loop.cycle_run(time, columns, target, 32, VDD, -1)["correction_ok"] == 0

    # a first step that grows, then shrinks below the start
    phases = shrinking()
    phases[1] = 160e-12
    time, columns, target = cycle_columns(phases)
    assert loop.cycle_run(time, columns, target, 32, VDD, -1)["correction_ok"] == 0


def test_wrong_count_is_found():
    time, columns, target = cycle_columns(shrinking(), extra_clock=5e-9 + 3.5 * PERIOD + 0.25e-9)
    found = loop.cycle_run(time, columns, target, 32, VDD, -1)
    assert found["count_errors"] == 1
    assert loop.cycle_run(time, columns, target, 31, VDD, -1)["count_errors"] == 10


def test_target_edge_found_near_prediction():
    # the divider edge arrives 17 ps before the predicted one
    time, columns, target = cycle_columns(shrinking())
    found = loop.cycle_run(time, columns, target + 17e-12, 32, VDD, -1)
    assert found["first_offset_ps"] == pytest.approx(150, abs=1)
    assert found["cycles_counted"] == 10


def test_short_or_bad_cycle_runs_fail():
    time, columns, target = cycle_columns(shrinking())
    with pytest.raises(MeasureError):
        loop.cycle_run(time, columns, target + 8 * PERIOD, 32, VDD, -1)
    with pytest.raises(MeasureError):
        loop.cycle_run(time, columns, target + 3e-9, 32, VDD, -1)
    with pytest.raises(MeasureError):
        loop.cycle_run(time, columns, target, 32, VDD, 0)
    del columns["supply"]
    with pytest.raises(MeasureError):
        loop.cycle_run(time, columns, target, 32, VDD, -1)


def settling(tau=200e-9, step=2e-9, stop=1.5e-6):
    time = np.arange(0, stop, 2 * PERIOD)
    return time, step * np.exp(-time / tau)


def test_model_error_known_answer():
    print("model against transistors: equal, slower, sign swapped")
    transistor = settling()
    assert loop.model_error(transistor, settling(stop=2e-6), 2e-9) == pytest.approx(0, abs=1e-9)

    # a model twice as slow differs most at t = tau ln 2: 25 % of the step
    slow = settling(tau=400e-9, stop=2e-6)
    assert loop.model_error(transistor, slow, 2e-9) == pytest.approx(25, abs=0.5)
    assert loop.model_error(slow, settling(stop=2e-6), 2e-9) == pytest.approx(25, abs=0.5)

    # a response of the wrong sign is 200 % off at the step
    time, phase = settling(stop=2e-6)
    assert loop.model_error(transistor, (time, -phase), 2e-9) == pytest.approx(200, abs=0.5)
    assert loop.model_error(transistor, (time, phase / 2), -2e-9) == pytest.approx(50, abs=0.5)


def test_model_error_rejects_bad_inputs():
    transistor = settling()
    with pytest.raises(MeasureError):
        loop.model_error(transistor, settling(stop=1e-6), 2e-9)
    with pytest.raises(MeasureError):
        loop.model_error(transistor, settling(stop=2e-6), 0.0)
    time, phase = settling(stop=2e-6)
    phase[5] = np.nan
    with pytest.raises(MeasureError):
        loop.model_error(transistor, (time, phase), 2e-9)
    with pytest.raises(MeasureError):
        loop.model_error(transistor, (time[::-1], phase[::-1]), 2e-9)
    with pytest.raises(MeasureError):
        loop.model_error(transistor, (np.array([]), np.array([])), 2e-9)


def test_step_response_from_edges():
    time = np.arange(0, 200e-9, STEP)
    ref_rises = 4e-9 + PERIOD * np.arange(12)
    late = np.array([2e-9, 1e-9, 0.5e-9] + [0.1e-9] * 9)
    columns = {"ref": square(time, ref_rises, PERIOD / 2), "div": square(time, ref_rises + late, PERIOD / 2)}
    since, phase = loop.step_response(time, columns, VDD, 15e-9)
    assert since[:2] == pytest.approx([0, PERIOD], abs=1e-12)
    assert phase[:3] * 1e9 == pytest.approx([1.0, 0.5, 0.1], abs=2e-3)
    with pytest.raises(MeasureError):
        loop.step_response(time, columns, VDD, 190e-9)


def test_lock_flag():
    time = np.arange(0, 4e-6, 1e-9)
    rising = VDD * (time > 2.5e-6)
    assert loop.lock_flag(time, rising, VDD, 20e-9) == pytest.approx((1.0, 2.501e-6))

    # lost again before the end
    lost = VDD * ((time > 2.5e-6) & (time < 3.99e-6))
    assert loop.lock_flag(time, lost, VDD, 20e-9)[0] == 0
    assert loop.lock_flag(time, np.zeros_like(time), VDD, 20e-9)[0] == 0

    # high from the start is not a lock
    with pytest.raises(MeasureError):
        loop.lock_flag(time, np.full_like(time, VDD), VDD, 20e-9)
    with pytest.raises(MeasureError):
        loop.lock_flag(time[:5], rising[:5], VDD, 0.0)


def test_model_trace(tmp_path):
    print("model trace: rows before the locking state are left out")
    path = tmp_path / "trace.txt"
    rows = ["# time_s phase_error_ps vctrl_v locked band state"]
    for k in range(6):
        state = 7 if k < 2 else 9
        phase = 2000.0 * 0.5 ** max(k - 2, 0) if k >= 2 else -300.0
        rows.append(f"{1e-6 + k * PERIOD + phase * 1e-12:.6e} {phase:.3f} 0.6 0 10 {state}")
    path.write_text("\n".join(rows) + "\n")
    since, phase = loop.model_trace(path, 9)
    assert since == pytest.approx(PERIOD * np.arange(4), abs=1e-15)
    assert phase * 1e12 == pytest.approx([2000, 1000, 500, 250])

    with pytest.raises(MeasureError):
        loop.model_trace(path, 3)
    with pytest.raises(MeasureError):
        loop.model_trace(tmp_path / "absent.txt", 9)
    path.write_text("# header\n1e-6 12.0 0.6 zero 10 9\n")
    with pytest.raises(MeasureError):
        loop.model_trace(path, 9)


def bands(start, step):
    """Count of each band for a bank whose band b runs at start + b * step."""
    counted = []

    def count(band):
        counted.append(band)
        return loop.window_count(start + band * step)

    return count, counted


def test_window_count():
    assert loop.window_count(2.0e9) == 1024
    assert loop.window_count(2.0e9 - 1e3) == 1023
    assert loop.window_count(1.9375e9) == 992


def test_band_search_rule():
    print("band search on a linear bank, 17 MHz a band")
    count, counted = bands(1.9e9, 17e6)
    assert loop.search_band(count, 32) == 6
    assert sorted(set(counted)) == sorted(counted)
    count, _ = bands(1.9e9, 17e6)
    assert loop.search_band(count, 31) == 2

    # targets beyond either end of the bank
    count, _ = bands(2.1e9, 17e6)
    assert loop.search_band(count, 32) == 0
    count, _ = bands(1.5e9, 17e6)
    assert loop.search_band(count, 32) == 15


def test_band_search_tie_goes_low():
    # bands 3 and 4 count 1020 and 1028 against 1024
    counts = {band: 996 + 8 * band for band in range(16)}
    assert loop.search_band(counts.get, 32) == 3
    counts[4] = 1027
    assert loop.search_band(counts.get, 32) == 4


def test_crossing_voltage_falling_and_rising():
    print("lock voltage on falling and rising tuning curves")
    volts = np.array([0.25, 0.39, 0.53, 0.67, 0.81, 0.95])
    falling = 2.05e9 - 80e6 * volts
    assert loop.crossing_voltage(volts, falling, 2.0e9) == pytest.approx(0.625, abs=1e-9)
    rising = 1.95e9 + 80e6 * volts
    assert loop.crossing_voltage(volts, rising, 2.0e9) == pytest.approx(0.625, abs=1e-9)
    assert loop.crossing_voltage(volts, falling, 2.05e9 - 80e6 * 0.39) == pytest.approx(0.39)


def test_crossing_voltage_out_of_range_or_garbled_fails():
    volts = np.array([0.25, 0.5, 0.75])
    with pytest.raises(MeasureError):
        loop.crossing_voltage(volts, np.array([2.1e9, 2.09e9, 2.08e9]), 2.0e9)
    with pytest.raises(MeasureError):
        loop.crossing_voltage(volts, np.array([1.99e9, 2.01e9, 1.99e9]), 2.0e9)
    with pytest.raises(MeasureError):
        loop.crossing_voltage(volts[::-1], np.array([2.1e9, 2.0e9, 1.9e9]), 2.0e9)
    with pytest.raises(MeasureError):
        loop.crossing_voltage(volts, np.array([2.1e9, np.nan, 1.9e9]), 2.0e9)
    with pytest.raises(MeasureError):
        loop.crossing_voltage(volts, np.array([2.1e9, 1.9e9]), 2.0e9)


def test_secant_start_known_answer_both_orders():
    print("start voltage from two free runs, either order")
    target = 2.0e9
    for volts in ([0.60, 0.66], [0.66, 0.60]):
        hertz = [2.003e9 - 75e6 * (v - 0.60) for v in volts]
        start, gain = loop.secant_start(volts, hertz, target, -80e6)
        assert start == pytest.approx(0.64, abs=1e-9)
        assert gain == pytest.approx(-75e6)


def test_secant_start_falls_back_to_fitted_slope():
    start, gain = loop.secant_start([0.6, 0.66], [2.0e9 + 1e6, 2.0e9 + 1.5e6], 2.0e9, -80e6)
    assert gain == -80e6
    assert start == pytest.approx(0.6125)


def test_secant_start_garbled_fails():
    with pytest.raises(MeasureError):
        loop.secant_start([0.6], [2.0e9], 2.0e9, -80e6)
    with pytest.raises(MeasureError):
        loop.secant_start([0.6, 0.6], [2.0e9, 2.001e9], 2.0e9, -80e6)
    with pytest.raises(MeasureError):
        loop.secant_start([0.6, 0.66], [2.0e9, np.nan], 2.0e9, -80e6)
    with pytest.raises(MeasureError):
        loop.secant_start([0.6, 0.66], [2.0e9, 2.001e9], 2.0e9, 0.0)


def test_search_in_rounds_picks_the_same_band():
    print("band search in rounds of three against the plain search, every target band")
    for ratio in (31, 32):
        for offset in range(-40, 560, 7):
            def count(band):
                return 32 * ratio - 250 + offset + 35 * band
            calls = []
            band, rounds = loop.search_band_in_rounds(lambda bands: calls.append(list(bands)) or [count(b) for b in bands], ratio)
            assert band == loop.search_band(count, ratio)
            assert len(rounds) <= 3 and all(len(wave) <= 3 for wave in rounds)
            counted = [b for wave in rounds for b in wave]
            assert len(counted) == len(set(counted)) <= 7
            assert rounds == calls


def test_search_in_rounds_short_answer_fails():
    with pytest.raises(MeasureError):
        loop.search_band_in_rounds(lambda bands: [1000] * (len(bands) - 1), 32)


def divided(delay, ratio_hz=62.5e6 * 1.0005, stop=400e-9, step=5e-12):
    """A behavioural divider's phase and a buffered div that follows it by delay."""
    time = np.arange(0, stop, step)
    excess = (ratio_hz - 62.5e6) * time - 0.125
    phase = time * 62.5e6 + excess
    late = np.interp(time - delay, time, phase)
    return time, {"excess": excess, "div": 0.6 * (1 + np.tanh(20 * np.sin(2 * np.pi * late)))}


def test_divider_delay_known_answer():
    print("divider delay: 35 ps from the phase's whole cycle to the div edge")
    time, columns = divided(35e-12)
    assert loop.divider_delay(time, columns, 1.2) == pytest.approx(35e-12, abs=2e-12)


def test_divider_delay_early_edge_or_garbled_phase_fails():
    time, columns = divided(-200e-12)
    with pytest.raises(MeasureError):
        loop.divider_delay(time, columns, 1.2)
    time, columns = divided(35e-12)
    columns["excess"] = -time * 62.5e6 * 1.1
    with pytest.raises(MeasureError):
        loop.divider_delay(time, columns, 1.2)
    with pytest.raises(MeasureError):
        loop.divider_delay(time[:100], {name: values[:100] for name, values in columns.items()}, 1.2)


def test_divider_delay_after_a_held_start():
    print("divider delay: the phase stands still for 100 ns, then 35 ps as before")
    time, columns = divided(35e-12, stop=1.2e-6)
    held = time < 100e-9
    columns["excess"] = np.where(held, -time * 62.5e6, columns["excess"] - 100e-9 * 62.5e6 * 1.0005)
    phase = time * 62.5e6 + columns["excess"]
    late = np.interp(time - 35e-12, time, phase)
    columns["div"] = np.where(held, 0.0, 0.6 * (1 + np.tanh(20 * np.sin(2 * np.pi * late))))
    assert loop.divider_delay(time, columns, 1.2) == pytest.approx(35e-12, abs=2e-12)


def test_cycle_run_at_the_detector_inputs():
    # the pin leads by refbuf's 180 ps, so only the detector's columns give the loop's phase
    time, columns, target = cycle_columns(shrinking(), kick=-0.03)
    columns["ref_pfd"], columns["div_pfd"] = columns["ref"], columns["div"]
    columns["ref"] = np.roll(columns["ref_pfd"], -round(180e-12 / STEP))
    found = loop.cycle_run(time, columns, target, 32, VDD, -1, ref="ref_pfd", div="div_pfd")
    assert found["first_offset_ps"] == pytest.approx(150, abs=1)
    assert found["correction_ok"] == 1
    pin = loop.cycle_run(time, columns, target, 32, VDD, -1)
    assert pin["first_offset_ps"] == pytest.approx(330, abs=1)
    del columns["div_pfd"]
    with pytest.raises(MeasureError):
        loop.cycle_run(time, columns, target, 32, VDD, -1, ref="ref_pfd", div="div_pfd")


def test_step_response_at_the_detector_input():
    time = np.arange(0, 200e-9, STEP)
    ref_rises = 4e-9 + PERIOD * np.arange(12)
    late = np.array([2e-9, 1e-9, 0.5e-9] + [0.1e-9] * 9)
    columns = {"ref": square(time, ref_rises - 0.2e-9, PERIOD / 2), "ref_pfd": square(time, ref_rises, PERIOD / 2),
               "div": square(time, ref_rises + late, PERIOD / 2)}
    since, phase = loop.step_response(time, columns, VDD, 15e-9, ref="ref_pfd")
    assert phase[:3] * 1e9 == pytest.approx([1.0, 0.5, 0.1], abs=2e-3)
    with pytest.raises(MeasureError):
        loop.step_response(time, columns, VDD, 15e-9, ref="ref_copy")


def test_step_response_when_the_receiver_edge_follows_the_release():
    # the logic releases 0.1 ns after pin edge 1, refbuf's copy of that edge comes 0.2 ns after the
    # pin, and the held divider's first edge comes 2 ns after the next one, so only the pin tells
    # that the step belongs to the next edge
    time = np.arange(0, 200e-9, STEP)
    pin = 4e-9 + PERIOD * np.arange(12)
    late = np.array([2e-9, 1e-9, 0.5e-9] + [0.1e-9] * 7)
    columns = {"ref": square(time, pin, PERIOD / 2), "ref_pfd": square(time, pin + 0.2e-9, PERIOD / 2),
               "div": square(time, pin[2:] + 0.2e-9 + late, PERIOD / 2)}
    release = pin[1] + 0.1e-9
    since, phase = loop.step_response(time, columns, VDD, release, ref="ref_pfd", pin="ref")
    assert phase[:3] * 1e9 == pytest.approx([2.0, 1.0, 0.5], abs=2e-3)
    assert since[1] == pytest.approx(PERIOD, abs=1e-12)
    wrong = loop.step_response(time, columns, VDD, release, ref="ref_pfd")[1]
    assert wrong[0] * 1e9 == pytest.approx(18.0, abs=2e-3)
    with pytest.raises(MeasureError):
        loop.step_response(time, columns, VDD, pin[-1] + 1e-9, ref="ref_pfd", pin="ref")
