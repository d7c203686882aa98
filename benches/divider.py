#!/usr/bin/env python3
# Divider bench: both moduli, the retime windows and the frequency count

import argparse
import re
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

# P and S bits of each modulus
MODULI = {
    32: {"pbit3": 1, "pbit2": 0, "pbit1": 0, "pbit0": 0, "sbit1": 0, "sbit0": 0},
    31: {"pbit3": 0, "pbit2": 1, "pbit1": 1, "pbit0": 1, "sbit1": 1, "sbit0": 1},
}

# The start run powers up at N = 32 and ends on a whole input cycle, so that every other run can
# start from its last state with the tank's sines at zero phase. At slow divbuf starts about 25 ns
# after the supply ramp and the prescaler runs evenly from about 33 ns.
START_CYCLES = 144

# Held runs drop two div periods after the first div edge. At slow a held start stops pre for about
# 16 ns, and the first div edge came 46 ns into the runs at 2.4 GHz, so the long runs last 72 div
# periods, which leaves at least 65 to judge, and the window runs 8.
SKIP = 2
LONG_PERIODS = 72
WINDOW_PERIODS = 8

# Window runs at the two channels: frequency and modulus
CHANNELS = {"w2g0": (2.0e9, 32), "w1g94": (1.9375e9, 31)}

# The count window is a whole number of prescaler cycles. At slow a held start stopped pre for about
# 16 ns and its first periods were 2.5 to 3 ns long until about 27 ns, so the gate still opens at
# 40 ns, after a clear of 20 ns while fcount powers up.
COUNT_CYCLES = 100
CLEAR_END = 20e-9
GATE_OPEN = 40e-9

# nodes of the start run that the divider and count decks share
HELD_CELLS = ("xdivbuf.", "xdivider.", "xrtankp.", "xrtankn.", "xrref.")
HELD_NETS = {"lp", "ln", "nref", "idiv", "en", "in", "ckp", "ckn", "nbias", "pre", "div", "copy"}
BIT_NETS = {"pbit3": "p3", "pbit2": "p2", "pbit1": "p1", "pbit0": "p0", "sbit1": "s1", "sbit0": "s0"}


def held_state(folder, bits):
    """The start run's last state as .ic lines, with the P and S nets at the run's own bits."""
    path = folder / "nodes.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise decks.SimulationError(f"no start state in {folder}: {error.strerror}") from None
    held = []
    for line in lines:
        match = re.match(r"\.ic v\(([^)]+)\)\s*=\s*(\S+)$", line)
        if match and (match[1] in HELD_NETS or match[1].startswith(HELD_CELLS)):
            held.append(f".ic v({match[1]})={float(match[2]):.9g}")
    if not any(line.startswith(".ic v(xdivider.") for line in held):
        raise decks.SimulationError(f"{path} holds no divider state")
    held += [f".ic v({net})={{vdd*{bits[name]}}}" for name, net in BIT_NETS.items()]
    return "\n".join(held) + "\n"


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

    # power up once
    step = 1 / (STEPS_PER_CYCLE * FIN)
    start = setup["dir"] / "start"
    params = {"fin": FIN, "tstep": step, "tstop": START_CYCLES / FIN, "held": 0, **TANK, **MODULI[32]}
    try:
        decks.run(start, "benches/divider.sp", params, setup)
    except decks.SimulationError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1

    # build the held runs, the longest first
    try:
        jobs = []
        for modulus, bits in MODULI.items():
            params = {"fin": FIN, "tstep": step, "tstop": LONG_PERIODS * modulus / FIN, "held": 1, **TANK, **bits}
            jobs.append((setup["dir"] / f"n{modulus}", "benches/divider.sp", params, setup, held_state(start, bits)))
        window = COUNT_CYCLES * 4 / FIN
        params = {"fin": FIN, "tstep": step, "tclear": CLEAR_END, "tgate": GATE_OPEN, "window": window,
                  "tstop": GATE_OPEN + window + 10e-9, "held": 1, **TANK}
        jobs.append((setup["dir"] / "count", "benches/fcount.sp", params, setup, held_state(start, MODULI[32])))
        for name, (frequency, modulus) in CHANNELS.items():
            params = {"fin": frequency, "tstep": 1 / (STEPS_PER_CYCLE * frequency),
                      "tstop": WINDOW_PERIODS * modulus / frequency, "held": 1, **TANK, **MODULI[modulus]}
            jobs.append((setup["dir"] / name, "benches/divider.sp", params, setup, held_state(start, MODULI[modulus])))

        # run and judge
        decks.run_all(jobs, options.jobs)
        figures = divider_measure.measure(argparse.Namespace(
            file=str(setup["dir"] / "n32" / "divider.txt"), file31=str(setup["dir"] / "n31" / "divider.txt"),
            count_file=str(setup["dir"] / "count" / "fcount.txt"), vdd=setup["vdd"], skip=SKIP,
            cycles=COUNT_CYCLES, file_2g0=str(setup["dir"] / "w2g0" / "divider.txt"),
            file_1g94=str(setup["dir"] / "w1g94" / "divider.txt"), window_skip=SKIP))
    except (decks.SimulationError, MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    figures["count_cycles"] = COUNT_CYCLES

    return decks.report(figures, started)


if __name__ == "__main__":
    sys.exit(main())
