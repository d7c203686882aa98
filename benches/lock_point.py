#!/usr/bin/env python3
# Lock point's supply slope alone

import argparse
import os
import resource
import sys
import time as clock
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
# run as a script, this folder comes first on the path, and its model.py would hide the model package
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from benches import blocks  # noqa: E402
from benches.measure import lockpoint  # noqa: E402
from benches.measure.waves import MeasureError  # noqa: E402


def lock_voltage(text):
    """The pump output's held voltage (V) from the vlock parameter that signoff passes on."""
    if text is None or not text.strip():
        raise blocks.SimulationError("no lock voltage: give the model bench's fit_lock_vctrl_v as --at vlock=VOLTS")
    try:
        volts = float(text)
    except ValueError:
        raise blocks.SimulationError(f"the lock voltage {text!r} is not a number") from None
    if not 0.1 < volts < 1.2:
        raise blocks.SimulationError(f"the lock voltage {volts:g} V is outside the pump's range")
    return volts


def tank_levels(setup):
    """The oscillator's swing and common mode at the model bench's reference point.

    The model's tank stand-in takes them from band 8 at mid-window, so the same point is run here,
    stopped once its periods are counted, since the levels are read over that window alone.
    """
    reference = next(point for point in blocks.basis_points(setup) if point.long)
    point = blocks.Point(reference.band, reference.vctrl)
    found = blocks.oscillator_points(setup, "tank", [point])[0]
    return found["amplitude"], found["common_mode"]


def slopes(found):
    """The lock point's slope by part (s/V) from the runs of blocks.lock_tasks, the PFD's first."""
    if len(found) != 4:
        raise MeasureError(f"{len(found)} lock point runs, not the PFD's two and the paths' two")
    tuned = SimpleNamespace()
    blocks.lock_slopes(tuned, found)
    plus, minus = found[2:]
    step = blocks.SUPPLY_STEP
    return {
        "divider": lockpoint.supply_slope(plus["divider"], minus["divider"], step),
        "reference": lockpoint.supply_slope(plus["reference"], minus["reference"], step),
        "path": tuned.path_sensitivity,
        "pfd": tuned.pfd_sensitivity,
        "lock": tuned.lock_sensitivity,
    }


def main():
    parser = argparse.ArgumentParser(description="the lock point's slope with the supply, by part")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    options = parser.parse_args()
    started = clock.time()
    try:
        setup = blocks.environment_setup()
        vlock = lock_voltage(os.environ.get("SIGNOFF_VLOCK"))
    except blocks.SimulationError as error:
        print(f"lock_point: {error}", file=sys.stderr)
        return 2
    if "refbuf" not in setup.ports:
        print("lock_point: the netlist has no refbuf, so the path part cannot run", file=sys.stderr)
        return 2
    sample = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"lock point at {setup.corner}: {setup.vdd} V, {setup.temp:g} C, held at {vlock:.3f} V, "
          f"mismatch sample {sample}", flush=True)

    try:
        # tank stand-in from the oscillator at this corner and sample
        amplitude, common = tank_levels(setup)
        print(f"  tank: {amplitude:.4f} V swing, {common:.4f} V common mode", flush=True)

        # PFD and pump, then both paths, each at both supplies
        found = blocks.side_by_side(blocks.lock_tasks(setup, vlock, (amplitude, common)), options.jobs)
        slope = slopes(found)
    except (blocks.SimulationError, MeasureError) as error:
        print(f"lock_point: {error}", file=sys.stderr)
        return 1

    plus, minus = found[2:]
    figures = {
        "lock_ps_per_mv": slope["lock"] * 1e9,
        "path_ps_per_mv": slope["path"] * 1e9,
        "pfd_ps_per_mv": slope["pfd"] * 1e9,
        "div_path_ps_per_mv": slope["divider"] * 1e9,
        "ref_path_ps_per_mv": slope["reference"] * 1e9,
        "div_delay_ps": (plus["divider"] + minus["divider"]) / 2 * 1e12,
        "ref_delay_ps": (plus["reference"] + minus["reference"]) / 2 * 1e12,
        "pfd_zero_ps": (found[0] + found[1]) / 2 * 1e12,
        "tank_amplitude_v": amplitude,
        "tank_common_mode_v": common,
        "vlock_v": vlock,
    }
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bench_minutes"] = (clock.time() - started) / 60
    figures["bench_cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
