#!/usr/bin/env python3
# Pushing bench: oscillator frequency and clock-path delays against the supply

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import decks  # noqa: E402
from benches.measure import push as push_measure  # noqa: E402
from benches.measure.waves import MeasureError, column, read  # noqa: E402

DECK = "benches/push.sp"
TARGET = 2.0e9

# Nets of the bench for every port name that the oscillator and the bias may have. The
# instances are built from the cells' own port lists, so the bench runs on the first cut's
# oscillator and bias as well as on those with vtemp, presel and vpre.
NETS = {
    "lp": "lp", "ln": "ln", "vctrl": "vctrl", "vtail": "vtail", "vtemp": "vtemp", "en": "en",
    "vdd": "vdd", "vss": "0", "presel1": "low", "presel0": "low", "iref_cp": "iref_cp",
    "ibuf": "ibuf", "idiv": "idiv", "vpre": "vpre", "vmid": "vpre",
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


def tank_frequency(folder):
    time, columns = read(folder / "push.txt")
    return push_measure.frequency(time, column(columns, "lp") - column(columns, "ln"), 6e-9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=None, help="band to use instead of the search")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args()

    try:
        setup = decks.environment("push")
        setup["kit"] = decks.kit_cells(setup["netlist"], [DECK, "benches/drivers.spice", "spice/divider.spice"])
        extra = "\n".join([instance(setup["netlist"], "bias", "Xbias"), instance(setup["netlist"], "vco", "Xvco"),
                           ".option rshunt=1e9"])
    except decks.SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    vdd = setup["vdd"]
    print(f"push at {setup['corner']}: vctrl {vdd / 2:.3f} V, supply {vdd:.3f} V +-12 mV", flush=True)

    def params(band, supply, stop):
        return {"band": band, "vsup": supply, "vctrl_v": vdd / 2, "tstep": 10e-12, "tstop": stop}

    try:
        # find the band nearest 2.0 GHz at mid-window, most significant bit first
        band = options.band
        if band is None:
            found = {}

            def trial(value):
                if value not in found:
                    folder = setup["dir"] / f"band{value}"
                    decks.run(folder, DECK, params(value, vdd, 14e-9), setup, extra, minutes=5)
                    found[value] = tank_frequency(folder)
                    print(f"  band {value}: {found[value] / 1e9:.4f} GHz", flush=True)
                return found[value]

            band = 0
            for bit in (8, 4, 2, 1):
                if trial(band | bit) <= TARGET:
                    band |= bit
            if band < 15 and abs(trial(band + 1) - TARGET) < abs(trial(band) - TARGET):
                band += 1

        # the supply 12 mV below and above nominal
        jobs = [(setup["dir"] / name, DECK, params(band, vdd + sign * push_measure.STEP_V, 55e-9), setup, extra, 15)
                for name, sign in (("low", -1), ("high", 1))]
        decks.run_all(jobs, options.jobs)
        figures = push_measure.measure(argparse.Namespace(
            low=str(setup["dir"] / "low" / "push.txt"), high=str(setup["dir"] / "high" / "push.txt"),
            vdd=vdd, start=15e-9))
    except (decks.SimulationError, MeasureError) as error:
        print(f"push: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
