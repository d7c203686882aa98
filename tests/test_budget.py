# Loop budget tests

import math

import numpy as np
import pytest

from model import budget

FREF = 62.5e6


def second_order_filter(c1=57e-12, c2=1.5e-12, r1=8.5e3):
    return budget.Filter(r1, c1, c2, 0.0, 0.0)


def loop_at_optimum(ratio=32, kvco=60e6, sampling=False, **values):
    """A loop whose crossover sits at 1/sqrt(tz tp), where the phase margin has a closed form."""
    filter_ = second_order_filter(**values)
    zero = filter_.r1 * filter_.c1
    pole = filter_.r1 * filter_.c1 * filter_.c2 / (filter_.c1 + filter_.c2)
    omega = 1 / math.sqrt(zero * pole)
    ratio_b = 1 + filter_.c1 / filter_.c2
    icp = omega**2 / math.sqrt(ratio_b) * ratio * (filter_.c1 + filter_.c2) / kvco
    return budget.Loop(icp, kvco, ratio, filter_, sampling=sampling), omega / (2 * math.pi), ratio_b


def plan_loop(kvco=60e6, ratio=32):
    return budget.Loop(800e-6, kvco, ratio, budget.Filter(8.5e3, 57e-12, 0.25e-12, 5e3, 0.85e-12))


def test_phase_margin_closed_form():
    print("third-order loop at its optimum crossover, no sampling lag")
    loop, crossover, ratio_b = loop_at_optimum()
    expected = math.degrees(math.atan(math.sqrt(ratio_b)) - math.atan(1 / math.sqrt(ratio_b)))
    assert loop.bandwidth() == pytest.approx(crossover, rel=1e-4)
    assert loop.phase_margin() == pytest.approx(expected, abs=0.01)


def test_sampling_lag_costs_half_a_reference_period():
    print("same loop with the sampling lag")
    loop, crossover, ratio_b = loop_at_optimum(sampling=True)
    expected = math.degrees(math.atan(math.sqrt(ratio_b)) - math.atan(1 / math.sqrt(ratio_b)))
    assert loop.bandwidth() == pytest.approx(crossover, rel=1e-4)
    assert loop.phase_margin() == pytest.approx(expected - 180 * crossover / FREF, abs=0.01)


def test_gain_scales_bandwidth():
    print("above the zero the open loop falls as 1/f, so the crossover follows the gain")
    base = plan_loop()
    doubled = budget.Loop(2 * base.icp, base.kvco, base.ratio, base.filter)
    ratio = doubled.bandwidth() / base.bandwidth()
    assert 1.8 < ratio < 2.0
    assert plan_loop(ratio=31).bandwidth() == pytest.approx(base.bandwidth() * 32 / 31, rel=0.02)


def test_plan_filter_figures():
    print("the plan's first cut at 60 MHz/V: about 2 MHz and above 60 degrees")
    loop = plan_loop()
    assert loop.bandwidth() == pytest.approx(2.0e6, rel=0.05)
    assert 60 < loop.phase_margin() < 70


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_either_order(order):
    print(f"worst of two loops, order {order}")
    loops = [("weak", plan_loop(kvco=45e6)), ("strong", plan_loop(kvco=95e6))][::order]
    found = budget.worst(loops)
    assert found["bandwidth_low"][1] == "weak"
    assert found["bandwidth_high"][1] == "strong"
    assert found["phase_margin"][1] == "strong"
    assert found["bandwidth_high"][0] > 1.8 * found["bandwidth_low"][0]


def test_design_filter_meets_its_bandwidth():
    print("R1 and C1 for 2 MHz at 75 MHz/V, zero at fc/6")
    r1, c1 = budget.design_filter(800e-6, 75e6, 32, 0.25e-12, 5e3, 0.85e-12)
    loop = budget.Loop(800e-6, 75e6, 32, budget.Filter(r1, c1, 0.25e-12, 5e3, 0.85e-12))
    assert loop.bandwidth() == pytest.approx(2.0e6, rel=1e-4)
    assert 1 / (2 * math.pi * r1 * c1) == pytest.approx(2.0e6 / 6, rel=1e-9)
    assert r1 < 8.5e3
    with pytest.raises(budget.BudgetError):
        budget.design_filter(800e-6, 75e6, 32, 0.25e-12, 5e3, 0.85e-12, bandwidth=40e6)


def test_best_filter_beats_the_first_cut():
    print("a gain spread of 1.45:1 with 2 pF at vctrl")
    cases = [(800e-6, kvco, ratio, 2e-12) for kvco in (62e6, 75e6, 90e6) for ratio in (31, 32)]
    r1, c1, margin, low, high = budget.best_filter(cases, 0.25e-12, 5e3)
    first = [budget.Loop(icp, kvco, ratio, budget.Filter(8.5e3, 57e-12, 0.25e-12, 5e3, c3)) for icp, kvco, ratio, c3 in cases]
    assert margin > min(loop.phase_margin() for loop in first)
    assert 1.4e6 * 1.1 <= low and high <= 2.8e6 / 1.1
    loops = [budget.Loop(icp, kvco, ratio, budget.Filter(r1, c1, 0.25e-12, 5e3, c3)) for icp, kvco, ratio, c3 in cases]
    assert min(loop.phase_margin() for loop in loops) == pytest.approx(margin)
    with pytest.raises(budget.BudgetError):
        budget.best_filter([(800e-6, 20e6, 32, 2e-12), (800e-6, 200e6, 32, 2e-12)], 0.25e-12, 5e3)


def test_worst_needs_a_loop():
    with pytest.raises(budget.BudgetError):
        budget.worst([])


@pytest.mark.parametrize("values", [dict(r1=0.0), dict(c1=-1e-12), dict(c2=math.nan)])
def test_garbled_filter_fails(values):
    print(f"filter with {values}")
    good = dict(r1=8.5e3, c1=57e-12, c2=0.25e-12, r3=5e3, c3=0.85e-12)
    with pytest.raises(budget.BudgetError):
        budget.Filter(**(good | values))


def test_garbled_loop_fails():
    with pytest.raises(budget.BudgetError):
        budget.Loop(800e-6, -60e6, 32, plan_loop().filter)
    with pytest.raises(budget.BudgetError):
        budget.Loop(math.nan, 60e6, 32, plan_loop().filter)


def test_resistor_transfer_at_low_frequency():
    print("at low frequency each resistor's noise splits across the capacitors on its two sides")
    filter_ = plan_loop().filter
    low = filter_.resistor_transfers(2j * math.pi * 1e3)
    # at low frequency R1's series voltage splits between C1 and C2 + C3
    share = filter_.c1 / (filter_.c1 + filter_.c2 + filter_.c3)
    assert abs(low["r1"][0]) == pytest.approx(share, rel=1e-3)
    assert abs(low["r3"][0]) == pytest.approx((filter_.c1 + filter_.c2) / (filter_.c1 + filter_.c2 + filter_.c3), rel=1e-3)
    high = filter_.resistor_transfers(2j * math.pi * 1e9)
    assert abs(high["r3"][0]) < 0.1


# jitter

def test_output_source_integrates_flat():
    print("white output timing integrates over the band alone")
    source = budget.Source("output", budget.Spectrum.white(1e-30))
    found = budget.jitter(plan_loop(), 2e9, {"clkbuf": source})
    assert found["clkbuf"] == pytest.approx(math.sqrt(1e-30 * (31e6 - 10e3)), rel=1e-3)
    assert found["total"] == pytest.approx(found["clkbuf"])


def test_oscillator_source_far_outside_the_loop():
    print("a 1/f^2 oscillator far above a narrow loop gives its open-loop jitter")
    narrow = budget.Loop(1e-9, 1e3, 32, plan_loop().filter)
    level = 1e-3  # rad^2/Hz at 1 Hz, falling as 1/f^2
    grid = np.geomspace(1e3, 1e8, 50)
    source = budget.Source("oscillator", budget.Spectrum(grid, level / grid**2))
    found = budget.jitter(narrow, 2e9, {"vco": source})
    expected = math.sqrt(level * (1 / 10e3 - 1 / 31e6)) / (2 * math.pi * 2e9)
    assert found["vco"] == pytest.approx(expected, rel=0.01)


def test_reference_source_is_low_passed():
    print("reference timing passes below the bandwidth and is cut above it")
    loop = plan_loop()
    source = budget.Source("reference", budget.Spectrum.white(1.0))
    low = budget.output_timing(loop, 2e9, source, np.array([10e3]))[0]
    high = budget.output_timing(loop, 2e9, source, np.array([30e6]))[0]
    assert low == pytest.approx(1.0, rel=0.01)
    assert high < 0.01


def test_pump_source_scaling():
    print("pump noise: white part by the duty, referred through Icp and fref")
    white = budget.Spectrum.white(1e-22)
    none = budget.Spectrum.white(0.0)
    source = budget.pump_source(white, none, 0.5e-9, 800e-6)
    duty = 0.5e-9 * FREF
    assert source.spectrum(np.array([1e6]))[0] == pytest.approx(duty * 1e-22 / (800e-6 * FREF) ** 2, rel=1e-6)
    doubled = budget.pump_source(white, none, 1.0e-9, 800e-6)
    assert doubled.spectrum(np.array([1e6]))[0] == pytest.approx(2 * source.spectrum(np.array([1e6]))[0], rel=1e-6)


def test_filter_noise_grows_with_r1():
    loop = plan_loop()
    base = budget.jitter(loop, 2e9, budget.filter_sources(loop, 27))
    bigger = budget.Loop(loop.icp, loop.kvco, loop.ratio, budget.Filter(2 * 8.5e3, 57e-12, 0.25e-12, 5e3, 0.85e-12))
    larger = budget.jitter(bigger, 2e9, budget.filter_sources(bigger, 27))
    assert larger["r1"] > base["r1"]
    assert 10e-15 < base["total"] < 1e-12


@pytest.mark.parametrize("where", ["sideways", ""])
def test_unknown_entry_fails(where):
    with pytest.raises(budget.BudgetError):
        budget.jitter(plan_loop(), 2e9, {"x": budget.Source(where, budget.Spectrum.white(1.0))})


def test_garbled_spectrum_fails():
    with pytest.raises(budget.BudgetError):
        budget.Spectrum([1e3, 1e4], [1e-20])
    with pytest.raises(budget.BudgetError):
        budget.Spectrum([1e3, 1e4], [1e-20, math.nan])
    with pytest.raises(budget.BudgetError):
        budget.edge_source(-1e-12, 62.5e6, "reference")


# impulse sensitivity

def synthetic_crossings(period, steps, kicks, drift=0.0, count=400):
    times = np.arange(count) * period * (1 + drift * np.arange(count) / count)
    for step, kick in zip(steps, kicks):
        times = np.where(times > kick, times + step, times)
    return times


def test_isf_recovers_known_steps():
    print("crossings with known steps and a drifting frequency")
    period = 500e-12
    kicks = np.array([20.3, 60.55, 100.8, 141.05]) * period
    steps = np.array([-0.4e-12, 0.25e-12, 0.0, 0.6e-12])
    steady = synthetic_crossings(period, steps, kicks)
    phase, _, found_period = budget.isf_from_kicks(steady, kicks, 40e-15)
    assert found_period == pytest.approx(period, rel=1e-3)
    assert phase == pytest.approx(2 * math.pi * np.array([0.3, 0.55, 0.8, 0.05]), abs=0.01)

    crossings = synthetic_crossings(period, steps, kicks, drift=2e-4)
    _, sensitivity, _ = budget.isf_from_kicks(crossings, kicks, 40e-15)
    # an earlier crossing is a phase advance: a negative step gives a positive sensitivity
    expected = -2 * math.pi * steps / period / 40e-15
    assert sensitivity == pytest.approx(expected, abs=0.02 * np.max(np.abs(expected)))


def test_isf_rejects_bad_input():
    period = 500e-12
    crossings = synthetic_crossings(period, [], [])
    with pytest.raises(budget.BudgetError):
        budget.isf_from_kicks(crossings, [], 40e-15)
    with pytest.raises(budget.BudgetError):
        budget.isf_from_kicks(np.delete(crossings, 50), [100 * period], 40e-15)
    with pytest.raises(budget.BudgetError):
        budget.isf_from_kicks(crossings, [crossings[-1] + 1e-9], 40e-15)


def test_oscillator_source_from_constant_isf():
    print("a flat ISF and white noise: S = h^2 S_i / (2 pi f)^2")
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    source = budget.oscillator_source(phases, np.full(8, 1e10), phases, np.full(8, 1e-22), [])
    assert source.spectrum(np.array([1e6]))[0] == pytest.approx(1e20 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-3)

    # a sine ISF averages to half its square
    sine = np.sin(phases)
    folded = budget.oscillator_source(phases, 1e10 * sine, phases, np.full(8, 1e-22), [])
    assert folded.spectrum(np.array([1e6]))[0] == pytest.approx(0.5e20 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-3)


def test_baseband_noise_is_converted_device_by_device():
    print("two devices, each noisy in its own half cycle, against a sine ISF")
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    sine = np.sin(phases)
    quiet = budget.Spectrum.white(0.0)
    noisy = budget.Spectrum.white(4e-22)
    first = [noisy if value > 1e-9 else quiet for value in sine]
    second = [noisy if value < -1e-9 else quiet for value in sine]
    source = budget.oscillator_source(phases, 1e10 * sine, phases, np.zeros(8), [first, second])
    # each device: mean of h sqrt(S) = 1e10 * 2e-11 * (sum of |sin| over its half) / 8
    half = np.sum(np.abs(sine[sine > 1e-9]))
    expected = 2 * (1e10 * 2e-11 * half / 8) ** 2 / (2 * math.pi * 1e6) ** 2
    assert source.spectrum(np.array([1e6]))[0] == pytest.approx(expected, rel=1e-3)
    # summed before conversion the two halves would cancel
    summed = budget.oscillator_source(phases, 1e10 * sine, phases, np.zeros(8), [[noisy] * 8])
    assert summed.spectrum(np.array([1e6]))[0] < 1e-3 * expected


def test_oscillator_source_needs_every_phase():
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    with pytest.raises(budget.BudgetError):
        budget.oscillator_source(phases, np.ones(8), phases, np.ones(7), [])
    with pytest.raises(budget.BudgetError):
        budget.oscillator_source(phases, np.ones(8), phases, np.ones(8), [[budget.Spectrum.white(1.0)] * 7])


# supply ripple

SENSITIVITY = 0.05e-12 / 1e-3


def square(transfer, samples=128):
    return budget.square_response(transfer, samples=samples)[1]


def tank_timing(push, samples=128, carrier=2e9):
    """The free-running tank's timing for a pushing that follows the square at once."""
    return square(lambda f: -push / (2j * np.pi * f * carrier), samples)


def buffer_delay(sensitivity, samples=128):
    """A buffer 30 ps slow that follows the square at once, sampled; mid-edge at the first sample and the middle."""
    wave = np.where(np.arange(samples) < samples // 2, 12e-3, -12e-3)
    wave[[0, samples // 2]] = 0.0
    return 30e-12 + sensitivity * wave


def test_square_of_24_mv_with_its_edges():
    print("the square is +-12 mV, high over the first half, and its 100 ps edges leave it within 1 % of flat")
    time, wave = budget.square_response(lambda f: 1 + 0 * f, samples=2**14)
    assert wave[time.size // 4] == pytest.approx(12e-3, rel=0.01)
    assert wave[3 * time.size // 4] == pytest.approx(-12e-3, rel=0.01)
    assert time[-1] == pytest.approx(1 / 1.5e6, rel=1e-3)


def test_clkbuf_alone_passes_the_ripple_whole():
    print("clkbuf alone: 0.05 ps/mV of 24 mV pp")
    waves = budget.measured_ripple(plan_loop(), np.zeros(128), buffer_delay(SENSITIVITY), 0.0)
    assert budget.ripple_total(waves) == pytest.approx(1.2e-12, rel=0.02)


def test_matched_pair_is_worse_than_one_buffer():
    print("lock point matched to clkbuf: about 2.3 times one buffer")
    loop = plan_loop()
    one = budget.ripple_total(budget.measured_ripple(loop, np.zeros(128), buffer_delay(SENSITIVITY), 0.0))
    waves = budget.measured_ripple(loop, np.zeros(128), buffer_delay(SENSITIVITY), SENSITIVITY)
    assert 2.0 < budget.ripple_total(waves) / one < 2.5

    # the loop removes the matched pair's step once it has settled, so late in each half
    # period the output is back near zero; with the lock point's sign swapped it would stay at
    # twice the buffer's step
    late = round(0.48 * 128)
    assert abs(waves["clkbuf"][late] + waves["lock"][late]) < 0.25 * one
    assert abs(waves["clkbuf"][late] - waves["lock"][late]) > 0.8 * one


def test_pushing_sign():
    print("pushing: a rising supply that raises the frequency runs the output early through the first half")
    loop = plan_loop()
    quarter = 128 // 4
    fast = budget.measured_ripple(loop, tank_timing(1.5e6), np.zeros(128), 0.0)
    slow = budget.measured_ripple(loop, tank_timing(-1.5e6), np.zeros(128), 0.0)
    assert fast["oscillator"][quarter] < 0 < slow["oscillator"][quarter]
    assert np.allclose(fast["oscillator"], -slow["oscillator"])

    # with clkbuf and the lock point added, the two signs give different totals
    plus = budget.ripple_total(budget.measured_ripple(loop, tank_timing(1.5e6), buffer_delay(SENSITIVITY), 1.6 * SENSITIVITY))
    minus = budget.ripple_total(budget.measured_ripple(loop, tank_timing(-1.5e6), buffer_delay(SENSITIVITY), 1.6 * SENSITIVITY))
    assert abs(plus - minus) > 0.05 * max(plus, minus)


def test_measured_ripple_agrees_with_the_slopes():
    print("a tank that pushes at once and a buffer that follows the square give the slopes' closed forms")
    loop = plan_loop()
    push, clkbuf, lock = 5e6, -0.1e-12 / 1e-3, -0.03e-12 / 1e-3
    tank = tank_timing(push)
    waves = budget.measured_ripple(loop, tank, square(lambda f: clkbuf + 0 * f), lock)
    expected = {"oscillator": square(lambda f: -push / (2j * np.pi * f * 2e9) * loop.error(f)),
                "clkbuf": square(lambda f: clkbuf + 0 * f), "lock": square(lambda f: -lock * loop.closed(f))}
    for name, wave in expected.items():
        assert np.allclose(waves[name], wave, atol=0.002e-12)
    assert budget.ripple_total(waves) == pytest.approx(np.ptp(sum(expected.values())), rel=1e-6)

    # the loop takes out part of the tank's wander; the buffer's step passes whole
    assert np.ptp(waves["oscillator"]) < 0.9 * np.ptp(tank)
    assert np.ptp(waves["clkbuf"]) == pytest.approx(abs(clkbuf) * 24e-3, rel=0.02)


def test_measured_ripple_rejects_garbled_input():
    loop = plan_loop()
    with pytest.raises(budget.BudgetError):
        budget.measured_ripple(loop, np.zeros(128), np.zeros(64), 0.0)
    with pytest.raises(budget.BudgetError):
        budget.measured_ripple(loop, np.zeros(127), np.zeros(127), 0.0)
    with pytest.raises(budget.BudgetError):
        budget.measured_ripple(loop, np.full(128, np.nan), np.zeros(128), 0.0)
    with pytest.raises(budget.BudgetError):
        budget.measured_ripple(loop, np.zeros(128), np.zeros(128), float("nan"))
    with pytest.raises(budget.BudgetError):
        budget.square_response(lambda f: 1 + 0 * f, amplitude=0.0)


def test_ripple_file_round_trip(tmp_path):
    print("the ripple period written is read back; a short, garbled or missing file fails")
    path = tmp_path / budget.RIPPLE_FILE
    budget.write_ripple(path, tank_timing(2e6), buffer_delay(SENSITIVITY))
    tank, delay = budget.read_ripple(path)
    assert np.allclose(tank, tank_timing(2e6), rtol=1e-8, atol=1e-20)
    assert np.allclose(delay, buffer_delay(SENSITIVITY), rtol=1e-8)
    path.write_text("# tank_s clkbuf_s\n1e-12 3e-11\n")
    with pytest.raises(budget.BudgetError):
        budget.read_ripple(path)
    path.write_text("# tank_s clkbuf_s\n" + "1e-12 nan\n" * 16)
    with pytest.raises(budget.BudgetError):
        budget.read_ripple(path)
    with pytest.raises(budget.BudgetError):
        budget.read_ripple(tmp_path / "missing.txt")
