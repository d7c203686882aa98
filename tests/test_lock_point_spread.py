# Lock point bench and spread tests

import math

import pytest

from benches import blocks
from benches import lock_point
from benches.measure.waves import MeasureError
from model import budget
from tools import lock_point_spread as spread

FILTER = budget.Filter(10e3, 80e-12, 4e-12, 2e3, 2e-12)
LOOPS = [("N = 32, band 13 searched at 125 C", budget.Loop(800e-6, 120e6, 32, FILTER)),
         ("N = 31, band 12 searched at 125 C", budget.Loop(790e-6, 110e6, 31, FILTER))]


def sample_log(folder, number, lock, path=0.02, corner="slow_vlock_0.499"):
    run = folder / "spec" / "lock_point" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    text = (f"lock point at slow: 1.14 V, 125 C, held at 0.499 V, mismatch sample {number}\n"
            f"  tank: 0.6000 V swing, 0.9000 V common mode\n"
            f"lock_ps_per_mv = {lock:.6g}\npath_ps_per_mv = {path:.6g}\npfd_ps_per_mv = {lock - path:.6g}\n")
    (run / "command.log").write_text(text)
    return run / "command.log"


def square(transfer):
    return budget.square_response(transfer, samples=128)[1]


# a tank pushed by 3 MHz/V at once and clkbuf moving by -0.116 ps/mV, one ripple period each
RIPPLE = (square(lambda f: -3e6 / (2j * math.pi * f * 2e9)), 30e-12 + square(lambda f: -0.116e-9 + 0 * f))


def model_text(lock=-0.025, supply_dj=None, loops=LOOPS):
    lines = ["model at slow: 1.14 V, 125 C"]
    lines += [f"  {label}: Kvco {loop.kvco / 1e6:.1f} MHz/V, Icp {loop.icp * 1e6:.0f} uA, bandwidth 2.100 MHz, "
              f"phase margin 66.0 deg" for label, loop in loops]
    if supply_dj is None:
        supply_dj = spread.supply_dj(LOOPS, RIPPLE, lock)
    lines += ["fit_r1_kohm = 10", "fit_c1_pf = 80", "fit_c2_pf = 4", "fit_r3_kohm = 2", "fit_c3_pf = 2",
              f"fit_lock_ps_per_mv = {lock}", f"supply_dj_ps = {supply_dj:.6g}"]
    return "\n".join(lines) + "\n"


def test_lock_voltage_is_read_and_checked():
    print("vlock 0.499 is taken; a missing, garbled or out-of-range value is refused")
    assert lock_point.lock_voltage("0.499") == pytest.approx(0.499)
    for text in (None, "", "half", "2.5", "-0.3"):
        with pytest.raises(blocks.SimulationError):
            lock_point.lock_voltage(text)


def test_slopes_by_part_known_answer():
    print("div +0.5 ps and ref +0.1 ps at +12 mV, PFD zero rising 1.2 ps: path +0.0167, pfd -0.05, lock -0.0333 ps/mV")
    found = [-9.2e-12, -10.4e-12, {"divider": 300.5e-12, "reference": 200.1e-12},
             {"divider": 300.0e-12, "reference": 200.0e-12}]
    slope = lock_point.slopes(found)
    assert slope["divider"] == pytest.approx(0.5e-12 / 24e-3)
    assert slope["reference"] == pytest.approx(0.1e-12 / 24e-3)
    assert slope["path"] == pytest.approx(0.4e-12 / 24e-3)
    assert slope["pfd"] == pytest.approx(-1.2e-12 / 24e-3)
    assert slope["lock"] == pytest.approx(slope["path"] + slope["pfd"])
    with pytest.raises(MeasureError):
        lock_point.slopes(found[:2])


def test_spread_known_answer(tmp_path):
    print("lock slopes -0.01, -0.02, -0.03, -0.04: mean -0.025, sigma 0.0129")
    for number, lock in enumerate((-0.01, -0.02, -0.03, -0.04), 1):
        sample_log(tmp_path, number, lock)
    samples = spread.read_samples(tmp_path, 4)
    assert [number for number, _ in samples] == [1, 2, 3, 4]
    moments = spread.spread(samples)
    assert moments["lock"][0] == pytest.approx(-0.025)
    assert moments["lock"][1] == pytest.approx(math.sqrt(0.0005 / 3))
    assert moments["path"] == pytest.approx((0.02, 0.0))
    assert moments["pfd"][0] == pytest.approx(-0.045)


def test_worst_sample_in_either_order():
    print("the slope farthest from zero is worst, whatever its sign and place")
    samples = [(1, {"lock": -0.02}), (2, {"lock": 0.05}), (3, {"lock": -0.03})]
    for order in (samples, samples[::-1]):
        assert spread.worst(order, lambda sample: abs(sample[1]["lock"]))[0] == 2
    assert spread.worst([(1, {"lock": -0.02}), (2, {"lock": -0.06})], lambda sample: abs(sample[1]["lock"]))[0] == 2
    assert spread.worst([(2, {"lock": -0.06}), (1, {"lock": -0.02})], lambda sample: abs(sample[1]["lock"]))[0] == 2
    with pytest.raises(spread.SpreadError):
        spread.worst([], abs)


def test_missing_short_or_garbled_runs_fail(tmp_path):
    print("a run short of samples, a sample without its figures and a garbled figure all fail")
    for number, lock in enumerate((-0.01, -0.02), 1):
        sample_log(tmp_path, number, lock)
    with pytest.raises(spread.SpreadError):
        spread.read_samples(tmp_path, 3)
    failed = tmp_path / "spec" / "lock_point" / "slow_vlock_0.499_sample_3"
    failed.mkdir()
    (failed / "command.log").write_text("lock_point: lock_path_plus failed; see run.log\n")
    with pytest.raises(spread.SpreadError):
        spread.read_samples(tmp_path, 3)
    (failed / "command.log").write_text("lock_ps_per_mv = nan\npath_ps_per_mv = 0.02\npfd_ps_per_mv = -0.04\n")
    with pytest.raises(spread.SpreadError):
        spread.read_samples(tmp_path, 3)
    (failed / "command.log").write_text("lock_ps_per_mv = -0.0x\npath_ps_per_mv = 0.02\npfd_ps_per_mv = -0.04\n")
    with pytest.raises(spread.SpreadError):
        spread.read_samples(tmp_path, 3)
    assert spread.main([str(tmp_path), "--samples", "3"]) == 1


def test_alike_samples_fail(tmp_path):
    print("samples that all give one slope show no mismatch, and fail")
    for number in (1, 2, 3):
        sample_log(tmp_path, number, -0.02)
    with pytest.raises(spread.SpreadError):
        spread.read_samples(tmp_path, 3)


def test_supply_dj_units_and_sign():
    print("supply_dj takes the ripple run's timing and ps/mV as the model bench does, worst over the loops, "
          "and keeps the slope's sign")
    expected = max(budget.ripple_total(budget.measured_ripple(loop, *RIPPLE, -0.05e-9)) for _, loop in LOOPS) * 1e12
    assert spread.supply_dj(LOOPS, RIPPLE, -0.05) == pytest.approx(expected)
    assert spread.supply_dj(LOOPS, RIPPLE, -0.05) != pytest.approx(spread.supply_dj(LOOPS, RIPPLE, 0.05), rel=1e-3)
    floor = spread.supply_dj(LOOPS, RIPPLE, 0.0)
    assert 1.0 < floor < 20.0
    assert spread.supply_dj(LOOPS, RIPPLE, -0.5) > floor


def test_model_loops_read_back():
    print("the model's loop lines and fitted filter give its own supply_dj again; another figure fails")
    model = spread.checked_model(model_text(), "model.log", RIPPLE)
    assert [loop.ratio for _, loop in model["loops"]] == [32, 31]
    assert model["loops"][0][1].kvco == pytest.approx(120e6)
    assert model["loops"][1][1].icp == pytest.approx(790e-6)
    assert model["loops"][0][1].filter.c1 == pytest.approx(80e-12)
    assert model["lock"] == pytest.approx(-0.025)
    with pytest.raises(spread.SpreadError):
        spread.checked_model(model_text(supply_dj=2 * spread.supply_dj(LOOPS, RIPPLE, -0.025)), "model.log", RIPPLE)
    with pytest.raises(spread.SpreadError):
        spread.checked_model(model_text(), "model.log", (2 * RIPPLE[0], RIPPLE[1]))
    with pytest.raises(spread.SpreadError):
        spread.checked_model(model_text(loops=[]), "model.log", RIPPLE)
    with pytest.raises(spread.SpreadError):
        spread.checked_model(model_text().replace("fit_lock_ps_per_mv = -0.025\n", ""), "model.log", RIPPLE)


def test_main_prints_the_spread(tmp_path, capsys):
    print("the tool prints each sample, the mean, sigma and the worst sample with supply_dj")
    for number, lock in enumerate((-0.01, -0.06, -0.03), 1):
        sample_log(tmp_path, number, lock)
    log = tmp_path / "model.log"
    log.write_text(model_text())
    assert spread.main([str(tmp_path), "--samples", "3", "--model", str(log)]) == 1
    budget.write_ripple(tmp_path / budget.RIPPLE_FILE, *RIPPLE)
    assert spread.main([str(tmp_path), "--samples", "3", "--model", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "lock_worst_ps_per_mv = -0.06" in printed
    assert "lock_worst_sample = 2" in printed
    assert "lock_mean_ps_per_mv = -0.0333333" in printed
    jitter = {number: spread.supply_dj(LOOPS, RIPPLE, lock) for number, lock in enumerate((-0.01, -0.06, -0.03), 1)}
    noisiest = max(jitter, key=jitter.get)
    assert f"supply_dj_worst_ps = {jitter[noisiest]:.6g}" in printed
    assert f"supply_dj_worst_sample = {noisiest}" in printed
