#!/usr/bin/env python3
# Prescaler speed sweep

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import decks  # noqa: E402
from benches.measure import prescaler as prescaler_measure  # noqa: E402
from benches.measure.waves import MeasureError  # noqa: E402

DECK = "benches/prescaler.sp"
START, STEP, LAST = 2.5e9, 0.25e9, 6.0e9


def frequencies(start, step, last):
    """Input frequencies of the sweep, in steps from start up to last."""
    count = int(round((last - start) / step)) + 1
    return [start + index * step for index in range(count)]


def write_run(folder, frequency, setup, kit):
    """The prescaler bench at one input frequency, behind the corner's header."""
    decks.write_spiceinit(folder)
    body = (ROOT / DECK).read_text().split("\n", 1)[1]
    body, count = re.subn(r"(?im)^\.param\s+tin=\S+", f".param tin={1 / frequency:.6g}", body)
    if count != 1:
        raise decks.SimulationError(f"{DECK}: no single .param tin line to set")
    lines = [f"* prescaler at {frequency / 1e9:.2f} GHz, {setup['corner']}",
             f".include {setup['header']}", f".include {setup['netlist']}", kit]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)


def judge(folder, vdd):
    """Wrong periods in each mode, or None where the output cannot be read at all."""
    options = argparse.Namespace(file=str(folder / "prescaler.txt"), vdd=vdd, skip=2)
    try:
        figures = prescaler_measure.measure(options)
    except MeasureError as error:
        print(f"  {folder.name}: {error}", flush=True)
        return None
    return figures


def main():
    parser = argparse.ArgumentParser(description="prescaler input frequency sweep")
    parser.add_argument("--start", type=float, default=START)
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--last", type=float, default=LAST)
    parser.add_argument("--minutes", type=float, default=10, help="CPU limit of one run")
    options = parser.parse_args()
    setup = decks.environment("prescaler_speed")
    kit = decks.kit_cells(setup["netlist"], [DECK])

    # step up until the first frequency that fails in either mode
    highest = 0.0
    for frequency in frequencies(options.start, options.step, options.last):
        folder = setup["dir"] / f"f{frequency / 1e6:.0f}"
        write_run(folder, frequency, setup, kit)
        print(f"prescaler_speed: {frequency / 1e9:.2f} GHz at {setup['corner']}", flush=True)
        result = decks.ngspice(folder, options.minutes)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise decks.SimulationError(f"{folder.name}: ngspice failed; see {folder}/run.log")
        figures = judge(folder, setup["vdd"])
        if figures is None or figures["errors"] > 0 or figures["periods_checked"] < 64:
            print(f"prescaler_speed: first failure at {frequency / 1e9:.2f} GHz", flush=True)
            break
        highest = frequency
    else:
        print(f"prescaler_speed: no failure up to {options.last / 1e9:.2f} GHz", flush=True)

    print(f"max_input_ghz = {highest / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except decks.SimulationError as error:
        print(f"prescaler_speed: {error}", file=sys.stderr)
        sys.exit(1)
