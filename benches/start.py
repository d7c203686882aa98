#!/usr/bin/env python3
# Start bench: oscillator start after a power-up

import argparse
import re
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from benches import decks  # noqa: E402
from benches.measure import start as start_measure  # noqa: E402
from benches.measure.waves import MeasureError  # noqa: E402

DECK = "benches/start.sp"

# en rises at the third reference edge after the ramp ends (reset synchroniser, then the sequencer).
# A run is cut into 40 ns segments and stops once settled, though not before 512 ns after en, and
# at the latest at the end of the sequencer's wait, where a start would come too late anyway.
T_EN = 144e-9
SEGMENT = 40e-9
MINIMUM = T_EN + 512e-9
LIMIT = T_EN + start_measure.sequencer_wait()
STEP = 10e-12
MINUTES = 40


def simulate(setup, folder, minutes=MINUTES):
    """Run the start deck in folder; return the measured figures."""
    params = {"vsup": setup["vdd"], "ten": T_EN, "tsegment": SEGMENT, "tminimum": MINIMUM, "tlimit": LIMIT,
              "tstep": STEP, "tmax": STEP}
    extra = "\n".join(f".csparam {name}={{{name}}}" for name in ("vsup", "ten", "tsegment", "tminimum", "tlimit", "tmax"))
    setup = dict(setup, kit=decks.kit_cells(setup["netlist"], [DECK, "benches/drivers.spice"]))
    decks.write_deck(folder, DECK, params, setup, extra)
    started = clock.time()
    try:
        result = decks.ngspice(folder, minutes)
    except decks.RunLimit as error:
        raise decks.SimulationError(f"{folder.name}: {error}") from None
    except OSError as error:
        raise decks.SimulationError(f"{folder.name}: cannot start ngspice ({error.strerror})") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # the segment loop's own measures fail until the prescaler runs, and its pauses are expected
    failures = [line for line in re.findall(r"(?im)^\s*error.*$", log) if not re.search(r"(?i)error: measure", line)]
    if result.returncode != 0 or failures:
        raise decks.SimulationError(f"{folder.name}: ngspice failed; see {folder}/run.log")
    flag = re.search(r"(?m)^start_deck_settled = (\S+)$", log)
    if not flag:
        raise decks.SimulationError(f"{folder.name}: the deck did not report its segments; see {folder}/run.log")
    print(f"  {folder.name}: {clock.time() - started:.0f} s", flush=True)
    if float(flag.group(1)) < 1:
        raise MeasureError(f"the prescaler output did not settle within {LIMIT * 1e9:.0f} ns of the power-up")
    options = argparse.Namespace(file=str(folder / "start.txt"), vdd=setup["vdd"])
    return start_measure.measure(options)


def main():
    argparse.ArgumentParser(description="time from en to a settled prescaler output after a power-up").parse_args()
    started = clock.time()
    try:
        setup = decks.environment("start")
    except decks.SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    print(f"start at {setup['corner']}: supply ramped to {setup['vdd']:.3f} V in 100 ns, en at {T_EN * 1e9:.0f} ns",
          flush=True)
    try:
        figures = simulate(setup, setup["dir"] / "run")
    except (decks.SimulationError, MeasureError) as error:
        print(f"start: {error}", file=sys.stderr)
        return 1

    return decks.report(figures, started)


if __name__ == "__main__":
    sys.exit(main())
