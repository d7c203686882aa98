# Band search and lock points

import math

import numpy as np

FREF = 62.5e6
WINDOW_CYCLES = 128
PRESCALE = 4
BANDS = 16


class SearchError(Exception):
    pass


def count(frequency, fref=FREF):
    """Prescaler output edges in the count window, as fcount holds them."""
    return math.floor(frequency * WINDOW_CYCLES / (PRESCALE * fref))


def target_count(ratio):
    return WINDOW_CYCLES * ratio // PRESCALE


def search(frequency_at, ratio, fref=FREF):
    """The band that the logic picks, and whether band_error is raised.

    frequency_at(band, level) gives the oscillator frequency with vpre at level 'mid', 'low'
    (0.3 V, highest frequency) or 'high' (vdd - 0.3 V, lowest frequency).
    """
    target = target_count(ratio)

    # approximate successively, MSB first
    band = 0
    for bit in (8, 4, 2, 1):
        if count(frequency_at(band | bit, "mid"), fref) <= target:
            band |= bit

    # compare with the neighbour above
    chosen = band
    if band < BANDS - 1:
        here = abs(count(frequency_at(band, "mid"), fref) - target)
        above = abs(count(frequency_at(band + 1, "mid"), fref) - target)
        if above < here:
            chosen = band + 1

    # count edge bands again at the far end of the window
    error = False
    found = count(frequency_at(chosen, "mid"), fref)
    if chosen == 0 and found > target:
        error = count(frequency_at(0, "high"), fref) > target
    elif chosen == BANDS - 1 and found < target:
        error = count(frequency_at(BANDS - 1, "low"), fref) < target
    return chosen, error


def lock_point(volts, hertz, target):
    """Control voltage at which a tuning curve meets the target, by linear interpolation.

    The curve may rise or fall, and may flatten, but must meet the target exactly once.
    """
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float) - target
    crossing = np.nonzero((hertz[:-1] <= 0) != (hertz[1:] <= 0))[0]
    if crossing.size == 0:
        raise SearchError(f"{target / 1e9:.4f} GHz is outside the band's {(hertz.min() + target) / 1e9:.4f} "
                          f"to {(hertz.max() + target) / 1e9:.4f} GHz")
    if crossing.size > 1:
        raise SearchError(f"the tuning curve meets {target / 1e9:.4f} GHz {crossing.size} times")
    index = crossing[0]
    share = hertz[index] / (hertz[index] - hertz[index + 1])
    return float(volts[index] + share * (volts[index + 1] - volts[index]))


def slope(volts, hertz, where):
    """Tuning gain (Hz/V, a magnitude) at a control voltage, from a parabola through the nearest three points."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < 3:
        raise SearchError("a slope needs three curve points")
    nearest = int(np.clip(np.searchsorted(volts, where), 1, volts.size - 2))
    pick = slice(nearest - 1, nearest + 2)
    coefficients = np.polyfit(volts[pick] - where, hertz[pick], 2)
    return abs(float(coefficients[1]))
