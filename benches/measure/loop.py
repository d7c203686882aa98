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


def cycle_run(time, columns, target, ratio, vdd, tuning_sign, ref="ref", div="div"):
    """Count and correction of the transistor cycle run from the divider edge nearest target.

    tuning_sign is +1 where the oscillator's frequency rises with vctrl and -1 where it falls.
    ref and div name the columns of the detector's two inputs.
    """
    if tuning_sign not in (1, -1):
        raise MeasureError(f"tuning sign {tuning_sign} is not +1 or -1")
    ref = edges(time, column(columns, ref), vdd)
    div = edges(time, column(columns, div), vdd)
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


def step_response(time, columns, vdd, release, ref="ref", div="div", pin=None):
    """Phase error (divider late positive) at each reference edge after release.

    Time counts from the first reference edge after release, where the step is applied. Where the
    detector's reference comes through a receiver, pin names the column of its input: the logic
    releases on a pin edge, and the receiver's copy of that edge can come after the release, so
    the first edge taken is the one that follows the first pin edge after the release.
    """
    ref = edges(time, column(columns, ref), vdd)
    div = edges(time, column(columns, div), vdd)
    start = release
    if pin is not None:
        later = edges(time, column(columns, pin), vdd)
        later = later[later > release]
        if later.size == 0:
            raise MeasureError("no reference pin edge after the release")
        start = later[0]
    ref = ref[ref > start]
    if ref.size < 2:
        raise MeasureError("fewer than two reference edges after the release")
    return ref - ref[0], offsets(ref, div)


def divider_delay(time, columns, vdd, reference=REFERENCE_HZ, last=64):
    """Median delay from the behavioural divider's phase to its buffered div edge, over the last edges.

    The divider's source rises where its phase, time * reference + excess, passes a whole cycle.
    The phase rises at the divided oscillator frequency once the divider is released, so over
    the last edges it can be inverted by interpolation.
    """
    rises = edges(time, column(columns, "div"), vdd)
    rises = rises[rises > time[0] + 1 / reference][-last:]
    if rises.size < 2:
        raise MeasureError("fewer than two divider edges")
    keep = time >= rises[0] - 1 / reference
    time = time[keep]
    phase = time * reference + column(columns, "excess")[keep]
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("the divider's phase does not rise throughout its last edges")
    whole = np.floor(np.interp(rises, time, phase))
    delays = rises - np.interp(whole, phase, time)
    if np.any(delays > 0.25 / reference):
        raise MeasureError("a divider edge is not just after its phase's whole cycle")
    return float(np.median(delays))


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


def crossing_voltage(volts, hertz, target):
    """Control voltage at which a tuning curve through the points reaches target, interpolated.

    The curve may rise or fall with vctrl, but must cross the target exactly once.
    """
    volts, hertz = (np.asarray(values, dtype=float) for values in (volts, hertz))
    if volts.ndim != 1 or volts.size < 2 or volts.shape != hertz.shape:
        raise MeasureError("the tuning curve needs two points or more of voltage and frequency")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise MeasureError("a tuning point is not finite")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the tuning voltages do not increase")
    error = hertz - target
    found = [index for index in range(volts.size - 1) if error[index] == 0 or error[index] * error[index + 1] < 0]
    if error[-1] == 0:
        found.append(volts.size - 1)
    if len(found) != 1:
        raise MeasureError(f"the tuning curve reaches {target / 1e9:.4f} GHz {len(found)} times, not once")
    index = found[0]
    if error[index] == 0:
        return float(volts[index])
    share = error[index] / (error[index] - error[index + 1])
    return float(volts[index] + share * (volts[index + 1] - volts[index]))


def secant_start(volts, hertz, target, slope):
    """Start voltage for target from two runs at two control voltages, and the gain it used.

    The runs' secant gives the gain, unless it differs in sign or by more than a factor of 3
    from the fitted slope, which then serves. The start is taken from the run nearer the target.
    """
    volts, hertz = (np.asarray(values, dtype=float) for values in (volts, hertz))
    if volts.shape != (2,) or hertz.shape != (2,):
        raise MeasureError("the start needs exactly two runs")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz)) and np.isfinite(slope)) or slope == 0:
        raise MeasureError("a run's voltage or frequency, or the fitted slope, is not finite or is zero")
    if abs(volts[1] - volts[0]) < 1e-3:
        raise MeasureError("the two runs are less than 1 mV apart")
    gain = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    if gain * slope <= 0 or not 0.3 < gain / slope < 3:
        gain = slope
    nearer = int(np.argmin(np.abs(hertz - target)))
    return float(volts[nearer] - (hertz[nearer] - target) / gain), float(gain)


class _Uncounted(Exception):
    def __init__(self, band):
        super().__init__(band)
        self.band = band


def _next_band(counts, ratio):
    """The band that the search rule asks for next, or None once it has picked one."""

    def count(band):
        if band not in counts:
            raise _Uncounted(band)
        return counts[band]

    try:
        search_band(count, ratio)
    except _Uncounted as missing:
        return missing.band
    return None


def search_band_in_rounds(count_bands, ratio):
    """Band picked by the search rule, counting in rounds; the band and the rounds' bands.

    Each round counts the band that the rule asks for next together with the band it would ask
    for after either outcome, so the usual five counts of the successive approximation take two
    or three rounds of at most three. count_bands(bands) returns their counts in order.
    """
    target = 32 * ratio
    counts, rounds = {}, []
    while (band := _next_band(counts, ratio)) is not None:
        wanted = [band]
        for outcome in (target, target + 1):
            ahead = _next_band(counts | {band: outcome}, ratio)
            if ahead is not None and ahead not in wanted:
                wanted.append(ahead)
        found = list(count_bands(wanted))
        if len(found) != len(wanted):
            raise MeasureError(f"{len(found)} counts for {len(wanted)} bands")
        counts.update(zip(wanted, found))
        rounds.append(wanted)
    return search_band(counts.__getitem__, ratio), rounds
