#!/usr/bin/env python3
# Loop bench: oscillator fit, settling run and transistor cycles

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# run as a script, this folder comes first on the path, and its model.py would hide the model package
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from benches import decks  # noqa: E402
from benches.measure import charge as charge_measure  # noqa: E402
from benches.measure import lockpoint as lockpoint_measure  # noqa: E402
from benches.measure import loop as loop_measure  # noqa: E402
from benches.measure.waves import MeasureError, column, crossings, edges, read  # noqa: E402
from model import params  # noqa: E402

FREF = 62.5e6
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Operating-point aids, tried in turn. The divider's dynamic nodes have no path at dc, and no one
# setting found the operating point of every deck at every corner. A 1 GOhm shunt draws 1 nA at 1 V.
CONVERGENCE = ["rshunt=1e9", "", "rshunt=1e10", "rshunt=1e9 abstol=1e-10 vntol=1e-5"]

# The whole loop's operating point failed at the slow corner with every aid above, so the cycle
# runs end with a power-up (uic) that holds the filter's plates at the start value.
POWER_UP = "uic"

# The whole loop's operating point fails at the slow corner with every aid above. It converged
# with a 10 MOhm shunt until refbuf joined the top level, and now with 1 MOhm only; a failed try
# costs about ten CPU minutes, so 10 MOhm is no longer tried. Such a shunt would load the
# counters' dynamic nodes, so it serves only the first operating point, at which every later run
# is then held.
START_AIDS = ["rshunt=1e6"]
WORKED = {}
LOGIC = ["benches/cosim/loop_logic.v", *sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))]

# The oscillator's frequency drifts for tens of nanoseconds after it starts, while its varactor
# bias settles, so the fit counts late in each run. The cycle runs start with the oscillator's
# bias held where a long oscillator run left it, and wait less; a power-up start cannot be held
# and waits longer.
FIT_FROM, FIT_STOP = 30e-9, 50e-9
OSCILLATOR_RUN = 150e-9
CYCLE_WAIT = 40e-9
POWER_UP_WAIT = 90e-9

# The free runs that set the cycle start count two reference periods after the wait when the
# oscillator's bias is held, and end just after them. The held bias still settles for some tens
# of nanoseconds, so a longer count reads a few tens of ppm higher, well inside what the start
# needs. A power-up start drifts far more, so its free runs count five periods and run on one more.
FREE_PERIODS = 2
FREE_TAIL = 2e-9
POWER_UP_PERIODS = 5
POWER_UP_TAIL = 16e-9

# The reference stays low for the first 8 ns of every cycle-chain run. The divider's first cycles
# from the held start race the oscillator's start-up, and a reference edge there would change the
# time steps and could turn the race, so a run at the start voltage would no longer foretell the
# cycle run.
REFERENCE_REST = 8e-9

# The cycle run ends a quarter period after its tenth divider period, which leaves room for a
# divider that ends that period late.
CYCLE_TAIL = 4e-9

# Each fit run then steps vctrl up and back down for the charge at vctrl. The step's slow part
# settles within about 10 ns at tt, and two equal spans cancel the bias's own drift.
CHARGE_STEP = 0.04
CHARGE_SPAN = 15e-9

# The two free runs straddle the fit's lock voltage, since the whole loop has run up to 1,400 ppm
# (about 17 mV) away from the fitted oscillator.
FREE_SPREAD = 0.03

# The detector's inputs: refbuf's out and the divider's edge at the PFD. The cycle runs write them
# beside the ref pin and div, lockdet's and the logic's copy.
PFD_REF, PFD_DIV = "ref_pfd", "div_pfd"

# ngspice runs at once, the block measurements' own run included
SLOTS = 4
RUNNING = threading.BoundedSemaphore(SLOTS)

MODEL = "model/rnm/rnm.f"
MODEL_RELEASE = 0.5e-6

# The settling run's divider stands still at a phase FIRST_EDGE less the cycle it has to run after
# the release, and gives edges from half a cycle before FIRST_EDGE on. A step near half a period
# would leave the held divider at its gate's threshold, hence the limit.
FIRST_EDGE = 2
MAX_STEP = 6e-9

# The loop model's step run has no supply ripple, and the logic leaves the loop alone when it flags
# lock, so neither pushing nor the lock detector's delay moves the step response. Their decks are
# skipped, and the parameter file carries stand-ins: no pushing, and the overlap plus 1 ns for the
# lock detector, as the block measurements take where a netlist has no lock detector.
LOCKDET_STAND_IN = 1e-9

LEVELS = ["spice/pll.spice", "spice/divider.spice", "benches/drivers.spice", "benches/loop_fit.sp", "benches/loop_charge.sp", "benches/loop_settle.sp", "benches/loop_cycles.sp"]

WALL = {}


class SimulationError(Exception):
    pass


def kit_cells(netlist):
    """Kit standard cells that the benches use and the cell netlist does not carry."""
    have = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))
    have = {name.lower() for name in have}
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS).read_text()
    wanted = sorted({name.lower() for level in LEVELS for name in re.findall(r"sg13g2_\w+", (ROOT / level).read_text())})
    parts = []
    for name in wanted:
        if name in have:
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", text)
        if not match:
            raise SimulationError(f"kit cell {name} not found")
        parts.append(match.group(0))
    return "".join(parts)


def filter_plates(netlist):
    """Kit capacitors of the filter cell, whose inner plate nodes a power-up must hold."""
    match = re.search(r"(?ims)^\.subckt\s+lf\s.*?^\.ends", netlist.read_text())
    if not match:
        raise SimulationError(f"no filter cell in {netlist}")
    names = re.findall(r"(?im)^(x\S+)\s.*\scap_cmim\s", match.group(0))
    if not names:
        raise SimulationError("the filter cell has no cap_cmim")
    return [name.lower() for name in names]


def simulate(folder, deck, params, setup, extra="", minutes=10, aids=None, held_nodes=""):
    """Run one deck in its own folder with the corner's header and cells; return wall time and aid.

    Each convergence aid is tried in turn until one run ends cleanly within its limit of minutes
    of CPU time, the one that last served the same deck first.
    """
    if aids is None:
        aids = sorted(CONVERGENCE, key=lambda aid: aid != WORKED.get(deck))
    for aid in aids:
        try:
            elapsed = run_deck(folder, deck, params, setup, extra, aid, minutes, held_nodes)
        except SimulationError as error:
            print(f"  {folder.name}: {error}", flush=True)
            continue
        WORKED[deck] = aid
        return elapsed, aid
    raise SimulationError(f"{deck} failed with every convergence aid in {folder}")


def run_deck(folder, deck, params, setup, extra, aid, minutes, held_nodes=""):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {pdk / name}\n" for name in OSDI)
    )
    body = (ROOT / deck).read_text().split("\n", 1)[1]
    if aid == POWER_UP:
        body = re.sub(r"(?m)^(tran\s+\S+\s+\$&\w+)", r"\1 uic", body)
        if deck == "benches/loop_cycles.sp":
            held = "".join(f".ic v(xpll.xlf.{name}.1)={{vlock}}\n" for name in filter_plates(Path(setup["netlist"])))
            body = body.replace("\n.control\n", "\n" + held + ".control\n", 1)
    elif deck == "benches/loop_cycles.sp":
        # keep the start of this run for a later run of the same loop
        body = re.sub(r"(?m)^(tran\s+(\S+)\s+\$&\w+)", r"tran \2 \2\nwrnodev nodes.txt\n\1", body)
        body = body.replace("\n.control\n", "\n" + held_nodes + ".control\n", 1)
    body = re.sub(r"(?im)^(\.include\s+)(spice/|benches/)", lambda m: f"{m[1]}{ROOT}/{m[2]}", body)
    lines = [f"* {Path(deck).stem} at {setup['corner']}", f".include {setup['header']}", f".include {setup['netlist']}"]
    lines += [setup["kit"], extra, f".option {aid}" if aid and aid != POWER_UP else ""]
    lines += [f".param {name}={value!r}" if isinstance(value, float) else f".param {name}={value}" for name, value in params.items()]
    lines += [f".csparam {name}={value!r}" for name, value in params.items() if name.startswith("tstop")]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)
    with RUNNING:
        started = clock.time()
        try:
            result = decks.ngspice(folder, minutes)
        except decks.RunLimit as error:
            raise SimulationError(f"{error} with '.option {aid}'") from None
        elapsed = clock.time() - started
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|doAnalyses: ", result.stdout + result.stderr)
    if failed:
        raise SimulationError(f"failed with '.option {aid}'; see {folder}/run.log")
    WALL[str(folder.relative_to(setup["dir"]))] = elapsed
    print(f"  {folder.relative_to(setup['dir'])}: {elapsed:.0f} s with '.option {aid}'", flush=True)
    return elapsed


def side_by_side(task, items):
    """task(item) for every item at once, in order; the ngspice slots bound how many run."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, len(items))) as pool:
        return list(pool.map(task, items))


def frequency(time, difference, start, stop=None):
    """Mean frequency of a differential tank voltage from its rising zero crossings in a window."""
    keep = (time >= start) & (time <= (time[-1] if stop is None else stop))
    found = crossings(time[keep], difference[keep], 0.0)
    if found.size < 4:
        raise MeasureError("the oscillator did not run")
    return (found.size - 1) / (found[-1] - found[0])


def fit_frequency(folder, setup, band, vfit, stop=FIT_STOP, start=FIT_FROM):
    """Oscillator frequency at one control voltage, held through the filter cell."""
    params = {"band": band, "vfit": float(vfit), "tstop_fit": stop}
    simulate(folder, "benches/loop_fit.sp", params, setup, minutes=2)
    time, columns = read(folder / "fit.txt")
    return frequency(time, column(columns, "lp") - column(columns, "ln"), start)


def fit_point(folder, setup, band, vfit):
    """Frequency at one control voltage, and the capacitance at vctrl just above it.

    vctrl is held through the filter cell and stepped up and back down after the counted periods.
    """
    back = FIT_STOP + CHARGE_SPAN
    params = {"band": band, "vfit": float(vfit), "vstep": CHARGE_STEP, "tup": FIT_STOP, "tdown": back,
              "tstop_charge": back + CHARGE_SPAN + 1.5e-9}
    simulate(folder, "benches/loop_charge.sp", params, setup, minutes=3)
    time, columns = read(folder / "charge.txt")
    tank = column(columns, "lp") - column(columns, "ln")
    found = frequency(time, tank, FIT_FROM, FIT_STOP)
    capacitance = charge_measure.step_capacitance(time, column(columns, "charge"), tank, CHARGE_STEP, FIT_STOP, back=back)
    return found, capacitance


def band_count(setup, band):
    """The prescaler count of the band search's window at preset (vctrl at vdd/2)."""
    found = fit_frequency(setup["dir"] / f"band{band}", setup, band, setup["vdd"] / 2)
    count = loop_measure.window_count(found, FREF)
    setup["band_hz"][band] = found
    print(f"  band {band}: {found / 1e9:.4f} GHz, count {count}", flush=True)
    return count


def search_band(options, setup):
    """The band that the logic's search picks for N, from short oscillator runs side by side."""
    band, rounds = loop_measure.search_band_in_rounds(lambda bands: side_by_side(lambda b: band_count(setup, b), bands), options.ratio)
    print(f"  band search: band {band} from {' then '.join(str(wave) for wave in rounds)}", flush=True)
    return band


def fit_oscillator(options, setup):
    """Frequency against vctrl at the band, and the capacitance at vctrl beside each point."""
    points = np.linspace(0.25, setup["vdd"] - 0.25, 6)
    found = side_by_side(lambda item: fit_point(setup["dir"] / f"fit{item[0]}", setup, options.band, item[1]), enumerate(points))
    hertz = np.array([f for f, _ in found])
    caps = np.array([c for _, c in found])
    print("  fit: " + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in zip(points, hertz)), flush=True)
    print("  cvctrl: " + ", ".join(f"{v + CHARGE_STEP / 2:.2f} V {c * 1e15:.0f} fF" for v, c in zip(points, caps)), flush=True)
    return points, hertz, caps


def build_logic(folder):
    """Compile the logic and its d_cosim wrapper for Icarus in the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / name for name in LOGIC]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise SimulationError(f"logic sources missing: {', '.join(missing)}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "logic"), *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed: {result.stderr.strip()}")


def settle(options, setup, points, found, caps):
    folder = setup["dir"] / "settle"
    build_logic(folder)
    if abs(options.step) > MAX_STEP:
        raise SimulationError(f"a step of {options.step * 1e9:.1f} ns is beyond the held divider's {MAX_STEP * 1e9:.0f} ns")

    # hold the divider's phase so that a whole cycle at N x fref after the release ends at the step
    advance = 1 + options.step * FREF
    params = {
        "code": options.code, "ratio": options.ratio, "fref": FREF, "tref": 4e-9, "treset": 2e-9,
        "excess0": float(FIRST_EDGE - advance), "gate": FIRST_EDGE - 0.5, "tstop_settle": options.settle_us * 1e-6,
    }

    # write the fitted curve, held flat beyond the fitted points; the phase stands still during preset
    curve = [(0.0, found[0]), *zip(points, found), (setup["vdd"], found[-1])]
    table = ", ".join(f"{volts:.6g}, {hertz:.9g}" for volts, hertz in curve)

    # charge against vctrl from the measured capacitance, carried into vctrl as dQ/dt through 1 pF
    volts, charge = charge_measure.charge_table(points + CHARGE_STEP / 2, caps, -0.3, setup["vdd"] + 0.3)
    charges = ", ".join(f"{v:.6g}, {q / 1e-12:.9g}" for v, q in zip(volts, charge))
    model = (
        ".subckt fitted_oscillator vctrl excess preset\n"
        f"Bphase 0 excess i=pwl(v(vctrl), {table})/{options.ratio}"
        f" * max(0, 1 - v(preset)/{setup['vdd']}) - {FREF:.9g}\n"
        f"Bcharge charge 0 v=pwl(v(vctrl), {charges})\n"
        "Ccharge charge sense 1p\n"
        "Vsense sense 0 0\n"
        "Fvaractor vctrl 0 Vsense 1\n"
        ".ends fitted_oscillator\n"
    )
    simulate(folder, "benches/loop_settle.sp", params, setup, model, minutes=20)
    return folder / "settle.txt"


def release_time(time, columns, vdd):
    falls = edges(time, column(columns, "preset"), vdd, rising=False)
    if falls.size == 0:
        raise MeasureError("the logic never released preset")
    return float(falls[0])


def step_blocks(setup):
    """The pump, filter, preset levels and detector overlap at this corner, for the loop model's step."""
    try:
        from benches import blocks
    except ImportError as error:
        raise SimulationError(f"the block measurements cannot be loaded ({error})") from None

    # the four decks run one at a time, so they hold one slot throughout
    with RUNNING:
        started = clock.time()
        try:
            block_setup = blocks.environment_setup(setup["dir"] / "blocks")
            measured = {
                "setup": block_setup, "filter": blocks.filter_values(block_setup),
                "levels": blocks.preset_levels(block_setup), "pump": blocks.pump(block_setup, noise=False),
                "overlap": blocks.pfd_overlap(block_setup)[0], "code": blocks.PUMP_CODE,
            }
        except blocks.SimulationError as error:
            raise SimulationError(f"the block measurements failed: {error}") from None
        WALL["blocks"] = clock.time() - started
    print(f"  block measurements: {WALL['blocks'] / 60:.1f} minutes", flush=True)
    return measured


def band_curves(band, points, found, counted):
    """Every band's curve for the parameter file: the fitted band, and the others shifted from it.

    The step run holds its band, so the others never act. They follow the search's counts at
    vdd/2 on a straight line in the band number, or repeat the fitted band where fewer than two
    bands were counted.
    """
    spacing = 0.0
    if len(counted) >= 2:
        spacing = float(np.polyfit(list(counted), list(counted.values()), 1)[0])
    return np.array([found + spacing * (other - band) for other in range(params.BANDS)]), spacing


def step_parameters(measured, band, points, found, caps, vlock, div_delay, counted):
    """The loop model's parameters for the step: the blocks at this corner and the settling run's own oscillator."""
    vdd = measured["setup"].vdd
    pumped, filter_, levels = measured["pump"], measured["filter"], dict(measured["levels"])
    if not levels.get("selectable", True):
        levels["low"], levels["high"] = measured["setup"].window
    up = float(np.interp(vlock, pumped["volts"], pumped["up"]))
    down = float(np.interp(vlock, pumped["volts"], pumped["down"]))
    cvctrl = float(np.interp(vlock, points + CHARGE_STEP / 2, caps))
    curves, spacing = band_curves(band, points, found, counted)
    scalars = {
        "fref": FREF, "vdd": vdd, "icp_unit": up / (measured["code"] + 1), "icp_mismatch": down / up - 1,
        "icp_leak": float(np.interp(vlock, pumped["volts"], pumped["leak"])), "overlap": measured["overlap"],
        "r1": filter_["r1"], "c1": filter_["c1"], "c2": filter_["c2"], "r3": filter_["r3"],
        "c3": filter_["c3_filter"] + cvctrl, "vpre_mid": levels["mid"], "vpre_low": levels["low"],
        "vpre_high": levels["high"], "push": 0.0, "div_delay": div_delay,
        "lockdet_delay": measured["overlap"] + LOCKDET_STAND_IN,
    }
    comments = [
        f"Written by benches/loop.py at {measured['setup'].corner} ({vdd} V, {measured['setup'].temp:g} C) for the step run in band {band}.",
        "Pump, filter, preset levels and overlap come from transistor runs of those blocks.",
        f"Band {band} is the settling run's fitted oscillator (six transistor oscillator runs), and c3 holds its "
        f"capacitance at vctrl at the settled {vlock:.3f} V.",
        f"The other bands never act in the step run and are band {band} shifted by {spacing / 1e6:.1f} MHz a band.",
        "div_delay is the settling run's own, from its behavioural divider's phase to the buffered div edge.",
        "push and lockdet_delay are stand-ins (0, and the overlap plus 1 ns): the step run has no supply ripple "
        "and does not act on the lock flag.",
    ]
    return params.check(params.Parameters(scalars, np.asarray(points, dtype=float), curves)), comments


def write_step_parameters(setup, measured, band, points, found, caps, vlock, div_delay, counted):
    parameters, comments = step_parameters(measured, band, points, found, caps, vlock, div_delay, counted)
    path = setup["dir"] / "blocks" / f"{setup['corner']}.params"
    params.write(path, parameters, comments)
    return path


def locking_state():
    """Code of the sequencer's locking state, read from the RTL."""
    path = ROOT / "rtl/pll_sequencer.sv"
    match = re.search(r"\bLOCKING\s*=\s*\d*'d(\d+)", path.read_text()) if path.exists() else None
    if not match:
        raise SimulationError(f"no locking state in {path}")
    return int(match.group(1))


def restart_latency(parameter_file, band, ratio, step):
    """The model's restart latency that puts its first divider edge at step after the reference edge one period after the release.

    The model's divider restarts N oscillator cycles after the release, at the oscillator's
    frequency at the preset level, and its logic releases on the reference edge itself.
    """
    try:
        loaded = params.read(parameter_file)
    except params.ParameterError as error:
        raise SimulationError(str(error)) from None
    return step + 1 / FREF - ratio / loaded.frequency(band, loaded.vpre_mid)


def model_step(options, setup, parameter_file, step):
    """The loop model's response to the settling run's phase step, from the same band."""
    latency = restart_latency(parameter_file, options.band, options.ratio, step)
    folder = setup["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    binary, trace = (folder / "rnm.vvp").resolve(), (folder / "trace.txt").resolve()
    built = subprocess.run(["iverilog", "-g2012", "-s", "pll_rnm_top", "-o", str(binary), "-c", MODEL], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        raise SimulationError(f"the loop model did not compile: {built.stderr.strip()}")
    arguments = [f"+params={parameter_file}", f"+n={options.ratio}", "+mode=step", f"+band={options.band}",
                 f"+restart_ps={latency * 1e12:.1f}", f"+release_us={MODEL_RELEASE * 1e6:g}",
                 f"+tstop_us={(MODEL_RELEASE + options.settle_us * 1e-6 + 0.5e-6) * 1e6:g}", f"+trace={trace}"]
    started = clock.time()
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^\s*(FATAL|ERROR)\b", result.stdout + result.stderr):
        raise SimulationError(f"the loop model failed; see {folder}/run.log")
    print(f"  loop model: {clock.time() - started:.0f} s, step {step * 1e12:.0f} ps, restart latency {latency * 1e12:.0f} ps", flush=True)
    return loop_measure.model_trace(trace, locking_state())


def clock_frequency(time, columns, vdd, start, stop):
    found = edges(time, column(columns, "clk"), vdd)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 10 or found[-1] - found[0] < 0.9 * (stop - start):
        raise MeasureError(f"the output clock did not run from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return (found.size - 1) / (found[-1] - found[0])


def period_drift(time, columns, vdd, start, periods, target_hz):
    """Change of the clock's frequency from the first to the last reference period of a window, in ppm of target_hz."""
    first = clock_frequency(time, columns, vdd, start, start + 1 / FREF)
    last = clock_frequency(time, columns, vdd, start + (periods - 1) / FREF, start + periods / FREF)
    return (last - first) / target_hz * 1e6


def held_operating_point(folder):
    """The divider's and frequency counter's state that a run wrote at its start, as .ic lines.

    The counters' dynamic nodes make the whole loop's operating point close to singular: a run one
    millivolt of vctrl away can fail to converge, or converge with the counters in another state,
    which moves every divider edge. Each later run therefore holds those two cells at the state
    that the run before it started from. The rest of the loop is left to its own operating point,
    since holding the oscillator's nodes stopped the first time step at its varactor coupling.
    """
    path = folder / "nodes.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"no start in {folder}: {error.strerror}") from None
    held = []
    for line in lines:
        match = re.match(r"\.ic v\((xpll\.(xdivider|xfcount)\.[^)]+)\)\s*=\s*(\S+)$", line)
        if match:
            held.append(f".ic v({match[1]})={float(match[3]):.9g}")
    if not held:
        raise SimulationError(f"{path} holds no divider state")
    return "\n".join(held) + "\n"


def settled_oscillator(setup, band, vfit):
    """The oscillator's bias at the end of a long run of the oscillator alone, as .ic lines for the loop."""
    folder = setup["dir"] / "oscillator"
    simulate(folder, "benches/loop_fit.sp", {"band": band, "vfit": float(vfit), "tstop_fit": OSCILLATOR_RUN}, setup, minutes=5)
    return held_oscillator(folder)


def held_oscillator(folder):
    """The nodes directly inside the vco and capbank cells, vtemp and vtail, renamed into the loop.

    The tank and the coupling capacitors' inner nodes are left to the operating point, because
    holding them stopped the first time step.
    """
    path = folder / "nodes.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"no oscillator state in {folder}: {error.strerror}") from None
    held = []
    for line in lines:
        match = re.match(r"\.ic v\(((xvco|xbank)\.[^.)]+|vtemp|vtail)\)\s*=\s*(\S+)$", line)
        if match:
            held.append(f".ic v(xpll.{match[1]})={float(match[3]):.9g}")
    if not held:
        raise SimulationError(f"{path} holds no oscillator state")
    return "\n".join(held) + "\n"


def free_run(options, setup, name, vstart, stop, aid, held="", aids=None):
    """The whole loop with the detector held off, from vstart; its waveforms."""
    params = {"band": options.band, "code": options.code, "pval": options.pval, "sval": options.sval,
              "fref": FREF, "vlock": float(vstart), "tref": REFERENCE_REST, "tenable": 1.0, "tstop_cycles": float(stop)}
    simulate(setup["dir"] / name, "benches/loop_cycles.sp", params, setup, minutes=20, aids=aids or [aid], held_nodes=held)
    return read(setup["dir"] / name / "cycles.txt")


def paired_edges(first, second, wait, limit=2e-9):
    """The first run's first divider edge after wait, and the second run's edge nearest to it.

    The edges are paired by time, not by count, because a run may give one extra edge while the
    divider settles from the held start.
    """
    later = first[first > wait]
    if later.size == 0 or second.size == 0:
        raise MeasureError(f"no divider edge after {wait * 1e9:.0f} ns with the detector off")
    low = float(later[0])
    high = float(second[np.argmin(np.abs(second - low))])
    if abs(high - low) > limit:
        raise MeasureError(f"the free runs' divider edges after {wait * 1e9:.0f} ns are {abs(high - low) * 1e9:.1f} ns apart")
    return low, high


def parted_cycles(low, high, hertz):
    """Whole oscillator cycles by which the second run's paired edge lies beyond what the frequencies give.

    Both runs start from one held state, so their edges part only by the frequency difference
    unless the divider counted a different number of cycles while the oscillator started.
    """
    if not all(np.isfinite(value) and value > 0 for value in hertz):
        raise MeasureError("a free run's frequency is not finite and positive")
    expected = low * (hertz[0] / hertz[1] - 1)
    return int(round((high - low - expected) * hertz[1]))


def start_edge(first, second, volts, hertz, vstart, wait):
    """The divider edge at which the cycle run starts, interpolated to vstart, and the runs' parted cycles."""
    low, high = paired_edges(first, second, wait)
    target = low + (high - low) * (vstart - volts[0]) / (volts[1] - volts[0])
    return target, parted_cycles(low, high, hertz)


def nearest_edge(found, target, limit=2e-9):
    """The edge of found nearest target, which must lie within limit."""
    if found.size == 0 or np.min(np.abs(found - target)) > limit:
        raise MeasureError(f"no divider edge within {limit * 1e9:.0f} ns of {target * 1e9:.3f} ns at the start voltage")
    return float(found[np.argmin(np.abs(found - target))])


def reference_delay(target, lead, first_ref, rest=REFERENCE_REST, fref=FREF):
    """The reference's delay, from rest to one period later, that puts one of its edges lead ahead of target.

    first_ref is the first reference edge of a free run, whose reference had delay rest, so it
    carries the driver's own delay to half the supply.
    """
    return rest + (target - lead - first_ref) % (1 / fref)


def cycle_run(options, setup, aid, held, vstart, target, first_ref):
    """The cycle run from the divider edge at target; its start edge, wall time, stop, miss and attempts.

    A run whose own first divider edge misses target by more than half the lead runs once more from
    that edge, which stays where it was, because the resting reference leaves the start alone.
    """
    for attempt in (1, 2):
        tref = reference_delay(target, options.cycle_lead, first_ref)
        print(f"  cycle start: divider edge at {target * 1e9:.3f} ns, reference delay {tref * 1e9:.3f} ns", flush=True)
        stop = target + 10 / FREF + CYCLE_TAIL
        params = {"band": options.band, "code": options.code, "pval": options.pval, "sval": options.sval, "fref": FREF,
                  "vlock": float(vstart), "tref": float(tref), "tenable": float(target - 8e-9), "tstop_cycles": float(stop)}
        elapsed, _ = simulate(setup["dir"] / "cycles", "benches/loop_cycles.sp", params, setup, minutes=30, aids=[aid], held_nodes=held)
        time, columns = read(setup["dir"] / "cycles" / "cycles.txt")
        missed = nearest_edge(edges(time, column(columns, PFD_DIV), setup["vdd"]), target) - target
        if abs(missed) <= options.cycle_lead / 2:
            break
        print(f"  cycle run: divider edge {missed * 1e12:+.0f} ps from the target", flush=True)
        if attempt == 1:
            target += missed
    return target, elapsed, stop, missed, attempt


def cycles(options, setup, vfit, slope):
    """Ten reference cycles on transistors, started in lock with the reference just ahead.

    Two free runs of the whole loop with the detector off, side by side, count the first periods
    of the cycle window at control voltages just below and above the fit's lock voltage. Their secant
    gives the start, and their divider edges, interpolated to it, place the reference. Where the
    two runs counted different cycles while the oscillator started, a third run at the start
    voltage gives the edge instead. Every run is held at the operating point of one short start
    run, because another operating point moves the divider's edges, and at the oscillator's
    settled bias.
    """
    vdd, target_hz = setup["vdd"], options.ratio * FREF
    volts = (vfit - FREE_SPREAD, vfit + FREE_SPREAD)
    with ThreadPoolExecutor(max_workers=1) as pool:
        oscillator = pool.submit(settled_oscillator, setup, options.band, vfit)
        for aid in CONVERGENCE + [POWER_UP]:
            wait, periods, tail = (POWER_UP_WAIT, POWER_UP_PERIODS, POWER_UP_TAIL) if aid == POWER_UP else (CYCLE_WAIT, FREE_PERIODS, FREE_TAIL)
            window = (wait, wait + periods / FREF)
            try:
                # find one operating point, with a strong shunt where nothing else converges
                held = ""
                if aid != POWER_UP:
                    free_run(options, setup, "cycles_start", vfit, 20e-12, aid, aids=[aid, *START_AIDS])
                    held = held_operating_point(setup["dir"] / "cycles_start") + oscillator.result()

                # run free over the window below and above the fit's lock voltage
                runs = side_by_side(lambda item: free_run(options, setup, f"cycles_free{item[0]}", item[1], window[1] + tail, aid, held),
                                    enumerate(volts))
            except SimulationError:
                continue
            hertz = [clock_frequency(time, columns, vdd, *window) for time, columns in runs]
            vstart, gain = loop_measure.secant_start(volts, hertz, target_hz, slope)
            errors = [(found / target_hz - 1) * 1e6 for found in hertz]
            drift = float(np.mean([period_drift(time, columns, vdd, wait, periods, target_hz) for time, columns in runs]))
            print(f"  free runs: {errors[0]:.0f} ppm at {volts[0]:.3f} V, {errors[1]:.0f} ppm at {volts[1]:.3f} V, start at {vstart:.3f} V, "
                  f"drift {drift:.0f} ppm over the window", flush=True)

            # place the reference ahead of the first divider edge of the window, interpolated to the start
            div = [edges(time, column(columns, PFD_DIV), vdd) for time, columns in runs]
            ref = edges(runs[0][0], column(runs[0][1], PFD_REF), vdd)
            if ref.size == 0:
                raise MeasureError("no reference edge in the free run")
            target, parted = start_edge(div[0], div[1], volts, hertz, vstart, wait)

            # runs that counted different cycles while starting cannot be interpolated, so the start
            # edge comes from a third run at the start voltage
            if parted:
                print(f"  free runs {parted:+d} oscillator cycles apart from the start, so a third free run is made at {vstart:.3f} V", flush=True)
                try:
                    time, columns = free_run(options, setup, "cycles_free2", vstart, target + CYCLE_TAIL, aid, held)
                except SimulationError:
                    continue
                target = nearest_edge(edges(time, column(columns, PFD_DIV), vdd), target)

            # run ten cycles from that edge with the same aid
            try:
                target, elapsed, stop, missed, attempts = cycle_run(options, setup, aid, held, vstart, target, ref[0])
            except SimulationError:
                continue
            whole = np.interp(vfit, volts, hertz)
            figures = {"vstart_v": vstart, "vfit_v": vfit, "free_low_error_ppm": errors[0], "free_high_error_ppm": errors[1],
                       "fit_error_ppm": (whole / target_hz - 1) * 1e6, "start_gain_mhz_per_v": gain / 1e6, "free_drift_ppm": drift,
                       "power_up_start": float(aid == POWER_UP), "free_parted_cycles": float(parted),
                       "start_missed_ps": missed * 1e12, "cycle_attempts": float(attempts),
                       "wall_s_per_us": elapsed / stop * 1e-6}
            return setup["dir"] / "cycles" / "cycles.txt", target, figures
        raise SimulationError("the cycle runs failed with every convergence aid")


def transistor_cycles(options, setup, vfit, slope):
    """The cycle runs and their figures."""
    started = clock.time()
    path, target, figures = cycles(options, setup, vfit, slope)
    time, columns = read(path)
    figures |= loop_measure.cycle_run(time, columns, target, options.ratio, setup["vdd"], 1 if slope > 0 else -1,
                                      ref=PFD_REF, div=PFD_DIV)
    figures["cycle_refbuf_delay_ps"] = receiver_delay(time, columns, setup["vdd"]) * 1e12
    figures["cycle_minutes"] = (clock.time() - started) / 60
    return figures


def receiver_delay(time, columns, vdd):
    """refbuf's median delay from the ref pin to the PFD's reference input."""
    pin = column(columns, "ref")
    sources = np.concatenate([edges(time, pin, vdd), edges(time, pin, vdd, rising=False)])
    return lockpoint_measure.following_delay(sources, edges(time, column(columns, PFD_REF), vdd), 1 / FREF)


def settling(options, setup, points, found, caps):
    """The settling run's lock figures, and the phase step that the model repeats."""
    started = clock.time()
    data = settle(options, setup, points, found, caps)
    options.file, options.vdd, options.clock, options.ref, options.div = str(data), setup["vdd"], None, PFD_REF, "div"
    options.settled, options.counted = 32, 64
    figures = loop_measure.measure(options)
    time, columns = read(data)
    release = release_time(time, columns, setup["vdd"])
    figures["release_ns"] = release * 1e9
    flag, flagged = loop_measure.lock_flag(time, column(columns, "locked"), setup["vdd"], release)
    figures["lock_flag"] = flag
    if flag:
        figures["lock_flag_us"] = flagged * 1e6
    figures["vlock_v"] = float(np.mean(column(columns, "vctrl")[time > time[-1] - 1e-6]))
    figures["div_delay_ps"] = loop_measure.divider_delay(time, columns, setup["vdd"]) * 1e12
    figures["refbuf_delay_ps"] = receiver_delay(time, columns, setup["vdd"]) * 1e12
    response = loop_measure.step_response(time, columns, setup["vdd"], release, ref=PFD_REF, pin="ref")
    figures["largest_error_ps"] = float(np.max(np.abs(response[1]))) * 1e12
    figures["settle_minutes"] = (clock.time() - started) / 60
    print(f"  settling run: {figures['settled_error_ps']:.1f} ps, lock flag {flag:.0f}, vctrl {figures['vlock_v']:.3f} V, "
          f"largest phase error {figures['largest_error_ps']:.0f} ps", flush=True)
    return figures, response


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", default="search", help="preset band or 'search', or CORNER:BAND,... for each corner")
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--pval", type=int, default=8)
    parser.add_argument("--sval", type=int, default=0)
    # The late step flagged lock later than the early one at every corner and settled no closer,
    # and the divider's restart gives a late edge.
    parser.add_argument("--step", type=float, default=2e-9,
                        help="first divider edge after the release, from the reference edge one period after it (s)")
    parser.add_argument("--cycle-lead", type=float, default=150e-12)
    parser.add_argument("--settle-us", type=float, default=4.0)
    parser.add_argument("--no-cycles", action="store_true", help="skip the transistor cycle runs")
    parser.add_argument("--no-model", action="store_true", help="skip the loop model's comparison")
    parser.add_argument("--model-params", help="the loop model's parameters (default: measured at the corner)")
    options = parser.parse_args()
    options.ratio = 4 * options.pval + options.sval

    try:
        setup = {
            "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "band_hz": {},
        }
    except (KeyError, ValueError) as error:
        print(f"loop: signoff environment missing ({error})", file=sys.stderr)
        return 2

    bands = dict(item.split(":") for item in options.band.split(",")) if ":" in options.band else {}
    options.band = bands.get(setup["corner"], options.band)
    if options.band != "search" and not options.band.isdigit():
        print(f"loop: no preset band for corner {setup['corner']}", file=sys.stderr)
        return 2

    started = clock.time()
    figures = {}
    try:
        setup["kit"] = kit_cells(Path(setup["netlist"]))
        print(f"loop at {setup['corner']}: N = {options.ratio}, band {options.band}, code {options.code}", flush=True)
        measuring = None
        with ThreadPoolExecutor(max_workers=2) as pool:
            # measure the model's blocks beside everything else
            if not options.no_model and not options.model_params:
                measuring = pool.submit(step_blocks, setup)

            # pick the band by the search rule where none is given
            began = clock.time()
            options.band = search_band(options, setup) if options.band == "search" else int(options.band)
            figures |= {"band": float(options.band), "band_minutes": (clock.time() - began) / 60}

            # fit the oscillator and its capacitance at vctrl at this corner
            began = clock.time()
            points, found, caps = fit_oscillator(options, setup)
            figures |= capacitance_figures(setup, points, caps)
            vfit = loop_measure.crossing_voltage(points, found, options.ratio * FREF)
            figures["fit_minutes"] = (clock.time() - began) / 60

            # ten cycles on transistors from the fit, beside the settling run
            cycling = None
            if not options.no_cycles:
                cycling = pool.submit(transistor_cycles, options, setup, vfit, slope_at(points, found, vfit))

            # settle with the behavioural oscillator and divider, the logic in the loop
            settled, transistor = settling(options, setup, points, found, caps)
            figures |= settled
            figures["cvctrl_lock_ff"] = float(np.interp(settled["vlock_v"], points + CHARGE_STEP / 2, caps)) * 1e15
            figures["fit_kvco_mhz_per_v"] = slope_at(points, found, settled["vlock_v"]) / 1e6

            # compare the loop model's response to the same step
            step = float(transistor[1][0])
            figures["step_ps"] = step * 1e12
            try:
                if not options.no_model:
                    if options.model_params:
                        parameter_file = Path(options.model_params).resolve()
                    else:
                        parameter_file = write_step_parameters(setup, measuring.result(), options.band, points, found, caps,
                                                               settled["vlock_v"], settled["div_delay_ps"] * 1e-12,
                                                               setup["band_hz"])
                    model = model_step(options, setup, parameter_file, step)
                    figures["model_error_pct"] = loop_measure.model_error(transistor, model, step)
                    figures["model_largest_error_ps"] = float(np.max(np.abs(model[1]))) * 1e12
            except (SimulationError, MeasureError) as error:
                print(f"loop: no model comparison, {error}", file=sys.stderr)
            if "blocks" in WALL:
                figures["blocks_minutes"] = WALL["blocks"] / 60

            if cycling is not None:
                figures |= cycling.result()
    except (SimulationError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bench_minutes"] = (clock.time() - started) / 60
    figures["bench_cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    print("  wall times (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in WALL.items()), flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def slope_at(points, found, volts):
    """Gain of the fitted segment that holds volts, or the nearest end segment."""
    slopes = np.diff(found) / np.diff(points)
    return float(slopes[np.clip(np.searchsorted(points, volts) - 1, 0, slopes.size - 1)])


def capacitance_figures(setup, points, caps):
    """Capacitance at vctrl over the fit, and over the oscillator bench's mid-window (0.3 V to vdd - 0.3 V in quarters)."""
    low, high = 0.3 + (setup["vdd"] - 0.6) / 4, 0.3 + 3 * (setup["vdd"] - 0.6) / 4
    volts, charge = charge_measure.charge_table(points + CHARGE_STEP / 2, caps, low, high)
    return {"fit_cvctrl_ff": charge[-1] / (high - low) * 1e15, "cvctrl_min_ff": float(caps.min()) * 1e15,
            "cvctrl_max_ff": float(caps.max()) * 1e15}


if __name__ == "__main__":
    sys.exit(main())
