#!/usr/bin/env python3
# Model bench: block fit, loop budget and the real-number loop

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# run as a script, this folder comes first on the path, and its model.py would hide the model package
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from benches import blocks, decks  # noqa: E402
from benches import start as start_bench  # noqa: E402
from benches.measure.waves import MeasureError  # noqa: E402
from model import budget, params  # noqa: E402

FREF = 62.5e6
RNM_LIST = "model/rnm/rnm.f"
RNM_STOP_US = 40.0
RNM_MINUTES = 10
SETTLED_PS = 50.0


class ModelError(Exception):
    pass


def dry_run_reasons(setup, loop_only=False):
    """Shared ports that the netlist's cells do not have yet."""
    wanted = {"vco": ["vtemp"], "cp": ["mid"], "lf": ["mid", "vpre"], "bias": ["presel0", "vtemp", "vpre"]}
    reasons = [f"{cell} has no {port}" for cell, ports in wanted.items() for port in ports if not blocks.has_port(setup, cell, port)]
    if "lockdet" not in setup.ports and not loop_only:
        reasons.append("there is no lockdet")
    if "refbuf" not in setup.ports and not loop_only:
        reasons.append("there is no refbuf, so the lock point has no path slope and supply_dj_ps is not printed")
    return reasons


def rising(measured):
    """Whether the tuning curves rise from one window end to the other, as the first cut's did."""
    curves = measured.tuning.curves
    return bool(np.all(curves[:, -1] > curves[:, 0]))


# noise

def split_pump_noise(frequency, density):
    """White floor and low-frequency excess of a current density measured with both sources on."""
    floor = float(np.min(density[frequency >= 1e6]))
    return budget.Spectrum.white(floor), budget.Spectrum(frequency, np.maximum(density - floor, 0.0))


def noise_sources(measured, loop):
    tuned, kicks = measured.tuning, measured.isf
    white, flicker = measured.tank_white, measured.tank_flicker
    sources = {
        "oscillator": budget.oscillator_source(
            kicks["phase"], kicks["sensitivity"], kicks["noise_phase"],
            np.array(white["oscillator"]) + np.array(white["coil"]), flicker["oscillator"]),
        "bias_oscillator": budget.oscillator_source(
            kicks["phase"], kicks["sensitivity"], kicks["noise_phase"], np.array(white["bias"]), flicker["bias"]),
    }
    pumped = measured.pump
    for group, name in (("pump", "pump"), ("bias", "bias_pump")):
        floor, excess = split_pump_noise(pumped["noise_frequency"], pumped["noise"][group])
        sources[name] = budget.pump_source(floor, excess, measured.overlap, loop.icp)
    sources |= budget.filter_sources(loop, measured.setup.temp)
    sources["divider"] = budget.edge_source(measured.buffers["divbuf"], FREF, "reference")
    sources["clkbuf"] = budget.edge_source(measured.buffers["clkbuf"], tuned.frequency, "output")
    return sources


def jitter_groups(found):
    """The plan's rows: the bias reaches the output through both the oscillator and the pump."""
    groups = {name: found[name] for name in ("oscillator", "pump", "r1", "r3", "divider", "clkbuf")}
    groups["bias"] = math.hypot(found["bias_oscillator"], found["bias_pump"])
    groups["total"] = found["total"]
    return groups


# real-number loop

def compile_rnm(folder):
    if not (ROOT / RNM_LIST).exists():
        raise ModelError(f"{RNM_LIST} is missing, so the real-number loop cannot run")
    binary = folder / "rnm.vvp"
    command = ["iverilog", "-g2012", "-s", "pll_rnm_top", "-o", str(binary), "-c", RNM_LIST]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return binary


def rnm_run(binary, params_path, ratio, folder):
    """A cold start at N; returns the printed figures."""
    trace = folder / f"cold_n{ratio}.trace"
    command = ["vvp", "-n", str(binary), f"+params={params_path}", f"+n={ratio}", "+mode=cold",
               f"+tstop_us={RNM_STOP_US}", f"+trace={trace}"]
    started = clock.time()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RNM_MINUTES * 60, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the real-number loop at N = {ratio} gave no result in {RNM_MINUTES} minutes") from None
    (folder / f"cold_n{ratio}.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    if result.returncode != 0 or "lock_time_us" not in figures or "locked" not in figures:
        raise ModelError(f"the real-number loop at N = {ratio} failed; see {folder}/cold_n{ratio}.log")
    try:
        found = {name: float(value) for name, value in figures.items()}
    except ValueError:
        raise ModelError(f"the real-number loop at N = {ratio} printed a garbled figure") from None
    print(f"  real-number loop at N = {ratio}: {clock.time() - started:.0f} s, locked {found['locked']:.0f}, "
          f"band {found.get('band', -1):.0f}, lock time {found['lock_time_us']:.2f} us", flush=True)
    return found


def lock_time(found_by_ratio):
    """Worst lock time over N; a run that never locked counts as the whole run and says so.

    The loop prints lock_time_us = -1 where the flag never rose or the phase never settled.
    """
    worst = None
    for ratio, found in sorted(found_by_ratio.items()):
        missed = found["locked"] < 1 or found["lock_time_us"] < 0
        value = RNM_STOP_US if missed else found["lock_time_us"]
        if missed:
            print(f"model: no lock within {RNM_STOP_US:g} us at N = {ratio}; lock_time_us is the run's length", flush=True)
        if worst is None or value > worst[0]:
            worst = (value, ratio)
    if worst is None:
        raise ModelError("no real-number run to judge")
    return worst


def start_run(setup):
    """The oscillator's start after a power-up at this corner; the figures, or the reason there are none."""
    run_setup = {"corner": setup.corner, "vdd": setup.vdd, "header": setup.header, "netlist": str(setup.netlist)}
    try:
        return start_bench.simulate(run_setup, setup.folder / "start"), None
    except (decks.SimulationError, MeasureError, OSError) as error:
        return None, str(error)


def powered_lock_time(rnm_time, powered):
    """Lock time from power-up: the real-number loop's, whose oscillator runs at once, plus the start.

    Returns (lock time, None), or (None, reason) where the band search would count before the
    oscillator runs.
    """
    figures, reason = powered or (None, "not run")
    if figures is None:
        return None, f"the start run gave no figure ({reason})"
    if figures["start_ns"] > figures["wait_ns"]:
        return None, (f"the oscillator settles {figures['start_ns']:.0f} ns after en, beyond the sequencer's "
                      f"{figures['wait_ns']:.0f} ns wait, so the band search counts it before it runs")
    return rnm_time + figures["start_ns"] * 1e-3, None


# figures

def largest(items, key):
    """The item with the largest key; the first of equals."""
    if not items:
        raise ModelError("nothing to judge")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def loop_figures(measured, loop_set):
    """Bandwidth and phase margin at the worst lock point, with the loop equations' inputs."""
    worst = budget.worst(loop_set)
    labels = {key: worst[key][1] for key in ("bandwidth_low", "bandwidth_high", "phase_margin")}
    found = {
        "bandwidth_mhz": [worst["bandwidth_low"][0] / 1e6, worst["bandwidth_high"][0] / 1e6],
        "phase_margin_deg": worst["phase_margin"][0],
    }
    fitted, tuned = measured.filter, measured.tuning
    found |= {
        "fit_r1_kohm": fitted["r1"] / 1e3, "fit_c1_pf": fitted["c1"] * 1e12, "fit_c2_pf": fitted["c2"] * 1e12,
        "fit_r3_kohm": fitted["r3"] / 1e3, "fit_cvctrl_pf": tuned.cvctrl * 1e12, "fit_lock_band_n32": tuned.lock_band,
        "fit_lock_vctrl_v": tuned.lock_vctrl,
    }
    gains = [loop.kvco for _, loop in loop_set]
    currents = [loop.icp for _, loop in loop_set]
    found["kvco_least_mhz_per_v"] = min(gains) / 1e6
    found["kvco_greatest_mhz_per_v"] = max(gains) / 1e6
    found["icp_least_ua"] = min(currents) * 1e6
    found["icp_greatest_ua"] = max(currents) * 1e6
    return found, labels


def ripple_waves(ripple, loop, lock):
    """Output timing by path over the ripple run's last period and the one before it."""
    return [budget.measured_ripple(loop, ripple[key]["tank"], ripple[key]["clkbuf"], lock) for key in ("last", "earlier")]


def ripple_figures(tuned, loop_set, labels):
    """supply_dj at the worst lock point from the oscillator's run under the ripple, with its parts.

    The change from the period before shows how far the run was from its periodic state.
    """
    rippled = [(ripple_waves(tuned.ripple, loop, tuned.lock_sensitivity), label) for label, loop in loop_set]
    (last, earlier), label = largest(rippled, lambda item: budget.ripple_total(item[0][0]))
    labels["supply_dj"] = label
    found = {"supply_dj_ps": budget.ripple_total(last) * 1e12,
             "supply_dj_period_change_ps": (budget.ripple_total(last) - budget.ripple_total(earlier)) * 1e12}
    found |= {f"supply_dj_{name}_ps": float(np.ptp(wave)) * 1e12 for name, wave in last.items()}
    return found


def figures(measured, loop_set, params_path, rnm, powered=None):
    found, labels = loop_figures(measured, loop_set)

    # jitter and ripple at every lock point; the worst is judged
    tuned = measured.tuning
    jitters = [(jitter_groups(budget.jitter(loop, tuned.frequency, noise_sources(measured, loop))), label)
               for label, loop in loop_set]
    noisiest = largest(jitters, lambda item: item[0]["total"])
    found["jitter_fs"] = noisiest[0]["total"] * 1e15
    labels["jitter"] = noisiest[1]
    found |= {f"jitter_{name}_fs": value * 1e15 for name, value in noisiest[0].items() if name != "total"}
    if math.isfinite(tuned.lock_sensitivity):
        found |= ripple_figures(tuned, loop_set, labels)
    else:
        print("model: supply_dj_ps is not printed: the lock point's path slope was not measured", flush=True)
    if rnm is not None:
        rnm_time, ratio = lock_time(rnm)
        labels["lock_time"] = f"N = {ratio}, with the oscillator's start after a power-up"
        found["lock_time_rnm_us"] = rnm_time
        if powered and powered[0] is not None:
            found["start_ns"] = powered[0]["start_ns"]
        total, reason = powered_lock_time(rnm_time, powered)
        if total is None:
            print(f"model: lock_time_us is not printed: {reason}", flush=True)
        else:
            found["lock_time_us"] = total

    # the fitted parameters that the model used
    fitted = params.read(params_path)
    scalars = fitted.scalars
    found |= {
        "fit_icp_ua": scalars["icp_unit"] * (blocks.PUMP_CODE + 1) * 1e6, "fit_mismatch_pct": scalars["icp_mismatch"] * 100,
        "fit_leak_na": scalars["icp_leak"] * 1e9, "fit_overlap_ps": scalars["overlap"] * 1e12,
        "fit_c3_pf": scalars["c3"] * 1e12,
        "fit_vpre_mid_v": scalars["vpre_mid"], "fit_vpre_low_v": scalars["vpre_low"], "fit_vpre_high_v": scalars["vpre_high"],
        "fit_push_mhz_per_v": scalars["push"] / 1e6, "fit_div_delay_ps": scalars["div_delay"] * 1e12,
        "fit_lockdet_delay_ps": scalars["lockdet_delay"] * 1e12,
        "fit_clkbuf_ps_per_mv": tuned.clkbuf_sensitivity * 1e9, "fit_divider_ps_per_mv": tuned.divider_sensitivity * 1e9,
        "fit_pfd_ps_per_mv": tuned.pfd_sensitivity * 1e9,
        "fit_bank_miss_mhz": tuned.residual / 1e6,
        "fit_settling_mhz_per_us": tuned.settling / 1e6 * 1e-6, "fit_settle_gap_mhz": tuned.settle_gap / 1e6,
        "fit_settle_time_ns": tuned.settle_time * 1e9,
    }
    if math.isfinite(tuned.lock_sensitivity):
        found["fit_path_ps_per_mv"] = tuned.path_sensitivity * 1e9
        found["fit_lock_ps_per_mv"] = tuned.lock_sensitivity * 1e9
    return found, labels


def main():
    parser = argparse.ArgumentParser(description="measure the blocks, fit the model and print the model rows")
    parser.add_argument("--no-rnm", action="store_true", help="leave out the real-number loop (no lock_time_us)")
    parser.add_argument("--loop-only", action="store_true", help="measure only what the loop equations use, print bandwidth and phase margin")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    options = parser.parse_args()
    started = clock.time()

    try:
        setup = blocks.environment_setup()
    except blocks.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    print(f"model at {setup.corner}: {setup.vdd} V, {setup.temp:g} C", flush=True)
    for reason in dry_run_reasons(setup, options.loop_only):
        print(f"model: dry run, {reason}", flush=True)
    try:
        measured = blocks.measure(setup, loop_only=options.loop_only, jobs=options.jobs)
        loop_set = blocks.loops(measured)
        for label, loop in loop_set:
            print(f"  {label}: Kvco {loop.kvco / 1e6:.1f} MHz/V, Icp {loop.icp * 1e6:.0f} uA, "
                  f"bandwidth {loop.bandwidth() / 1e6:.3f} MHz, phase margin {loop.phase_margin():.1f} deg", flush=True)
        if options.loop_only:
            return report(*loop_figures(measured, loop_set), started)
        params_path = blocks.write_parameters(setup.folder / f"{setup.corner}.params", measured)
        print(f"  parameters in {params_path}", flush=True)
        rnm, powered = None, None
        if rising(measured):
            print("model: dry run, the oscillator's frequency rises with vctrl, so the real-number loop "
                  "(built for a falling curve) is not run and lock_time_us is not printed", flush=True)
        elif not options.no_rnm:
            binary = compile_rnm(setup.folder)

            # run the power-up start beside the real-number loop, which takes one core
            with ThreadPoolExecutor(max_workers=1) as pool:
                starting = pool.submit(start_run, setup)
                rnm = {ratio: rnm_run(binary, params_path, ratio, setup.folder) for ratio in (31, 32)}
                powered = starting.result()
            if powered[0] is not None:
                print(f"  start after power-up: {powered[0]['start_ns']:.0f} ns from en to the prescaler within 1 %",
                      flush=True)
        found, labels = figures(measured, loop_set, params_path, rnm, powered)
        if measured.tuning.ripple:
            last = measured.tuning.ripple["last"]
            budget.write_ripple(setup.folder / budget.RIPPLE_FILE, last["tank"], last["clkbuf"])
    except (blocks.SimulationError, budget.BudgetError, params.ParameterError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("  jitter figures are estimates from the impulse sensitivity and .noise at the cycle's bias points", flush=True)
    return report(found, labels, started)


def report(found, labels, started):
    for key, label in labels.items():
        print(f"  worst {key.replace('_', ' ')}: {label}", flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["bench_minutes"] = (clock.time() - started) / 60
    found["bench_cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in found.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
