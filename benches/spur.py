#!/usr/bin/env python3
# Spur bench: reference spur at the default pump code

import argparse
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from benches import decks  # noqa: E402
from benches.measure import spur as spur_measure  # noqa: E402
from benches.measure.waves import MeasureError, read  # noqa: E402

GAIN_DECK = "benches/spur_gain.sp"
LOOP_DECK = "benches/spur_loop.sp"
FREF = spur_measure.FREF
RATIO = spur_measure.RATIO
CODE = 3

# The band that the search picks at N = 32, the settling run's lock voltage and the capacitance at
# vctrl there, from the CI run of the loop bench. The spur bench has no search and no fit of its
# own, which would cost minutes a sample, so it starts from these and measures the gain itself.
LOCK = {
    "tt": {"band": 11, "vlock": 0.638, "cvctrl": 1.69e-12},
    "slow": {"band": 13, "vlock": 0.479, "cvctrl": 1.33e-12},
    "fast": {"band": 8, "vlock": 0.622, "cvctrl": 1.77e-12},
}

# gain runs 30 mV either side of the lock voltage, about 5 MHz apart
SPREAD = 0.03
GAIN_STOP = spur_measure.LATE[1] + 0.5e-9

# The first reference edge comes 4 ns in, and the divider is placed 35 ps ahead of it, near the
# settled offset at tt. The loop then runs 24 reference cycles to settle and 32 more to be read.
FIRST_EDGE = 4e-9
LEAD = 35e-12
SETTLE_PERIODS = 24

# At a largest step of 100 ps the edge offset jumped by 11 ps (rms) from cycle to cycle, so the
# ripple at fref changed by a factor of four between windows. At 50 ps it moves by 0.2 ps.
STEP_MAX = 50e-12


def gain_run(setup, lock):
    """The gain deck at the lock band; returns the gain figures and the voltages used."""
    vlow, vhigh = lock["vlock"] - SPREAD, lock["vlock"] + SPREAD
    params = {"band": lock["band"], "vlow": vlow, "vhigh": vhigh, "tswap": spur_measure.EARLY[1],
              "tstop_gain": GAIN_STOP}
    folder = setup["dir"] / "gain"
    decks.run(folder, GAIN_DECK, params, setup, minutes=5)
    time, columns = read(folder / "gain.txt")
    return spur_measure.gain(time, columns, vlow, vhigh, RATIO * FREF)


def loop_run(setup, lock, found):
    """The loop deck from held levels at the measured lock voltage; returns its figures."""
    params = {"code": CODE, "fref": FREF, "tref": FIRST_EDGE, "ratio": RATIO, "kvco": found["kvco"],
              "vlock": found["vlock"], "cvctrl": lock["cvctrl"], "excess0": -(FIRST_EDGE - LEAD) * FREF,
              "tstep_max": STEP_MAX, "tstop_spur": FIRST_EDGE + (SETTLE_PERIODS + spur_measure.READ_PERIODS) / FREF}
    folder = setup["dir"] / "loop"
    decks.run(folder, LOOP_DECK, params, setup, minutes=5)
    time, columns = read(folder / "spur.txt")
    return spur_measure.loop_figures(time, columns, setup["vdd"], found["kvco"])


def main():
    argparse.ArgumentParser(description="reference spur of the pump and filter with the oscillator's gain").parse_args()
    started = clock.time()
    try:
        setup = decks.environment("spur")
        setup["kit"] = decks.kit_cells(setup["netlist"], [GAIN_DECK, LOOP_DECK, "benches/drivers.spice"])
    except decks.SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    lock = LOCK.get(setup["corner"])
    if lock is None:
        print(f"spur: no lock band for corner {setup['corner']}", file=sys.stderr)
        return 2
    print(f"spur at {setup['corner']}: band {lock['band']}, code {CODE}, N = {RATIO}", flush=True)

    figures = {}
    try:
        # measure the gain at the lock band
        found = gain_run(setup, lock)
        print(f"  gain: {found['kvco'] / 1e6:.1f} MHz/V, lock at {found['vlock']:.3f} V "
              f"({found['f_low'] / 1e9:.4f} and {found['f_high'] / 1e9:.4f} GHz)", flush=True)
        figures |= {"kvco_mhz_per_v": found["kvco"] / 1e6, "vlock_v": found["vlock"],
                    "gain_drift_mhz": found["drift"] / 1e6}

        # close the loop around that gain and read the ripple
        figures |= loop_run(setup, lock, found)
        print(f"  loop: ripple {figures['ripple_uv']:.1f} uV, offset {figures['static_offset_ps']:.1f} ps", flush=True)
    except (decks.SimulationError, MeasureError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    return decks.report(figures, started)


if __name__ == "__main__":
    sys.exit(main())
