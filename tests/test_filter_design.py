import math

import pytest

from benches import filter_design as fd

PLAIN = dict(c2=1e-18, r3=0.0, c3=1e-18, icp=800e-6, kvco=75e6, ndiv=32, tref=0.0)


def test_second_order_loop_has_textbook_margin():
    r1, c1 = fd.design(2e6, 6.0, **PLAIN)
    loop = dict(PLAIN, r1=r1, c1=c1)
    fc, margin = fd.crossover(1.0, **loop)
    assert fc == pytest.approx(2e6, rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(6.0)), abs=0.05)
    assert r1 * c1 == pytest.approx(6 / (2 * math.pi * 2e6), rel=1e-9)


def test_reference_sampling_costs_half_a_period_of_phase():
    r1, c1 = fd.design(2e6, 6.0, **PLAIN)
    loop = dict(PLAIN, r1=r1, c1=c1)
    _, plain = fd.crossover(1.0, **loop)
    _, sampled = fd.crossover(1.0, **dict(loop, tref=16e-9))
    assert plain - sampled == pytest.approx(360 * 2e6 * 8e-9, abs=0.05)


def test_gain_moves_the_crossover_up():
    r1, c1 = fd.design(2e6, 6.0, **PLAIN)
    loop = dict(PLAIN, r1=r1, c1=c1)
    low, _ = fd.crossover(0.75, **loop)
    high, _ = fd.crossover(1.35, **loop)
    assert low < 2e6 < high
    assert high / low == pytest.approx(1.8, rel=0.1)


def test_spread_reports_every_corner_of_the_spread():
    r1, c1 = fd.design(2e6, 6.0, **dict(PLAIN, c2=0.25e-12, r3=5e3, c3=0.9e-12, tref=16e-9))
    rows = fd.spread(r1, c1, 0.25e-12, 5e3, [1.2e-12, 0.6e-12], 800e-6, 75e6, [32, 31], [1.35, 0.75], 16e-9)
    assert len(rows) == 8
    worst = min(rows, key=lambda row: row[4])
    assert worst[0] == 1.35 and worst[2] == 1.2e-12


def test_a_loop_without_gain_never_crosses():
    loop = dict(PLAIN, r1=6.8e3, c1=70e-12)
    with pytest.raises(ValueError):
        fd.crossover(0.0, **loop)


def test_garbled_argument_fails():
    with pytest.raises(SystemExit):
        fd.main(["--icp", "lots"])
