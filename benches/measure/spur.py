# Reference spur measurement

import math

import numpy as np

from .loop import offsets
from .waves import MeasureError, column, crossings, edges, read, run_file, supply, unwarped

FREF = 62.5e6
RATIO = 32
POINTS_PER_PERIOD = 200
LEAST_CYCLES = 8

# gain runs: both oscillators swap control voltages at 24 ns, and each is read over 14 ns before
# and after, once the step has settled for 10 ns
EARLY = (10e-9, 24e-9)
LATE = (34e-9, 48e-9)

# loop run: the ripple is read over the last 32 reference cycles, in two halves, and the larger
# half is reported, so a loop that has not settled reads worse and not better
READ_PERIODS = 32
PARTS = 2


def arguments(parser):
    parser.add_argument("--file", help="wrdata file of the loop deck (default: spur.txt in SIGNOFF_DIR)")
    parser.add_argument("--gain-file", help="wrdata file of the gain deck (default: gain.txt beside the loop file)")
    parser.add_argument("--vdd", type=float, help="supply (default: SIGNOFF_VDD)")
    parser.add_argument("--vlow", type=float, required=True, help="lower control voltage of the gain runs (V)")
    parser.add_argument("--vhigh", type=float, required=True, help="upper control voltage of the gain runs (V)")


def frequency(time, tank, start, stop):
    """Tank frequency from its rising zero crossings in a window, corrected for the trapezoidal rule."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    found = crossings(time[keep], tank[keep], 0.0)
    if found.size < LEAST_CYCLES:
        raise MeasureError(f"only {found.size} tank cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns; "
                           "the oscillator did not run")
    inside = (time >= found[0]) & (time <= found[-1])
    return unwarped((found.size - 1) / (found[-1] - found[0]), np.diff(time[inside]))


def gain(time, columns, vlow, vhigh, target):
    """Gain (Hz/V) and the control voltage that gives target, from the two swapped oscillators.

    Oscillator a runs at vlow and then at vhigh, and b the other way round. Each gain is taken
    within one instance, so the mismatch between the instances drops out, and the mean of the two
    cancels a drift common to both.
    """
    if not vhigh > vlow:
        raise MeasureError("the gain runs need vhigh above vlow")
    a = column(columns, "lpa") - column(columns, "lna")
    b = column(columns, "lpb") - column(columns, "lnb")
    a_low, a_high = frequency(time, a, *EARLY), frequency(time, a, *LATE)
    b_high, b_low = frequency(time, b, *EARLY), frequency(time, b, *LATE)
    span = vhigh - vlow
    slope = 0.5 * ((a_high - a_low) + (b_high - b_low)) / span
    if slope == 0 or not math.isfinite(slope):
        raise MeasureError("the oscillator's frequency does not move with vctrl")
    at_low = 0.5 * (a_low + b_low)
    return {"kvco": slope, "vlock": vlow + (target - at_low) / slope, "f_low": at_low,
            "f_high": 0.5 * (a_high + b_high), "drift": 0.5 * (a_high - a_low - b_high + b_low)}


def fourier(time, values, start, stop, frequency):
    """Amplitude of the component at frequency over [start, stop], a straight trend removed first."""
    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6:
        raise MeasureError(f"the window holds {periods:.4f} periods, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window reaches beyond the run")
    grid = start + np.arange(whole * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * frequency)
    sampled = np.interp(grid, time, values)
    sampled = sampled - np.polyval(np.polyfit(grid - start, sampled, 1), grid - start)
    return float(2 * abs(np.mean(sampled * np.exp(-2j * math.pi * frequency * (grid - start)))))


def worst_ripple(time, vctrl, fref=FREF, periods=READ_PERIODS, parts=PARTS):
    """The larger amplitude at fref of the equal parts of the last periods, and each part's."""
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.size < 3 or vctrl.shape != time.shape:
        raise MeasureError("time and vctrl must be arrays of one equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))):
        raise MeasureError("a time or vctrl value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if periods % parts:
        raise MeasureError(f"{periods} periods do not split into {parts} equal parts")
    each = periods // parts
    stop = time[-1]
    start = stop - periods / fref
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {periods} reference periods")
    found = [fourier(time, vctrl, start + k * each / fref, start + (k + 1) * each / fref, fref) for k in range(parts)]
    return max(found), found


def spur_dbc(kvco, amplitude, fref=FREF):
    """Narrowband spur of a sinusoidal control ripple of amplitude A (V): 20 log10(|Kvco| A / (2 fref))."""
    if not (math.isfinite(kvco) and math.isfinite(amplitude)) or kvco == 0:
        raise MeasureError("the gain is zero or not finite")
    if amplitude <= 0:
        raise MeasureError("the ripple has no component at the reference")
    return 20 * math.log10(abs(kvco) * amplitude / (2 * fref))


def static_offset(time, ref, div, vdd, start, fref=FREF):
    """Mean of ref less div over the rising edges after start (s), positive with div ahead."""
    refs = edges(time, ref, vdd)
    divs = edges(time, div, vdd)
    refs = refs[refs >= start]
    if refs.size < 2 or divs.size < 2:
        raise MeasureError("too few ref or div edges in the reading window")
    error = -offsets(refs, divs)
    if np.max(np.abs(error)) > 0.25 / fref:
        raise MeasureError(f"div is {np.max(np.abs(error)) * 1e9:.2f} ns from ref, so the loop is not locked")
    return float(np.mean(error)), float(np.ptp(error))


def loop_figures(time, columns, vdd, kvco, fref=FREF, periods=READ_PERIODS, parts=PARTS):
    """Spur, ripple and static offset of the loop run's last periods."""
    ripple, found = worst_ripple(time, column(columns, "vctrl"), fref, periods, parts)
    start = time[-1] - periods / fref
    offset, spread = static_offset(time, column(columns, "ref"), column(columns, "div"), vdd, start, fref)
    keep = time >= start
    return {
        "ref_spur_dbc": spur_dbc(kvco, ripple, fref), "ripple_uv": ripple * 1e6,
        "ripple_spread_pct": 100 * (max(found) - min(found)) / max(found),
        "static_offset_ps": offset * 1e12, "offset_spread_ps": spread * 1e12,
        "vctrl_v": float(np.mean(column(columns, "vctrl")[keep])),
    }


def measure(options):
    vdd = supply(options)
    loop_path = run_file(options, "spur.txt")
    gain_path = options.gain_file or str(loop_path).replace("spur.txt", "gain.txt")
    time, columns = read(gain_path)
    found = gain(time, columns, options.vlow, options.vhigh, RATIO * FREF)
    time, columns = read(loop_path)
    figures = {"kvco_mhz_per_v": found["kvco"] / 1e6}
    figures |= loop_figures(time, columns, vdd, found["kvco"])
    return figures
