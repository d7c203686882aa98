#!/usr/bin/env python3
# Loop bench: oscillator fit, settling run and transistor cycles

import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import loop as loop_measure  # noqa: E402
from benches.measure.waves import MeasureError, column, crossings, edges, read  # noqa: E402

FREF = 62.5e6
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Operating-point aids, tried in turn. The divider's dynamic nodes have no path at dc, and no one
# setting found the operating point of every deck at every corner. A 1 GOhm shunt draws 1 nA at 1 V.
CONVERGENCE = ["rshunt=1e9", "", "rshunt=1e10", "rshunt=1e9 abstol=1e-10 vntol=1e-5"]

# The whole loop's operating point failed at the slow corner with every aid above, so the cycle
# runs end with a power-up (uic) that holds the filter's plates at the start value.
POWER_UP = "uic"
WORKED = {}
LOGIC = ["benches/cosim/loop_logic.v", *sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))]

# The oscillator's frequency drifts for tens of nanoseconds after it starts, while its varactor
# bias settles, so the fit counts late in each run and the cycle runs wait as long.
FIT_FROM, FIT_STOP = 30e-9, 50e-9
CYCLE_WAIT = 90e-9

MODEL = "model/rnm/rnm.f"
MODEL_RELEASE = 0.5e-6

LEVELS = ["spice/pll.spice", "spice/divider.spice", "benches/drivers.spice", "benches/loop_fit.sp", "benches/loop_settle.sp", "benches/loop_cycles.sp"]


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


def simulate(folder, deck, params, setup, extra="", minutes=10, aids=None):
    """Run one deck in its own folder with the corner's header and cells; return wall time and aid.

    Each convergence aid is tried in turn until one run ends cleanly within its time limit, the
    one that last served the same deck first.
    """
    if aids is None:
        aids = sorted(CONVERGENCE, key=lambda aid: aid != WORKED.get(deck))
    for aid in aids:
        try:
            elapsed = run_deck(folder, deck, params, setup, extra, aid, minutes)
        except SimulationError as error:
            print(f"  {deck}: {error}", flush=True)
            continue
        WORKED[deck] = aid
        return elapsed, aid
    raise SimulationError(f"{deck} failed with every convergence aid in {folder}")


def run_deck(folder, deck, params, setup, extra, aid, minutes):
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
    body = re.sub(r"(?im)^(\.include\s+)(spice/|benches/)", lambda m: f"{m[1]}{ROOT}/{m[2]}", body)
    lines = [f"* {Path(deck).stem} at {setup['corner']}", f".include {setup['header']}", f".include {setup['netlist']}"]
    lines += [setup["kit"], extra, f".option {aid}" if aid and aid != POWER_UP else ""]
    lines += [f".param {name}={value!r}" if isinstance(value, float) else f".param {name}={value}" for name, value in params.items()]
    lines += [f".csparam {name}={value!r}" for name, value in params.items() if name.startswith("tstop")]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)
    started = clock.time()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"no result after {minutes} minutes with '.option {aid}'") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    elapsed = clock.time() - started
    failed = result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|doAnalyses: ", result.stdout + result.stderr)
    if failed:
        raise SimulationError(f"failed with '.option {aid}'; see {folder}/run.log")
    print(f"  {deck}: {elapsed:.0f} s with '.option {aid}'", flush=True)
    return elapsed


def frequency(time, difference, start):
    """Mean frequency of a differential tank voltage from its rising zero crossings after start."""
    keep = time >= start
    found = crossings(time[keep], difference[keep], 0.0)
    if found.size < 4:
        raise MeasureError("the oscillator did not run")
    return (found.size - 1) / (found[-1] - found[0])


def step_charge(folder, setup, band, vfit):
    """Capacitance at vctrl: the charge that a 20 mV step draws, less that of the same run unstepped.

    The varactors carry a large current at the oscillator frequency and their bias network is
    still settling, so only the difference between the two runs is the step's own charge.
    """
    found = []
    for name, step in (("step", 0.02), ("flat", 0.0)):
        params = {"band": band, "vfit": float(vfit), "vstep": step, "tstep": FIT_STOP, "tstop_fit": FIT_STOP + 32e-9}
        simulate(folder / name, "benches/loop_fit.sp", params, setup, minutes=4)
        time, columns = read(folder / name / "fit.txt")
        keep = time >= FIT_STOP - 1e-9
        found.append(np.trapezoid(column(columns, "charge")[keep], time[keep]))
    # the source current is negative while it charges the node
    return -(found[0] - found[1]) / 0.02, folder / "flat" / "fit.txt"


def fit_oscillator(options, setup):
    """Frequency against vctrl at the preset band, and the charge that vctrl draws."""
    vdd = setup["vdd"]
    points = np.linspace(0.25, vdd - 0.25, 6)
    found = []
    charge = None
    for index, vfit in enumerate(points):
        folder = setup["dir"] / f"fit{index}"
        if index == 3:
            charge, path = step_charge(folder, setup, options.band, vfit)
        else:
            params = {"band": options.band, "vfit": float(vfit), "vstep": 0.0, "tstep": FIT_STOP, "tstop_fit": FIT_STOP}
            simulate(folder, "benches/loop_fit.sp", params, setup, minutes=3)
            path = folder / "fit.txt"
        time, columns = read(path)
        difference = column(columns, "lp") - column(columns, "ln")
        keep = time < FIT_STOP
        found.append(frequency(time[keep], difference[keep], FIT_FROM))
    print("  fit: " + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in zip(points, found)), flush=True)
    return points, np.array(found), charge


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


def settle(options, setup, points, found, cvctrl):
    folder = setup["dir"] / "settle"
    build_logic(folder)
    tref = 4e-9
    params = {
        "code": options.code, "ratio": options.ratio, "fref": FREF, "tref": tref, "treset": 2e-9,
        "cvctrl": float(max(cvctrl, 1e-13)), "excess0": float(-(tref + options.phase_error) * FREF),
        "tstop_settle": options.settle_us * 1e-6,
    }

    # write the fitted curve, held flat beyond the fitted points; the phase is held during preset
    curve = [(0.0, found[0]), *zip(points, found), (setup["vdd"], found[-1])]
    table = ", ".join(f"{volts:.6g}, {hertz:.9g}" for volts, hertz in curve)
    model = (
        ".subckt fitted_oscillator vctrl excess preset\n"
        f"Bphase 0 excess i=(pwl(v(vctrl), {table})/{options.ratio} - {FREF:.9g})"
        f" * max(0, 1 - v(preset)/{setup['vdd']})\n"
        ".ends fitted_oscillator\n"
    )
    simulate(folder, "benches/loop_settle.sp", params, setup, model, minutes=20)
    return folder / "settle.txt"


def release_time(time, columns, vdd):
    falls = edges(time, column(columns, "preset"), vdd, rising=False)
    if falls.size == 0:
        raise MeasureError("the logic never released preset")
    return float(falls[0])


def start_voltage(options, setup, vlock, slope, aids=None):
    """Control voltage at which the oscillator runs at N times the reference over the cycle window.

    The frequency still drifts while the cycle runs, so one fit run at the settled voltage spans
    the same window and the start moves by the frequency error over the fitted gain.
    """
    folder = setup["dir"] / ("start_power_up" if aids == [POWER_UP] else "start")
    stop = CYCLE_WAIT + 10.2 / FREF
    params = {"band": options.band, "vfit": float(vlock), "vstep": 0.0, "tstep": stop, "tstop_fit": stop}
    simulate(folder, "benches/loop_fit.sp", params, setup, minutes=10, aids=aids)
    time, columns = read(folder / "fit.txt")
    found = frequency(time, column(columns, "lp") - column(columns, "ln"), CYCLE_WAIT)
    error = found - options.ratio * FREF
    start = vlock - error / slope
    print(f"  start: {found / 1e9:.5f} GHz at {vlock:.3f} V over the cycle window, start at {start:.3f} V", flush=True)
    return start, error / (options.ratio * FREF) * 1e6


def locking_state():
    """Code of the sequencer's locking state, read from the RTL."""
    path = ROOT / "rtl/pll_sequencer.sv"
    match = re.search(r"\bLOCKING\s*=\s*\d*'d(\d+)", path.read_text()) if path.exists() else None
    if not match:
        raise SimulationError(f"no locking state in {path}")
    return int(match.group(1))


def model_step(options, setup, params, step):
    """The loop model's response to the settling run's phase step, from the same band."""
    folder = setup["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    binary, trace = (folder / "rnm.vvp").resolve(), (folder / "trace.txt").resolve()
    built = subprocess.run(["iverilog", "-g2012", "-s", "pll_rnm_top", "-o", str(binary), "-c", MODEL], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        raise SimulationError(f"the loop model did not compile: {built.stderr.strip()}")
    arguments = [f"+params={params}", f"+n={options.ratio}", "+mode=step", f"+band={options.band}",
                 f"+step_ps={step * 1e12:.1f}", f"+release_us={MODEL_RELEASE * 1e6:g}",
                 f"+tstop_us={(MODEL_RELEASE + options.settle_us * 1e-6 + 0.5e-6) * 1e6:g}", f"+trace={trace}"]
    started = clock.time()
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^\s*(FATAL|ERROR)\b", result.stdout + result.stderr):
        raise SimulationError(f"the loop model failed; see {folder}/run.log")
    print(f"  loop model: {clock.time() - started:.0f} s, step {step * 1e12:.0f} ps", flush=True)
    return loop_measure.model_trace(trace, locking_state())


def cycles(options, setup, vlock, slope):
    """Ten reference cycles on transistors, the reference placed just ahead of a divider edge.

    The edge is found in a run with the detector held off. The cycle run must take the same
    convergence aid, because another operating point moves the divider's edges, and a power-up
    start needs a start voltage found from a power-up too.
    """
    vdd = setup["vdd"]
    found = {}
    for aid in CONVERGENCE + [POWER_UP]:
        key = aid == POWER_UP
        if key not in found:
            found[key] = start_voltage(options, setup, vlock, slope, [POWER_UP] if key else None)
        vstart, window_ppm = found[key]
        base = {"band": options.band, "code": options.code, "pval": options.pval, "sval": options.sval,
                "fref": FREF, "vlock": float(vstart)}

        # find the divider edges with the detector held off
        first = setup["dir"] / "cycles_find"
        params = base | {"tref": 1e-9, "tenable": 1.0, "tstop_cycles": CYCLE_WAIT + 20e-9}
        try:
            simulate(first, "benches/loop_cycles.sp", params, setup, minutes=15, aids=[aid])
        except SimulationError:
            continue
        time, columns = read(first / "cycles.txt")
        div = edges(time, column(columns, "div"), vdd)
        ref = edges(time, column(columns, "ref"), vdd)
        clock = edges(time, column(columns, "clk"), vdd)
        div = div[div > CYCLE_WAIT]
        if div.size == 0 or ref.size == 0:
            raise MeasureError(f"no divider edge after {CYCLE_WAIT * 1e9:.0f} ns with the detector off")
        settled = clock[clock > CYCLE_WAIT - 40e-9]
        start_ppm = ((settled.size - 1) / (settled[-1] - settled[0]) / (options.ratio * FREF) - 1) * 1e6
        chain = ref[0] - 1e-9
        target = div[0]
        tref = (target - options.cycle_lead - chain) % (1 / FREF)

        # run ten cycles from that edge with the same aid
        second = setup["dir"] / "cycles"
        stop = target + 10.2 / FREF
        params = base | {"tref": float(tref), "tenable": float(target - 8e-9), "tstop_cycles": float(stop)}
        try:
            elapsed, _ = simulate(second, "benches/loop_cycles.sp", params, setup, minutes=30, aids=[aid])
        except SimulationError:
            continue
        figures = {"vstart_v": vstart, "fit_window_error_ppm": window_ppm, "start_freq_error_ppm": start_ppm,
                   "power_up_start": float(key), "wall_s_per_us": elapsed / stop * 1e-6}
        return second / "cycles.txt", target, figures
    raise SimulationError("the cycle runs failed with every convergence aid")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", default="8", help="preset band, or CORNER:BAND,... for each corner")
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--pval", type=int, default=8)
    parser.add_argument("--sval", type=int, default=0)
    parser.add_argument("--phase-error", type=float, default=2e-9)
    parser.add_argument("--cycle-lead", type=float, default=150e-12)
    parser.add_argument("--settle-us", type=float, default=4.0)
    parser.add_argument("--no-cycles", action="store_true", help="skip the transistor cycle runs")
    parser.add_argument("--model-params", help="the loop model's parameter file for this corner")
    options = parser.parse_args()
    options.ratio = 4 * options.pval + options.sval

    try:
        setup = {
            "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except (KeyError, ValueError) as error:
        print(f"loop: signoff environment missing ({error})", file=sys.stderr)
        return 2

    bands = dict(item.split(":") for item in options.band.split(",")) if ":" in options.band else {}
    try:
        options.band = int(bands.get(setup["corner"], options.band))
    except ValueError:
        print(f"loop: no preset band for corner {setup['corner']}", file=sys.stderr)
        return 2

    started = clock.time()
    try:
        setup["kit"] = kit_cells(Path(setup["netlist"]))
        print(f"loop at {setup['corner']}: N = {options.ratio}, band {options.band}, code {options.code}", flush=True)

        # fit the oscillator at this corner
        points, found, cvctrl = fit_oscillator(options, setup)
        figures = {"fit_cvctrl_ff": cvctrl * 1e15}

        # settle with the behavioural oscillator and divider, the logic in the loop
        data = settle(options, setup, points, found, cvctrl)
        options.file, options.vdd, options.clock, options.ref, options.div = str(data), setup["vdd"], None, "ref", "div"
        options.settled, options.counted = 32, 64
        figures |= loop_measure.measure(options)
        time, columns = read(data)
        release = release_time(time, columns, setup["vdd"])
        figures["release_ns"] = release * 1e9
        flag, flagged = loop_measure.lock_flag(time, column(columns, "locked"), setup["vdd"], release)
        figures["lock_flag"] = flag
        if flag:
            figures["lock_flag_us"] = flagged * 1e6
        # compare the loop model's response to the same step
        transistor = loop_measure.step_response(time, columns, setup["vdd"], release)
        step = float(transistor[1][0])
        figures["step_ps"] = step * 1e12
        if options.model_params:
            model = model_step(options, setup, Path(options.model_params).resolve(), step)
            figures["model_error_pct"] = loop_measure.model_error(transistor, model, step)
        else:
            print("loop: no model parameters given, so model_error_pct is not printed", file=sys.stderr)

        vlock = float(np.mean(column(columns, "vctrl")[time > time[-1] - 1e-6]))
        figures["vlock_v"] = vlock
        slopes = np.diff(found) / np.diff(points)
        slope = float(slopes[np.clip(np.searchsorted(points, vlock) - 1, 0, slopes.size - 1)])
        figures["fit_kvco_mhz_per_v"] = slope / 1e6
        print(f"  settling run: {figures['settled_error_ps']:.1f} ps, lock flag {flag:.0f}, vctrl {vlock:.3f} V", flush=True)

        # ten cycles on transistors from the settled control voltage
        if not options.no_cycles:
            path, target, found = cycles(options, setup, vlock, slope)
            time, columns = read(path)
            figures |= found | loop_measure.cycle_run(time, columns, target, options.ratio, setup["vdd"], 1 if slope > 0 else -1)
    except (SimulationError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    figures["bench_minutes"] = (clock.time() - started) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
