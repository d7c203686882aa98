# Loop equations, noise and supply-ripple budgets

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

FREF = 62.5e6
BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 31e6)


class BudgetError(Exception):
    pass


def positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BudgetError(f"{name} must be a positive number, not {value!r}")


@dataclass
class Filter:
    """R1-C1 with C2 across from the pump node, then R3 into C3 at vctrl."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        positive(r1=self.r1, c1=self.c1, c2=self.c2)
        if not (self.r3 >= 0 and self.c3 >= 0):
            raise BudgetError("r3 and c3 must not be negative")

    def transimpedance(self, s):
        """vctrl over the pump current."""
        s = np.asarray(s, dtype=complex)
        admittance = s * self.c2 + s * self.c1 / (1 + s * self.r1 * self.c1) + s * self.c3 / (1 + s * self.r3 * self.c3)
        return 1 / admittance / (1 + s * self.r3 * self.c3)

    def resistor_transfers(self, s):
        """vctrl over the series noise voltage of R1 and of R3, by nodal analysis.

        Nodes are the pump node, the R1-C1 node and vctrl; the pump is an open current source.
        """
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        g1 = 1 / self.r1
        g3 = 1 / self.r3 if self.r3 > 0 else 1e12
        matrix = np.zeros((s.size, 3, 3), dtype=complex)
        matrix[:, 0, 0] = g1 + g3 + s * self.c2
        matrix[:, 0, 1] = matrix[:, 1, 0] = -g1
        matrix[:, 0, 2] = matrix[:, 2, 0] = -g3
        matrix[:, 1, 1] = g1 + s * self.c1
        matrix[:, 2, 2] = g3 + s * self.c3
        transfers = {}
        for name, conductance, nodes in (("r1", g1, (1, 0)), ("r3", g3, (2, 0))):
            current = np.zeros((s.size, 3), dtype=complex)
            current[:, nodes[0]] = conductance
            current[:, nodes[1]] = -conductance
            transfers[name] = np.linalg.solve(matrix, current[..., None])[:, 2, 0]
        return transfers


@dataclass
class Loop:
    """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco / s / N exp(-s Tref/2), with Kvco in Hz/V."""

    icp: float
    kvco: float
    ratio: float
    filter: Filter
    fref: float = FREF
    sampling: bool = True

    def __post_init__(self):
        positive(icp=self.icp, kvco=self.kvco, ratio=self.ratio, fref=self.fref)

    def open(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        gain = self.icp / (2 * np.pi) * self.filter.transimpedance(s) * 2 * np.pi * self.kvco / s / self.ratio
        if self.sampling:
            gain = gain * np.exp(-s / (2 * self.fref))
        return gain

    def closed(self, frequency):
        """Reference or divider timing to output timing (low-pass)."""
        gain = self.open(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        """Oscillator phase to output phase (high-pass)."""
        return 1 / (1 + self.open(frequency))

    def bandwidth(self):
        """Unity-gain frequency of the open loop: its first crossing from above."""
        grid = np.geomspace(1e3, self.fref / 2, 2000)
        above = np.abs(self.open(grid)) >= 1
        falling = np.nonzero(above[:-1] & ~above[1:])[0]
        if not above[0] or falling.size == 0:
            raise BudgetError("the open loop never crosses unity below half the reference")
        low, high = grid[falling[0]], grid[falling[0] + 1]
        return optimize.brentq(lambda f: math.log(abs(self.open(f))), low, high, xtol=1e-3)

    def phase_margin(self):
        crossover = self.bandwidth()
        grid = np.geomspace(1.0, crossover, 4000)
        phase = np.unwrap(np.angle(self.open(grid)))
        # the open loop starts near -180 degrees, two integrators
        if phase[0] > 0:
            phase -= 2 * np.pi
        return 180 + math.degrees(phase[-1])


def worst(loops):
    """Lowest and highest bandwidth and least phase margin over labelled loops."""
    if not loops:
        raise BudgetError("no loop to judge")
    found = [(label, loop.bandwidth(), loop.phase_margin()) for label, loop in loops]
    low = min(found, key=lambda item: item[1])
    high = max(found, key=lambda item: item[1])
    margin = min(found, key=lambda item: item[2])
    return {
        "bandwidth_low": (low[1], low[0]),
        "bandwidth_high": (high[1], high[0]),
        "phase_margin": (margin[2], margin[0]),
        "every": found,
    }


def design_filter(icp, kvco, ratio, c2, r3, c3, bandwidth=2.0e6, zero_ratio=6.0, fref=FREF):
    """R1 and C1 that put the crossover at the bandwidth with the zero at bandwidth/zero_ratio."""
    positive(bandwidth=bandwidth, zero_ratio=zero_ratio)

    def miss(log_r1):
        r1 = math.exp(log_r1)
        c1 = zero_ratio / (2 * math.pi * bandwidth * r1)
        return math.log(Loop(icp, kvco, ratio, Filter(r1, c1, c2, r3, c3), fref).bandwidth() / bandwidth)

    try:
        r1 = math.exp(optimize.brentq(miss, math.log(100.0), math.log(1e6), xtol=1e-6))
    except ValueError:
        raise BudgetError("no R1 between 100 ohm and 1 Mohm gives that bandwidth") from None
    return r1, zero_ratio / (2 * math.pi * bandwidth * r1)


def best_filter(cases, c2, r3, limits=(1.4e6, 2.8e6), margin=1.1, c1_most=100e-12, fref=FREF):
    """R1 and C1 that give the most phase margin over a set of loops, with C2 and R3 kept.

    cases are (icp, kvco, ratio, c3) where lock can fall. Each candidate puts the crossover of
    the middle gain at a trial bandwidth with its zero a trial ratio below; it counts only where
    every case keeps its bandwidth inside the limits by the margin. Returns r1, c1, the least
    phase margin and the lowest and highest bandwidth.
    """
    if not cases:
        raise BudgetError("no loop to design for")
    gains = [icp * kvco / ratio for icp, kvco, ratio, _ in cases]
    middle = cases[int(np.argsort(gains)[len(gains) // 2])]
    found = None
    for bandwidth in np.linspace(limits[0] * margin, limits[1] / margin, 25):
        for zero_ratio in np.linspace(3.0, 10.0, 15):
            try:
                r1, c1 = design_filter(middle[0], middle[1], middle[2], c2, r3, middle[3], bandwidth, zero_ratio, fref)
            except BudgetError:
                continue
            if c1 > c1_most:
                continue
            loops = [Loop(icp, kvco, ratio, Filter(r1, c1, c2, r3, c3), fref) for icp, kvco, ratio, c3 in cases]
            try:
                widths = [loop.bandwidth() for loop in loops]
            except BudgetError:
                continue
            if min(widths) < limits[0] * margin or max(widths) > limits[1] / margin:
                continue
            margin_deg = min(loop.phase_margin() for loop in loops)
            if found is None or margin_deg > found[2]:
                found = (r1, c1, margin_deg, min(widths), max(widths))
    if found is None:
        raise BudgetError("no R1 and C1 keep every bandwidth inside the limits")
    return found


# noise

class Spectrum:
    """A one-sided noise density known at some frequencies, interpolated on log-log axes."""

    def __init__(self, frequency, density):
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency.size == 0 or frequency.shape != density.shape:
            raise BudgetError("a spectrum needs as many densities as frequencies")
        if np.any(~np.isfinite(density)) or np.any(density < 0) or np.any(frequency <= 0):
            raise BudgetError("a spectrum must be finite, positive in frequency and not negative")
        order = np.argsort(frequency)
        self.frequency = frequency[order]
        self.density = np.maximum(density[order], 1e-300)

    def __call__(self, frequency):
        if self.frequency.size == 1:
            return np.full_like(np.asarray(frequency, dtype=float), self.density[0])
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density)))

    @classmethod
    def white(cls, density):
        return cls([1.0], [density])


def integrate(frequency, density, band=JITTER_BAND):
    """Integral of a one-sided density over the band, on a log grid."""
    grid = np.geomspace(band[0], band[1], 2000)
    values = np.interp(np.log(grid), np.log(frequency), density)
    return float(np.trapezoid(values * grid, np.log(grid)))


@dataclass
class Source:
    """A noise source and where it enters the loop.

    reference: timing at the PFD inputs (s^2/Hz), low-passed by the loop
    oscillator: phase of the free-running oscillator (rad^2/Hz at the output), high-passed
    control: voltage at vctrl (V^2/Hz) in open loop, through the oscillator and high-passed
    output: timing added after the loop (s^2/Hz)
    """

    where: str
    spectrum: Spectrum


def output_timing(loop, carrier, source, frequency):
    """One-sided density of the output timing error (s^2/Hz) that a source gives."""
    density = source.spectrum(frequency)
    if source.where == "reference":
        return density * np.abs(loop.closed(frequency)) ** 2
    if source.where == "oscillator":
        return density / (2 * np.pi * carrier) ** 2 * np.abs(loop.error(frequency)) ** 2
    if source.where == "control":
        return density * (loop.kvco / (frequency * carrier)) ** 2 * np.abs(loop.error(frequency)) ** 2
    if source.where == "output":
        return density
    raise BudgetError(f"unknown entry point {source.where}")


def filter_sources(loop, temperature):
    """Thermal noise of R1 and R3, referred to vctrl."""
    positive(temperature_kelvin=temperature + 273.15)
    grid = np.geomspace(JITTER_BAND[0] / 2, JITTER_BAND[1] * 2, 200)
    transfers = loop.filter.resistor_transfers(2j * np.pi * grid)
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    return {
        "r1": Source("control", Spectrum(grid, kt4 * loop.filter.r1 * np.abs(transfers["r1"]) ** 2)),
        "r3": Source("control", Spectrum(grid, kt4 * loop.filter.r3 * np.abs(transfers["r3"]) ** 2)),
    }


def jitter(loop, carrier, sources, band=JITTER_BAND):
    """Rms output jitter (s) of each source and their root sum of squares."""
    positive(carrier=carrier)
    grid = np.geomspace(band[0], band[1], 2000)
    found = {}
    for name, source in sources.items():
        density = output_timing(loop, carrier, source, grid)
        found[name] = math.sqrt(integrate(grid, density, band))
    found["total"] = math.sqrt(sum(value**2 for value in found.values()))
    return found


def pump_source(density_on, flicker_on, overlap, icp, fref=FREF):
    """The pump's noise as PFD timing: both sources on for the overlap of each cycle.

    White noise is cut by the duty, and noise far below fref by its square (the average of the
    gated current). density_on and flicker_on are Spectrum objects of the current with both
    sources on, white and low-frequency parts.
    """
    positive(overlap=overlap, icp=icp)
    duty = overlap * fref
    grid = np.geomspace(JITTER_BAND[0] / 2, JITTER_BAND[1] * 2, 200)
    current = duty * density_on(grid) + duty**2 * flicker_on(grid)
    return Source("reference", Spectrum(grid, current / (icp * fref) ** 2))


def edge_source(sigma, rate, where):
    """A white timing jitter of sigma (s rms) on edges at a given rate, spread to rate/2."""
    if not (math.isfinite(sigma) and sigma >= 0):
        raise BudgetError("edge jitter must be a finite number, not negative")
    positive(rate=rate)
    return Source(where, Spectrum.white(sigma**2 / (rate / 2)))


# impulse sensitivity

def isf_from_kicks(crossings, kicks, charge, skip=3):
    """Phase shift per unit charge for each kick, and the phase of the cycle where it fell.

    crossings are the rising zero crossings of the differential tank voltage, kicks the times of
    small charge injections into lp (out of ln). The crossing times are fitted as a smooth drift
    plus one step per kick; crossings within skip periods after a kick are left out while the
    amplitude recovers.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    positive(charge=abs(charge) if charge else 0.0)
    if crossings.size < 8 or kicks.size == 0:
        raise BudgetError("too few crossings or no kick")
    period = float(np.median(np.diff(crossings)))
    if np.any(np.diff(crossings) < 0.5 * period) or np.any(np.diff(crossings) > 1.5 * period):
        raise BudgetError("the tank crossings are not one a period")
    if kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1]:
        raise BudgetError("every kick must fall between crossings")
    index = np.arange(crossings.size, dtype=float)
    keep = np.ones(crossings.size, dtype=bool)
    for kick in kicks:
        keep &= ~((crossings > kick) & (crossings < kick + skip * period))
    ends = np.append(kicks[1:], np.inf)
    for number, (kick, end) in enumerate(zip(kicks, ends)):
        if np.count_nonzero(keep & (crossings > kick) & (crossings < end)) < 2:
            raise BudgetError(f"kick {number} has fewer than two clean crossings after it")

    # fit a smooth drift and one step per kick
    scaled = (index - index.mean()) / np.ptp(index)
    columns = [np.ones_like(index), index, scaled**2, scaled**3, scaled**4]
    columns += [(crossings > kick).astype(float) for kick in kicks]
    design = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(design, crossings[keep], rcond=None)
    steps = solution[5:]

    previous = crossings[np.searchsorted(crossings, kicks) - 1]
    phase = 2 * np.pi * (kicks - previous) / period
    # an earlier crossing is a phase advance
    sensitivity = -2 * np.pi * steps / period / charge
    return phase, sensitivity, period


def oscillator_source(isf_phase, isf, noise_phase, white, flicker):
    """Phase noise of the free-running oscillator (rad^2/Hz) from its ISF and cyclostationary noise.

    white[k] is the density (A^2/Hz) of the differential tank current near the carrier at
    noise_phase[k], which folds from every harmonic (mean of h^2 S). flicker holds one entry per
    device: its baseband excess as a Spectrum at each noise phase. A device injects at a fixed
    node, so its baseband noise is converted by the mean of h sqrt(S) over the cycle, and the
    devices add in power.
    """
    order = np.argsort(isf_phase)
    wrapped_phase = np.concatenate([isf_phase[order] - 2 * np.pi, isf_phase[order], isf_phase[order] + 2 * np.pi])
    wrapped = np.tile(np.asarray(isf)[order], 3)
    sensitivity = np.interp(np.asarray(noise_phase), wrapped_phase, wrapped)
    white = np.asarray(white, dtype=float)
    if sensitivity.size != white.size or any(len(device) != white.size for device in flicker):
        raise BudgetError("one white density and one flicker spectrum per device are needed at each noise phase")
    grid = np.geomspace(JITTER_BAND[0] / 2, JITTER_BAND[1] * 2, 200)
    rate = np.full_like(grid, np.mean(sensitivity**2 * white))
    for device in flicker:
        rate += np.mean([h * np.sqrt(spectrum(grid)) for h, spectrum in zip(sensitivity, device)], axis=0) ** 2
    return Source("oscillator", Spectrum(grid, rate / (2 * np.pi * grid) ** 2))


# supply ripple

def square_response(transfer, amplitude=24e-3, frequency=1.5e6, edge=100e-12, samples=2**16):
    """One period of a square supply ripple with linear edges through a transfer, from a rising edge.

    The square of +-amplitude/2 is its sine series of odd harmonics; transfer takes frequencies
    in Hz and gives the output per volt of supply.
    """
    positive(amplitude=amplitude, frequency=frequency, edge=edge)
    harmonic = np.arange(1, samples // 2)
    odd = harmonic % 2 == 1
    coefficient = np.where(odd, 4 * (amplitude / 2) / (np.pi * harmonic) * np.sinc(harmonic * frequency * edge), 0.0)
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    spectrum[1:samples // 2] = -1j * coefficient * transfer(harmonic * frequency) * samples / 2
    return np.arange(samples) / (samples * frequency), np.fft.irfft(spectrum, samples)


def measured_ripple(loop, tank, clkbuf, lock, amplitude=24e-3, frequency=1.5e6, edge=100e-12):
    """Output timing over one ripple period by path, from the oscillator's timing under the ripple.

    tank is the free-running tank's output timing and clkbuf the buffer's delay, each sampled
    uniformly over one period from a rising supply edge. The tank reaches the output through the
    loop's error transfer and clkbuf's delay directly. The lock point's slope (s/V) acts on the
    square through the closed loop: it is positive where the div edge reaches the PFD later, against
    the reference edge and the PFD's own offset, as the supply rises, and the loop then pulls the
    output early.
    """
    tank, clkbuf = np.asarray(tank, dtype=float), np.asarray(clkbuf, dtype=float)
    if tank.ndim != 1 or tank.shape != clkbuf.shape or tank.size < 8 or tank.size % 2:
        raise BudgetError("tank and clkbuf must be one period of an even number of samples, at least 8, alike")
    if not (np.all(np.isfinite(tank)) and np.all(np.isfinite(clkbuf)) and math.isfinite(lock)):
        raise BudgetError("a ripple timing is not finite")
    spectrum = np.fft.rfft(tank)
    spectrum[0] = 0.0
    spectrum[1:] *= loop.error(np.arange(1, spectrum.size) * frequency)
    waves = {"oscillator": np.fft.irfft(spectrum, tank.size), "clkbuf": clkbuf - np.mean(clkbuf)}
    square = dict(amplitude=amplitude, frequency=frequency, edge=edge, samples=tank.size)
    waves["lock"] = square_response(lambda f: -lock * loop.closed(f), **square)[1]
    return waves


def ripple_total(waves):
    """Peak-to-peak output timing (s) of the oscillator's, clkbuf's and the lock point's parts."""
    return float(np.ptp(waves["oscillator"] + waves["clkbuf"] + waves["lock"]))


# the model bench writes its ripple run's last period under this name beside its log
RIPPLE_FILE = "ripple_timing.txt"


def write_ripple(path, tank, clkbuf):
    """One ripple period's tank timing and clkbuf delay, in seconds, for later budgets."""
    np.savetxt(path, np.column_stack([tank, clkbuf]), header="tank_s clkbuf_s", fmt="%.9e")


def read_ripple(path):
    """The tank timing and clkbuf delay that write_ripple wrote."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read the ripple timing in {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 8 or not np.all(np.isfinite(data)):
        raise BudgetError(f"{path} does not hold one ripple period of tank timing and clkbuf delay")
    return data[:, 0], data[:, 1]

