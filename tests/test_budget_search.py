# Band search and lock point tests

import math

import numpy as np
import pytest

from model import search

STEP = 17e6


def bands(bottom=1.90e9, step=STEP, span=40e6):
    """Sixteen falling curves: band b is centred at bottom + b step, span wide over the window."""
    def frequency_at(band, level):
        centre = bottom + band * step
        return centre + {"low": span / 2, "mid": 0.0, "high": -span / 2}[level]
    return frequency_at


def test_counts_are_whole_numbers():
    print("2.000 GHz counts 1024, a hair below counts 1023")
    assert search.count(2.0e9) == 1024
    assert search.count(2.0e9 - 1e3) == 1023
    assert search.target_count(32) == 1024
    assert search.target_count(31) == 992


@pytest.mark.parametrize("ratio", [31, 32])
def test_search_picks_the_nearest_band(ratio):
    print(f"N = {ratio}")
    frequency_at = bands()
    band, error = search.search(frequency_at, ratio)
    target = ratio * 62.5e6
    centres = [frequency_at(b, "mid") for b in range(16)]
    assert band == int(np.argmin(np.abs(np.array(centres) - target)))
    assert not error


def test_search_ties_go_to_the_lower_band():
    print("bands 8 and 9 count 1020 and 1028 against 1024")
    frequency_at = bands(bottom=1020 / 0.512 * 1e6 - 8 * 15.625e6 + 1e3, step=15.625e6)
    assert [search.count(frequency_at(band, "mid")) for band in (8, 9)] == [1020, 1028]
    band, _ = search.search(frequency_at, 32)
    assert band == 8


def test_edge_bands():
    print("targets beyond band 0 and band 15, inside and outside the window")
    low_inside = bands(bottom=2.0e9 + 10e6)
    assert search.search(low_inside, 32) == (0, False)
    low_outside = bands(bottom=2.0e9 + 25e6)
    assert search.search(low_outside, 32) == (0, True)
    high_inside = bands(bottom=2.0e9 - 15 * STEP - 10e6)
    assert search.search(high_inside, 32) == (15, False)
    high_outside = bands(bottom=2.0e9 - 15 * STEP - 25e6)
    assert search.search(high_outside, 32) == (15, True)


def test_lock_point_and_slope():
    print("a straight falling curve of 75 MHz/V")
    volts = np.linspace(0.3, 0.9, 7)
    hertz = 2.02e9 - 75e6 * (volts - 0.3)
    assert search.lock_point(volts, hertz, 2.0e9) == pytest.approx(0.3 + 20e6 / 75e6, abs=1e-9)
    assert search.slope(volts, hertz, 0.55) == pytest.approx(75e6, rel=1e-9)
    curved = 2.02e9 - 75e6 * (volts - 0.3) - 40e6 * (volts - 0.3) ** 2
    assert search.slope(volts, curved, 0.6) == pytest.approx(75e6 + 80e6 * 0.3, rel=1e-6)
    assert search.slope(volts, curved, 0.4) < search.slope(volts, curved, 0.8)


def test_lock_point_failures():
    volts = np.linspace(0.3, 0.9, 7)
    hertz = 2.02e9 - 75e6 * (volts - 0.3)
    with pytest.raises(search.SearchError):
        search.lock_point(volts, hertz, 2.1e9)
    assert search.lock_point(volts, hertz[::-1], 2.0e9) == pytest.approx(0.9 - 20e6 / 75e6, abs=1e-9)
    bent = hertz.copy()
    bent[4:] = bent[4] + (bent[4] - bent[4:])
    with pytest.raises(search.SearchError):
        search.lock_point(volts, bent, bent[4] + 3e6)
    flat = hertz.copy()
    flat[-2:] = flat[-3]
    assert search.lock_point(volts, flat, 2.0e9) == pytest.approx(0.3 + 20e6 / 75e6, abs=1e-9)
    with pytest.raises(search.SearchError):
        search.slope(volts[:2], hertz[:2], 0.5)
