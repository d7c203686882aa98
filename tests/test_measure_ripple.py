# Supply-ripple timing tests

import numpy as np
import pytest

from benches.measure import ripple
from benches.measure.waves import MeasureError

CARRIER = 2.0e9
PERIOD = 1 / 1.5e6
START = 100e-9
STEP = 60e3


def square_tank(shift=STEP, periods=2):
    """Rising crossings of a tank STEP above CARRIER over each high half from START, below it over the low."""
    edges, time = [], START - 5e-9
    stop = START + periods * PERIOD + 5e-9
    while time < stop:
        edges.append(time)
        high = time >= START and ((time - START) % PERIOD) < PERIOD / 2
        time += 1 / (CARRIER + (shift if high else -shift))
    return np.array(edges)


def test_square_pushing_gives_a_triangle():
    print("tank 60 kHz fast over the high half: early by 7.5 ps at mid-period, 24 mV gives 5 MHz/V")
    tank = square_tank()
    timing, frequency = ripple.tank_timing(tank, START + PERIOD, PERIOD, 128)
    assert frequency == pytest.approx(CARRIER, rel=1e-7)
    assert np.argmin(timing) == pytest.approx(64, abs=1)
    assert timing.min() == pytest.approx(-STEP / CARRIER * PERIOD / 2, rel=0.01)
    assert timing.max() == pytest.approx(0.0, abs=0.05e-12)
    assert ripple.half_pushing(tank, START + PERIOD, PERIOD, 24e-3) == pytest.approx(2 * STEP / 24e-3, rel=0.01)

    # a tank that slows over the high half turns both round
    slow = square_tank(-STEP)
    assert ripple.tank_timing(slow, START + PERIOD, PERIOD, 128)[0].max() == pytest.approx(STEP / CARRIER * PERIOD / 2, rel=0.01)
    assert ripple.half_pushing(slow, START + PERIOD, PERIOD, 24e-3) == pytest.approx(-2 * STEP / 24e-3, rel=0.01)


def test_buffer_delay_follows_its_edges():
    print("buffer 30 ps behind the tank, 2 ps more over the high half")
    tank = square_tank()
    high = ((tank - START) % PERIOD < PERIOD / 2) & (tank >= START)
    output = tank + 30e-12 + np.where(high, 2e-12, 0.0)
    delays = ripple.buffer_timing(tank, output, START + PERIOD, PERIOD, 128)
    assert delays[10] == pytest.approx(32e-12, abs=0.01e-12)
    assert delays[100] == pytest.approx(30e-12, abs=0.01e-12)


def test_garbled_or_short_runs_fail():
    tank = square_tank()
    with pytest.raises(MeasureError):
        ripple.tank_timing(tank[tank < START + 1.5 * PERIOD], START + PERIOD, PERIOD, 128)
    with pytest.raises(MeasureError):
        ripple.tank_timing(tank, START + PERIOD, PERIOD, 4)
    with pytest.raises(MeasureError):
        ripple.tank_timing(tank[::-1], START + PERIOD, PERIOD, 128)
    with pytest.raises(MeasureError):
        ripple.half_pushing(tank, START + PERIOD, PERIOD, 0.0)
    with pytest.raises(MeasureError):
        ripple.buffer_timing(tank, tank + np.where(np.arange(tank.size) % 50 == 0, 300e-12, 30e-12),
                             START + PERIOD, PERIOD, 128)


def trapezoidal_run(fine_after_edges=2e-9):
    """Time points and rising crossings of a steady 2 GHz tank run by the trapezoidal rule, with
    10 ps steps and 0.5 ps steps for a while after each supply edge."""
    pieces, time = [], 0.0
    stop = START + 2 * PERIOD + 5e-9
    edges = START + np.arange(5) * PERIOD / 2
    while time < stop:
        fine = np.any((time >= edges) & (time < edges + fine_after_edges))
        step = 0.5e-12 if fine else 10e-12
        pieces.append(step)
        time += step
    steps = np.array(pieces)
    points = np.concatenate([[0.0], np.cumsum(steps)])
    turned = np.concatenate([[0.0], np.cumsum(2 * np.arctan(np.pi * CARRIER * steps))]) / (2 * np.pi)
    crossings = np.interp(np.arange(1, int(turned[-1])), turned, points)
    return points, crossings


def test_shorter_steps_do_not_read_as_wander():
    print("a steady tank whose run takes short steps after each edge: 2 ps of wander unless the lost cycles go back")
    points, tank = trapezoidal_run()
    raw, counted = ripple.tank_timing(tank, START + PERIOD, PERIOD, 128)
    assert counted == pytest.approx(CARRIER * (1 - (np.pi * CARRIER * 10e-12) ** 2 / 3), rel=1e-4)
    mended, frequency = ripple.tank_timing(tank, START + PERIOD, PERIOD, 128, time=points)
    assert np.ptp(raw) > 1e-12
    assert np.ptp(mended) < 0.02e-12
    assert frequency == pytest.approx(CARRIER, rel=1e-5)
    with pytest.raises(MeasureError):
        ripple.tank_timing(tank, START + PERIOD, PERIOD, 128, time=points[::-1])
