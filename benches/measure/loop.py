# Loop lock figures

import numpy as np

from .waves import MeasureError, column, edges, read, run_file, supply

REFERENCE_HZ = 62.5e6


def arguments(parser):
    parser.add_argument("--file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--ratio", type=int, default=32)
    parser.add_argument("--ref", default="ref")
    parser.add_argument("--div", default="div")
    parser.add_argument("--clock", default="clk", help="output clock column; empty to count divider edges")
    parser.add_argument("--settled", type=int, default=32, help="reference cycles judged for phase")
    parser.add_argument("--counted", type=int, default=64, help="reference cycles judged for frequency")


def offsets(ref_edges, div_edges):
    """Offset of the nearest divider edge from each reference edge (positive: divider late)."""
    if div_edges.size == 0:
        raise MeasureError("the divider never switched")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before, after = div_edges[index - 1], div_edges[index]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def measure(options):
    time, columns = read(run_file(options, "loop.txt"))
    vdd = supply(options)
    ref = edges(time, column(columns, options.ref), vdd)
    div = edges(time, column(columns, options.div), vdd)
    clock = edges(time, column(columns, options.clock), vdd) if options.clock else div
    ratio = options.ratio if options.clock else 1

    # judge the last reference cycles
    needed = max(options.settled, options.counted) + 1
    if ref.size < needed:
        raise MeasureError(f"{ref.size} reference edges, {needed} needed")
    reference_period = np.mean(np.diff(ref[-needed:]))
    if abs(reference_period * REFERENCE_HZ - 1) > 0.01:
        raise MeasureError(f"reference period {reference_period * 1e9:.3f} ns is not 62.5 MHz")
    phase = offsets(ref[-options.settled:], div)

    # count output cycles over the frequency window
    start, stop = ref[-options.counted - 1], ref[-1]
    inside = clock[(clock >= start - 0.5 * reference_period / ratio) & (clock <= stop + 0.5 * reference_period / ratio)]
    if inside.size < 2:
        raise MeasureError("no output clock in the frequency window")
    output_hz = (inside.size - 1) / (inside[-1] - inside[0])
    error_ppm = (output_hz * reference_period / ratio - 1) * 1e6

    # find when the phase last left 50 ps
    every = offsets(ref, div)
    outside = np.nonzero(np.abs(every) > 50e-12)[0]
    if outside.size == 0:
        settled_at = ref[0]
    elif outside[-1] + 1 < ref.size:
        settled_at = ref[outside[-1] + 1]
    else:
        settled_at = time[-1]

    return {
        "settled_error_ps": float(np.max(np.abs(phase))) * 1e12,
        "phase_offset_ps": float(np.mean(phase)) * 1e12,
        "freq_error_ppm": abs(error_ppm),
        "settle_time_ns": float(settled_at) * 1e9,
    }


def mean(time, values, start, stop):
    """Time average of values from start to stop."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def cycle_run(time, columns, target, ratio, vdd, tuning_sign):
    """Count and correction of the transistor cycle run from the divider edge nearest target.

    tuning_sign is +1 where the oscillator's frequency rises with vctrl and -1 where it falls.
    """
    if tuning_sign not in (1, -1):
        raise MeasureError(f"tuning sign {tuning_sign} is not +1 or -1")
    ref = edges(time, column(columns, "ref"), vdd)
    div = edges(time, column(columns, "div"), vdd)
    clock = edges(time, column(columns, "clk"), vdd)
    if div.size == 0 or np.min(np.abs(div - target)) > 2e-9:
        raise MeasureError(f"no divider edge within 2 ns of {target * 1e9:.3f} ns")
    div = div[np.argmin(np.abs(div - target)):]
    ref = ref[ref >= div[0] - 4e-9]
    if div.size < 11 or ref.size < 11:
        raise MeasureError(f"{div.size} divider and {ref.size} reference edges in the cycle run, 11 of each needed")

    # count output cycles in each divider period
    div = div[:11]
    counts = np.array([np.count_nonzero((clock >= start) & (clock < stop)) for start, stop in zip(div[:-1], div[1:])])

    # phase error at each reference edge, positive with the divider late
    phase = offsets(ref[:11], div)

    # the first kick must raise the frequency while the divider is late; vctrl carries the
    # varactors' ripple at the oscillator frequency, so it is averaged over 2 ns
    vctrl = column(columns, "vctrl")
    kick = mean(time, vctrl, ref[0] + 1e-9, ref[0] + 3e-9) - mean(time, vctrl, ref[0] - 2.5e-9, ref[0] - 0.5e-9)
    kick_right = np.sign(kick) * tuning_sign == np.sign(phase[0]) and kick != 0
    shrinks = abs(phase[1]) < abs(phase[0]) and abs(phase[10]) < abs(phase[0])
    correction = phase[0] > 0 and kick_right and shrinks

    # supply power over the ten periods
    supply = column(columns, "supply")
    window = (time >= div[0]) & (time <= div[-1])
    if np.count_nonzero(window) < 2:
        raise MeasureError("no supply samples in the cycle window")
    power = -np.trapezoid(supply[window], time[window]) / (div[-1] - div[0]) * vdd

    return {
        "count_errors": float(np.count_nonzero(counts != ratio)),
        "cycles_counted": float(counts.size),
        "correction_ok": float(correction),
        "first_offset_ps": phase[0] * 1e12,
        "second_offset_ps": phase[1] * 1e12,
        "last_offset_ps": phase[10] * 1e12,
        "first_kick_mv": kick * 1e3,
        "vctrl_move_mv": (mean(time, vctrl, div[-1] - 2e-9, div[-1]) - mean(time, vctrl, div[0] - 2e-9, div[0])) * 1e3,
        "power_mw": power * 1e3,
    }


def step_response(time, columns, vdd, release):
    """Phase error (divider late positive) at each reference edge after release.

    Time counts from the first reference edge after release, where the step is applied.
    """
    ref = edges(time, column(columns, "ref"), vdd)
    div = edges(time, column(columns, "div"), vdd)
    ref = ref[ref > release]
    if ref.size < 2:
        raise MeasureError("fewer than two reference edges after the release")
    return ref - ref[0], offsets(ref, div)


def model_trace(path, locking_state):
    """Phase-step response of the loop model from its trace, on the same time axis as step_response.

    Each trace row is a divider edge: time (s), phase error (ps, positive with the divider late),
    vctrl, locked, band and the logic's state. The response starts at the reference edge ahead of
    the first divider edge in the locking state.
    """
    try:
        rows = np.loadtxt(path, comments="#", ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: garbled rows ({error})") from error
    if rows.size == 0 or rows.shape[1] < 6:
        raise MeasureError(f"{path}: no trace rows of six columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    locking = np.nonzero(rows[:, 5] == locking_state)[0]
    if locking.size == 0:
        raise MeasureError(f"{path}: the model never entered the locking state")
    rows = rows[locking[0]:]
    phase = rows[:, 1] * 1e-12
    ref = rows[:, 0] - phase
    return ref - ref[0], phase


def model_error(transistor, model, step):
    """Largest difference of the model's phase-step response from the transistors', in % of the step.

    Each response is a pair (time since preset release, phase error). The model's response is
    interpolated at the transistor run's reference edges, and it must span all of them.
    """
    time, phase = (np.asarray(part, dtype=float) for part in transistor)
    model_time, model_phase = (np.asarray(part, dtype=float) for part in model)
    if step == 0 or not np.isfinite(step):
        raise MeasureError("the phase step is zero or not finite")
    for name, values in (("transistor", time), ("transistor", phase), ("model", model_time), ("model", model_phase)):
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise MeasureError(f"the {name} response is empty or not finite")
    if time.size != phase.size or model_time.size != model_phase.size:
        raise MeasureError("a response has unequal time and phase lengths")
    if np.any(np.diff(model_time) <= 0):
        raise MeasureError("the model's time does not increase")
    if model_time[0] > time[0] or model_time[-1] < time[-1]:
        raise MeasureError(
            f"the model spans {model_time[0] * 1e9:.1f} to {model_time[-1] * 1e9:.1f} ns, "
            f"the transistor run {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns"
        )
    difference = np.abs(np.interp(time, model_time, model_phase) - phase)
    return float(np.max(difference) / abs(step) * 100)


def lock_flag(time, flag, vdd, release, period=1 / REFERENCE_HZ):
    """1 where the flag is high over the last reference period and rose after release, and when it rose."""
    if time.size < 2 or time[-1] - time[0] < period:
        raise MeasureError("the run is shorter than one reference period")
    high = flag > 0.5 * vdd
    last = time >= time[-1] - period
    if not np.all(high[last]):
        return 0.0, float("nan")
    low = np.nonzero(~high)[0]
    if low.size == 0 or time[low[-1]] < release:
        raise MeasureError("the lock flag was already high at the release")
    return 1.0, float(time[low[-1] + 1])


def window_count(frequency, reference=REFERENCE_HZ):
    """Prescaler pulses (the oscillator divided by 4) in the search's window of 128 reference cycles."""
    return int(np.floor(frequency * 128 / (4 * reference)))


def search_band(count, ratio):
    """Band picked by the search rule, given count(band) at preset.

    A successive approximation over band[3:0], MSB first, keeps a trial bit where the count is
    at most the target 32 N. The band above is counted too, and the nearer of the two is picked,
    the lower one on a tie.
    """
    target = 32 * ratio
    found = {}

    def counted(band):
        if band not in found:
            found[band] = count(band)
        return found[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if counted(band | bit) <= target:
            band |= bit
    if band == 0 and counted(0) > target:
        return 0
    if band == 15:
        return 15
    below, above = abs(counted(band) - target), abs(counted(band + 1) - target)
    return band if below <= above else band + 1
