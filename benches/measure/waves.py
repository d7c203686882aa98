# Waveform files and edges

import math

import numpy as np


class MeasureError(Exception):
    pass


def read(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: garbled rows ({error})") from error
    if not header or data.size == 0:
        raise MeasureError(f"{path}: no data")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, columns


def column(columns, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in columns:
            return columns[candidate]
    raise MeasureError(f"no column {name}")


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(time, values):
    """Time-weighted mean, which a varying step does not bias."""
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def unwarped(frequency, steps):
    """Tank frequency that a trapezoidal run with these steps reads as frequency.

    The rule maps a tank at f to tan(pi f_n h) = pi f h for a step h, 0.13 % low at 10 ps and
    2 GHz. A varying step is taken as its time-weighted rms.
    """
    steps = steps[steps > 0]
    if steps.size == 0:
        return frequency
    step = math.sqrt(np.sum(steps**3) / np.sum(steps))
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def edges(time, values, vdd, rising=True):
    """Edges at half the supply, with a 10 % hysteresis band against ringing."""
    mid = crossings(time, values, 0.5 * vdd, rising)
    guard = crossings(time, values, (0.4 if rising else 0.6) * vdd, rising)
    kept = []
    last_guard = -math.inf
    for edge in mid:
        earlier = guard[guard <= edge]
        if earlier.size and earlier[-1] > last_guard:
            kept.append(edge)
            last_guard = earlier[-1]
    return np.array(kept)


def run_file(options, default):
    """The data file of a bench run: given, or the default name in the run folder."""
    import os

    if options.file:
        return options.file
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, default)


def supply(options):
    import os

    if options.vdd is not None:
        return options.vdd
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("no supply given and SIGNOFF_VDD is not set") from error
