#!/usr/bin/env python3
# Divider bench: both moduli, the retime windows and the frequency count

import argparse
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import decks  # noqa: E402
from benches.measure import divider as divider_measure  # noqa: E402
from benches.measure.waves import MeasureError  # noqa: E402

FIN = 2.4e9

# The rows count whole periods, and at tt 25 steps a cycle moved the retime windows by under 2 ps
# from 50 steps a cycle in half the CPU time.
STEPS_PER_CYCLE = 25
DECKS = ["benches/divider.sp", "benches/fcount.sp", "spice/divider.spice"]

# Tank stand-in: per-side peak and common mode of the oscillator's weaker bands (vco document)
TANK = {"amp": 0.3, "vcm": 0.6}

# P and S bits of each run, and its length: 68 div periods after a first edge as late as 65 ns,
# since divbuf starts about 16 ns after the supply ramp at slow
MODULI = {
    32: ({"pbit3": 1, "pbit2": 0, "pbit1": 0, "pbit0": 0, "sbit1": 0, "sbit0": 0}, 975e-9),
    31: ({"pbit3": 0, "pbit2": 1, "pbit1": 1, "pbit0": 1, "sbit1": 1, "sbit0": 1}, 950e-9),
}

# Window runs at the two channels, a few div periods each: frequency, modulus and length
CHANNELS = {"w2g0": (2.0e9, 32, 130e-9), "w1g94": (1.9375e9, 31, 130e-9)}

# The count window is a whole number of prescaler cycles, opened 40 ns after power-up. At slow and
# 2.4 GHz divbuf starts at about 25 ns and the prescaler's periods are even only from about 33 ns.
COUNT_CYCLES = 100
GATE_OPEN = 40e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args()
    started = clock.time()

    try:
        setup = decks.environment("divider")
        setup["kit"] = decks.kit_cells(setup["netlist"], DECKS)
    except decks.SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    print(f"divider at {setup['corner']}: {FIN / 1e9:.1f} GHz input, {options.jobs} runs at once", flush=True)

    # build the runs, the longest first
    step = 1 / (STEPS_PER_CYCLE * FIN)
    jobs = []
    for modulus, (bits, stop) in MODULI.items():
        params = {"fin": FIN, "tstep": step, "tstop": stop, **TANK, **bits}
        jobs.append((setup["dir"] / f"n{modulus}", "benches/divider.sp", params, setup))
    window = COUNT_CYCLES * 4 / FIN
    params = {"fin": FIN, "tstep": step, "tclear": 20e-9, "tgate": GATE_OPEN, "window": window,
              "tstop": GATE_OPEN + window + 10e-9, **TANK}
    jobs.append((setup["dir"] / "count", "benches/fcount.sp", params, setup))
    for name, (frequency, modulus, stop) in CHANNELS.items():
        params = {"fin": frequency, "tstep": 1 / (STEPS_PER_CYCLE * frequency), "tstop": stop, **TANK, **MODULI[modulus][0]}
        jobs.append((setup["dir"] / name, "benches/divider.sp", params, setup))

    # run and judge
    try:
        decks.run_all(jobs, options.jobs)
        figures = divider_measure.measure(argparse.Namespace(
            file=str(setup["dir"] / "n32" / "divider.txt"), file31=str(setup["dir"] / "n31" / "divider.txt"),
            count_file=str(setup["dir"] / "count" / "fcount.txt"), vdd=setup["vdd"], skip=4,
            cycles=COUNT_CYCLES, file_2g0=str(setup["dir"] / "w2g0" / "divider.txt"),
            file_1g94=str(setup["dir"] / "w1g94" / "divider.txt"), window_skip=2))
    except (decks.SimulationError, MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    figures["count_cycles"] = COUNT_CYCLES

    # bench cost
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bench_minutes"] = (clock.time() - started) / 60
    figures["bench_cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
