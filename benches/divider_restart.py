#!/usr/bin/env python3
# Divider restart bench: the first div edge after hold falls

import argparse
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import decks  # noqa: E402
from benches.divider import MODULI, STEPS_PER_CYCLE, TANK, held_state  # noqa: E402
from benches.measure import restart as restart_measure  # noqa: E402
from benches.measure.waves import MeasureError  # noqa: E402

DECKS = ["benches/divider_restart.sp", "spice/divider.spice"]

# Channel of each modulus: input frequency and prescaler ratio while hold is high, where scounter
# loads S on every cycle and mc stays high unless S is 0
CHANNELS = {32: (2.0e9, 4), 31: (1.9375e9, 5)}

# The start run powers up at N = 32 with hold high and ends on a whole input cycle, as the divider
# bench's start run does.
START_CYCLES = 120

# A held start stops pre for up to 16 ns at slow (divider bench), so the first release comes at
# 30 ns. The releases step by a quarter of the prescaler's period during hold, and each run ends
# after the second div edge.
FIRST_RELEASE = 30e-9
RELEASES = 4
TAIL_CYCLES = 24

# hold and its driver's input start where the start run left them
HOLD_HIGH = ".ic v(hold)={vdd} v(hold_b)=0\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--phases", type=float, nargs="+", default=[index / RELEASES for index in range(RELEASES)],
                        help="release times after the first, in prescaler periods during hold")
    parser.add_argument("--moduli", type=int, nargs="+", default=list(CHANNELS), choices=list(CHANNELS))
    options = parser.parse_args()
    started = clock.time()

    try:
        setup = decks.environment("divider_restart")
        setup["kit"] = decks.kit_cells(setup["netlist"], DECKS)
    except decks.SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    print(f"divider_restart at {setup['corner']}: {len(options.phases)} releases at each modulus, "
          f"{options.jobs} runs at once", flush=True)

    # power up once, held
    frequency = CHANNELS[32][0]
    start = setup["dir"] / "start"
    params = {"fin": frequency, "tstep": 1 / (STEPS_PER_CYCLE * frequency), "tstop": START_CYCLES / frequency,
              "held": 0, "release": 1.0, **TANK, **MODULI[32]}
    try:
        decks.run(start, "benches/divider_restart.sp", params, setup)
    except decks.SimulationError as error:
        print(f"divider_restart: {error}", file=sys.stderr)
        return 1

    # release at phases spread over one prescaler period
    runs = []
    try:
        jobs = []
        for modulus in options.moduli:
            frequency, ratio = CHANNELS[modulus]
            for index, phase in enumerate(options.phases):
                release = FIRST_RELEASE + phase * ratio / frequency
                params = {"fin": frequency, "tstep": 1 / (STEPS_PER_CYCLE * frequency),
                          "tstop": release + (2 * modulus + TAIL_CYCLES) / frequency, "held": 1,
                          "release": release, **TANK, **MODULI[modulus]}
                folder = setup["dir"] / f"n{modulus}_{index}"
                runs.append((folder, modulus))
                jobs.append((folder, "benches/divider_restart.sp", params, setup,
                             held_state(start, MODULI[modulus]) + HOLD_HIGH))
        decks.run_all(jobs, options.jobs)

        # judge each run
        figures = {}
        for folder, modulus in runs:
            found = restart_measure.restart(folder / "restart.txt", modulus, setup["vdd"])
            print(f"{folder.name}: release at {found['phase']:.2f} of a clk period, first div edge "
                  f"{found['offset'] * 1e9:.3f} ns past N input periods, next period "
                  f"{found['period_error'] * 1e12:+.1f} ps off", flush=True)
            figures[f"first_edge_{folder.name}_ns"] = found["offset"] * 1e9
            figures[f"release_phase_{folder.name}"] = found["phase"]
    except (decks.SimulationError, MeasureError) as error:
        print(f"divider_restart: {error}", file=sys.stderr)
        return 1
    offsets = [value for name, value in figures.items() if name.startswith("first_edge_")]
    figures["first_edge_min_ns"] = min(offsets)
    figures["first_edge_max_ns"] = max(offsets)

    return decks.report(figures, started)


if __name__ == "__main__":
    sys.exit(main())
