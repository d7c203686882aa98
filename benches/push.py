#!/usr/bin/env python3
# Pushing bench: oscillator frequency and clock-path delays against the supply

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import decks  # noqa: E402
from benches.measure import push as push_measure  # noqa: E402
from benches.measure.waves import MeasureError, column, read  # noqa: E402

DECK = "benches/push.sp"
TARGET = 2.0e9

# Operating-point aids, tried in turn; a 1 GOhm shunt draws 1 nA at 1 V. The last resort is a
# power-up from a 2 ns supply ramp with uic, counted in power_up_runs. At slow and -40 C the bias
# cell's vtemp is still rising 55 ns after the ramp, so a kick at 2.5 ns dies out, and a kick at
# 110 ns grows to full swing only by about 180 ns. A power-up run therefore kicks the tank at
# 100 ns and is measured from 250 ns.
AIDS = [".option rshunt=1e9", ""]
SETTLE = 250e-9

# The reference's four rising edges, two with a fixed swing and two that follow the supply, fit
# in the 55 ns pair with 2 ns to spare after the last.
REFERENCE = 5e-9
KICK, KICK_LEAD = 2.5e-9, 150e-9
STARTS = {"power_up": False}

# Nets of the bench for every port name that the oscillator and the bias may have. The
# instances are built from the cells' own port lists, so the bench runs on the first cut's
# oscillator and bias as well as on those with vtemp, presel and vpre.
NETS = {
    "lp": "lp", "ln": "ln", "vctrl": "vctrl", "vtail": "vtail", "vtemp": "vtemp", "en": "en",
    "vdd": "vdd", "vss": "0", "presel1": "low", "presel0": "low", "iref_cp": "iref_cp",
    "ibuf": "ibuf", "idiv": "idiv", "vpre": "vpre", "vmid": "vpre", "vth": "vth",
}


def instance(netlist, cell, name):
    """An instance line of cell with each port on the bench net of the same name."""
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)", Path(netlist).read_text())
    if not match:
        raise decks.SimulationError(f"no subcircuit {cell} in {netlist}")
    ports = [port for port in match.group(1).split() if "=" not in port]
    unknown = [port for port in ports if port.lower() not in NETS]
    if unknown:
        raise decks.SimulationError(f"{cell}: no bench net for port {', '.join(unknown)}")
    return f"{name} {' '.join(NETS[port.lower()] for port in ports)} {cell}"


def simulate(folder, params, setup, extra, minutes, power_up=False):
    """Run the deck from an operating point, or else from power-up; return the settling time used.

    Once one run of the corner has needed a power-up, the later ones start from power-up too,
    since each failed operating point can cost minutes.
    """
    if not (power_up or STARTS["power_up"]):
        for aid in AIDS:
            try:
                decks.run(folder, DECK, dict(params, power_up=0, settle=0.0, tkick=KICK), setup, extra + "\n" + aid, minutes)
                return 0.0
            except decks.SimulationError as error:
                print(f"  {error}", flush=True)
    STARTS["power_up"] = True
    longer = (params["tstop"] + SETTLE) / params["tstop"]
    decks.run(folder, DECK, dict(params, tstop=params["tstop"] + SETTLE, power_up=1, settle=SETTLE, tkick=SETTLE - KICK_LEAD),
              setup, extra, minutes * longer)
    return SETTLE


def tank_frequency(folder, settle):
    time, columns = read(folder / "push.txt")
    return push_measure.frequency(time, column(columns, "lp") - column(columns, "ln"), 6e-9 + settle)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=None, help="band to use instead of the search")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args()

    try:
        setup = decks.environment("push")
        setup["kit"] = decks.kit_cells(setup["netlist"], [DECK, "benches/drivers.spice", "spice/divider.spice"])
        extra = "\n".join([instance(setup["netlist"], "bias", "Xbias"), instance(setup["netlist"], "vco", "Xvco")])
    except decks.SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    vdd = setup["vdd"]
    print(f"push at {setup['corner']}: vctrl {vdd / 2:.3f} V, supply {vdd:.3f} V +-12 mV", flush=True)

    def params(band, supply, stop):
        return {"band": band, "vsup": supply, "vnom": vdd, "vctrl_v": vdd / 2, "tstep": 10e-12, "tstop": stop,
                "tref": REFERENCE, "tfollow": REFERENCE + push_measure.CLEAN_CYCLES * push_measure.REFERENCE_PERIOD,
                "ref_period": push_measure.REFERENCE_PERIOD}

    try:
        # find the band nearest 2.0 GHz at mid-window, most significant bit first
        band = options.band
        power_ups = []
        if band is None:
            found = {}

            def trial(value):
                if value not in found:
                    folder = setup["dir"] / f"band{value}"
                    settle = simulate(folder, params(value, vdd, 14e-9), setup, extra, 2)
                    power_ups.append(settle > 0)
                    found[value] = tank_frequency(folder, settle)
                    print(f"  band {value}: {found[value] / 1e9:.4f} GHz", flush=True)
                return found[value]

            band = 0
            for bit in (8, 4, 2, 1):
                if trial(band | bit) <= TARGET:
                    band |= bit
            if band < 15 and abs(trial(band + 1) - TARGET) < abs(trial(band) - TARGET):
                band += 1

        # the supply 12 mV below and above nominal
        jobs = [(setup["dir"] / name, params(band, vdd + sign * push_measure.STEP_V, 55e-9), setup, extra, 5)
                for name, sign in (("low", -1), ("high", 1))]
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            settles = list(pool.map(lambda job: simulate(*job), jobs))

            # both runs of the pair must start alike, so a lone power-up sends the other one after it
            if settles[0] != settles[1]:
                settles = list(pool.map(lambda job: simulate(*job, power_up=True), jobs))
        power_ups += [settle > 0 for settle in settles]
        figures = push_measure.measure(argparse.Namespace(
            low=str(setup["dir"] / "low" / "push.txt"), high=str(setup["dir"] / "high" / "push.txt"),
            vdd=vdd, start=15e-9 + settles[0], reference=REFERENCE + settles[0]))
    except (decks.SimulationError, MeasureError) as error:
        print(f"push: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"power_up_runs = {sum(power_ups)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
