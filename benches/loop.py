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

# The whole loop's operating point failed at the slow corner with every aid above. Its last resort
# is a power-up with uic, the filter's nodes (the plates' inner nodes too) held at the start value.
POWER_UP = """.ic v(xpll.xlf.xc1a.1)={vlock} v(xpll.xlf.xc1b.1)={vlock} v(xpll.xlf.xc1c.1)={vlock}
.ic v(xpll.xlf.xc1d.1)={vlock} v(xpll.xlf.xc2.1)={vlock}
"""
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


def simulate(folder, deck, params, setup, extra="", minutes=10):
    """Run one deck in its own folder with the corner's header and cells; return its wall time.

    Each convergence aid is tried in turn until one run ends cleanly within its time limit.
    """
    aids = CONVERGENCE + (["uic"] if deck == "benches/loop_cycles.sp" else [])
    for aid in aids:
        try:
            return run_deck(folder, deck, params, setup, extra, aid, minutes)
        except SimulationError as error:
            print(f"  {deck}: {error}", flush=True)
    raise SimulationError(f"{deck} failed with every convergence aid in {folder}")


def run_deck(folder, deck, params, setup, extra, aid, minutes):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {pdk / name}\n" for name in OSDI)
    )
    body = (ROOT / deck).read_text().split("\n", 1)[1]
    if aid == "uic":
        body = body.replace("$&tstop_cycles", "$&tstop_cycles uic").replace("\n.control\n", "\n" + POWER_UP + ".control\n", 1)
    body = re.sub(r"(?im)^(\.include\s+)(spice/|benches/)", lambda m: f"{m[1]}{ROOT}/{m[2]}", body)
    lines = [f"* {Path(deck).stem} at {setup['corner']}", f".include {setup['header']}", f".include {setup['netlist']}"]
    lines += [setup["kit"], extra, f".option {aid}" if aid and aid != "uic" else ""]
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
        params = {"band": band, "vfit": float(vfit), "vstep": step, "tstep": 12e-9, "tstop_fit": 44e-9}
        simulate(folder / name, "benches/loop_fit.sp", params, setup, minutes=3)
        time, columns = read(folder / name / "fit.txt")
        keep = time >= 11e-9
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
            # the charge runs go on past the 30 ns of the varactor gates' bias network
            charge, path = step_charge(folder, setup, options.band, vfit)
        else:
            params = {"band": options.band, "vfit": float(vfit), "vstep": 0.0, "tstep": 12e-9, "tstop_fit": 16e-9}
            simulate(folder, "benches/loop_fit.sp", params, setup, minutes=2)
            path = folder / "fit.txt"
        time, columns = read(path)
        difference = column(columns, "lp") - column(columns, "ln")
        keep = time < 12e-9
        found.append(frequency(time[keep], difference[keep], 6e-9))
    print("  fit: " + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in zip(points, found)), flush=True)
    return points, np.array(found), charge


def settle(options, setup, points, found, cvctrl):
    folder = setup["dir"] / "settle"
    tref = 4e-9
    params = {
        "code": options.code, "ratio": options.ratio, "fref": FREF, "tref": tref, "trelease": 20e-9,
        "cvctrl": float(max(cvctrl, 1e-13)), "excess0": float(-(tref - options.phase_error) * FREF),
        "tstop_settle": options.settle_us * 1e-6,
    }

    # write the fitted curve, held flat beyond the fitted points
    curve = [(0.0, found[0]), *zip(points, found), (setup["vdd"], found[-1])]
    table = ", ".join(f"{volts:.6g}, {hertz:.9g}" for volts, hertz in curve)
    model = (
        ".subckt fitted_oscillator vctrl excess\n"
        f"Bphase 0 excess i=pwl(v(vctrl), {table})/{options.ratio} - {FREF:.9g}\n"
        ".ends fitted_oscillator\n"
    )
    simulate(folder, "benches/loop_settle.sp", params, setup, model, minutes=15)
    return folder / "settle.txt"


def cycles(options, setup, vlock):
    """Ten reference cycles on transistors, the reference placed just ahead of a divider edge."""
    base = {"band": options.band, "code": options.code, "pval": options.pval, "sval": options.sval,
            "fref": FREF, "vlock": float(vlock)}

    # find the divider edges with the detector held off
    first = setup["dir"] / "cycles_find"
    simulate(first, "benches/loop_cycles.sp", base | {"tref": 1e-9, "tenable": 1.0, "tstop_cycles": 110e-9}, setup, minutes=10)
    time, columns = read(first / "cycles.txt")
    vdd = setup["vdd"]
    div = edges(time, column(columns, "div"), vdd)
    ref = edges(time, column(columns, "ref"), vdd)
    # a power-up start needs about 30 ns before the oscillator runs and more for its varactor bias
    div = div[div > 90e-9]
    if div.size == 0 or ref.size == 0:
        raise MeasureError("no divider edge after 90 ns with the detector off")
    chain = ref[0] - 1e-9
    target = div[0]
    lead = options.cycle_lead
    tref = (target - lead - chain) % (1 / FREF)
    tenable = target - 8e-9

    # run ten cycles from that edge
    second = setup["dir"] / "cycles"
    stop = target + 10.2 / FREF
    elapsed = simulate(second, "benches/loop_cycles.sp", base | {"tref": float(tref), "tenable": float(tenable), "tstop_cycles": float(stop)}, setup, minutes=25)
    return second / "cycles.txt", target, elapsed / stop


def judge_cycles(path, target, options, vdd):
    time, columns = read(path)
    ref = edges(time, column(columns, "ref"), vdd)
    div = edges(time, column(columns, "div"), vdd)
    clk = edges(time, column(columns, "clk"), vdd)
    div = div[div >= target - 1e-12]
    if div.size < 11:
        raise MeasureError(f"{div.size} divider edges in the transistor run, 11 needed")

    # count output cycles in each divider period
    counts = np.array([np.count_nonzero((clk >= a) & (clk < b)) for a, b in zip(div[:-1], div[1:])])
    ref = ref[ref >= target - 2e-9]
    phase = loop_measure.offsets(ref[: div.size], div)
    # judge the pump's first kick, before the frequency error of the start moves vctrl
    vctrl = column(columns, "vctrl")
    first = ref[0]
    before = np.interp(first - 0.5e-9, time, vctrl)
    after = np.interp(first + 2e-9, time, vctrl)
    start = np.interp(target, time, vctrl)
    end = np.interp(div[-1], time, vctrl)
    moved_right = np.sign(after - before) == np.sign(phase[0]) and abs(phase[-1]) < abs(phase[0])
    supply = column(columns, "supply")
    window = time >= target
    power = -np.trapezoid(supply[window], time[window]) / (time[-1] - target) * vdd
    return {
        "count_errors": float(np.count_nonzero(counts != options.ratio)),
        "cycles_counted": float(counts.size),
        "correction_ok": float(moved_right),
        "first_offset_ps": phase[0] * 1e12,
        "last_offset_ps": phase[-1] * 1e12,
        "first_kick_mv": (after - before) * 1e3,
        "vctrl_move_mv": (end - start) * 1e3,
        "power_mw": power * 1e3,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", default="8", help="preset band, or CORNER:BAND,... for each corner")
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--pval", type=int, default=8)
    parser.add_argument("--sval", type=int, default=0)
    parser.add_argument("--phase-error", type=float, default=2e-9)
    parser.add_argument("--cycle-lead", type=float, default=150e-12)
    parser.add_argument("--settle-us", type=float, default=4.0)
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

    try:
        setup["kit"] = kit_cells(Path(setup["netlist"]))
        print(f"loop at {setup['corner']}: N = {options.ratio}, band {options.band}, code {options.code}", flush=True)

        # fit the oscillator at this corner
        points, found, cvctrl = fit_oscillator(options, setup)
        figures = {"fit_cvctrl_ff": cvctrl * 1e15}

        # settle with the behavioural oscillator and divider
        data = settle(options, setup, points, found, cvctrl)
        options.file, options.vdd, options.clock, options.ref, options.div = str(data), setup["vdd"], None, "ref", "div"
        options.settled, options.counted = 32, 64
        figures |= loop_measure.measure(options)
        time, columns = read(data)
        vlock = float(np.mean(column(columns, "vctrl")[time > time[-1] - 1e-6]))
        figures["vlock_v"] = vlock
        slopes = np.diff(found) / np.diff(points)
        figures["fit_kvco_mhz_per_v"] = float(slopes[np.clip(np.searchsorted(points, vlock) - 1, 0, slopes.size - 1)]) / 1e6

        # ten cycles on transistors from the settled control voltage
        path, start, seconds = cycles(options, setup, vlock)
        figures |= judge_cycles(path, start, options, setup["vdd"])
        figures["wall_s_per_us"] = seconds * 1e-6
    except (SimulationError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
