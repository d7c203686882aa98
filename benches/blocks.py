#!/usr/bin/env python3
# Block measurements and the model's parameters

import argparse
import math
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# run as a script, this folder comes first on the path, and its model.py would hide the model package
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from benches import decks  # noqa: E402
from benches.measure import charge  # noqa: E402
from benches.measure.waves import MeasureError, unwarped as warped  # noqa: E402
from model import budget, params, search  # noqa: E402

FREF = 62.5e6
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Older cells name a few ports differently; each old name stands for the shared one.
ALIASES = {"vpre": ["vmid"]}


class SimulationError(Exception):
    pass


@dataclass
class Setup:
    corner: str
    vdd: float
    temp: float
    header: str
    netlist: Path
    folder: Path
    ports: dict = field(default_factory=dict)
    kit: str = ""

    @property
    def window(self):
        return 0.3, self.vdd - 0.3


def environment_setup(folder=None):
    """Corner, supply, header and cells from the variables that signoff sets."""
    try:
        setup = Setup(
            corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]), header=os.environ["SIGNOFF_HEADER"],
            netlist=Path(os.environ["SIGNOFF_NETLIST"]), folder=Path(folder or os.environ["SIGNOFF_DIR"]),
        )
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff environment missing or garbled ({error})") from None
    return prepare(setup)


def prepare(setup):
    """Read the cells' port lists and add the kit cells that the decks use."""
    try:
        text = setup.netlist.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {setup.netlist}: {error.strerror}") from None
    setup.ports = cell_ports(text)
    used = {name.lower() for name in re.findall(r"\bsg13g2_\w+", text)}
    setup.kit = kit_cells(text, sorted(used | {"sg13g2_inv_1", "sg13g2_inv_4"}))
    setup.folder.mkdir(parents=True, exist_ok=True)
    return setup


def cell_ports(text):
    """Port names of every subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def kit_cells(text, wanted):
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    library = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS).read_text()
    parts = []
    for name in wanted:
        if name in have:
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", library)
        if not match:
            raise SimulationError(f"kit cell {name} not found")
        parts.append(match.group(0))
    return "".join(parts)


def instance(setup, name, cell, nets):
    """An instance line that connects nets by port name, whatever the cell's port order.

    A port the cell lacks is left out, and an old port name is connected to its shared net.
    """
    try:
        ports = setup.ports[cell]
    except KeyError:
        raise SimulationError(f"cell {cell} is not in {setup.netlist}") from None
    connected = []
    for port in ports:
        if port in nets:
            connected.append(nets[port])
            continue
        shared = [new for new, old in ALIASES.items() if port in old and new in nets]
        if not shared:
            raise SimulationError(f"no net given for port {port} of {cell}")
        connected.append(nets[shared[0]])
    return f"X{name} {' '.join(connected)} {cell}"


def has_port(setup, cell, port):
    return port in setup.ports.get(cell, [])


def side_by_side(tasks, jobs):
    """Run the tasks, at most jobs at once, each starting its own ngspice; their results in order."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def run_deck(setup, name, body, minutes=5, title=None, judge=True):
    """Run one deck in a folder of its own with one ngspice thread; return the folder and log.

    With judge off, an aborted analysis is left to the caller, which checks each result itself.
    """
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" + "".join(f"osdi {pdk / osdi}\n" for osdi in OSDI)
    )
    lines = [f"* {title or name} at {setup.corner}", f".include {setup.header}", f".include {setup.netlist}", setup.kit, body, ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    started = clock.time()
    print(f"  {name}: running", flush=True)
    try:
        result = decks.ngspice(folder, minutes)
    except decks.RunLimit as error:
        raise SimulationError(f"{name}: {error}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    aborted = re.search(r"(?im)^\s*error|simulation interrupted|doAnalyses: |run simulation\(s\) aborted", log)
    if result.returncode != 0 or (aborted and judge):
        raise SimulationError(f"{name} failed; see {folder}/run.log")
    print(f"  {name}: {clock.time() - started:.0f} s", flush=True)
    return folder, log


def results(log, key):
    """Rows 'key a b c ...' that a deck echoed, as float arrays."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                rows.append(np.array([float(word) for word in words[1:]]))
            except ValueError:
                raise SimulationError(f"garbled result line: {line}") from None
    return rows


DRIVERS = """
.subckt level out vdd vss value=0
Vin in vss {vdd*(1-value)}
Xinv out in vdd vss sg13g2_inv_1
.ends level
"""


def static_bits(prefix, nets, values):
    """Kit inverters that hold each net at its logic value."""
    return "\n".join(f"X{prefix}{index} {net} vdd 0 level value={value}" for index, (net, value) in enumerate(zip(nets, values)))


# The prescaler's and retime's dynamic nodes have no dc path, so 1 GOhm shunts and a gmin of 1e-10 S
# (100 pA at 1 V) find the chain's operating point at most conditions. At the slow corner with the
# CML retime that failed too, so a first operating point is found with 10 MOhm shunts, which would
# load the dynamic nodes in the transient, and the chain's two cells are held at it.
CHAIN_SHUNT = "rshunt=1e9 gmin=1e-10"
START_SHUNT = "rshunt=1e7"
HELD_CELLS = ("xprescaler.", "xretime.")


def oscillator_core(setup, band_param="band", supply="vdd", buffers=True, coil=True, chain=False, shunt=CHAIN_SHUNT,
                    source=None):
    """Bias, oscillator, bank and coil, loaded by both buffers as in the loop.

    With chain, divbuf drives the prescaler and retime, which the divider's delay needs, with
    shunt as its convergence aid; otherwise a kit inverter stands in for the prescaler's input.
    source, where given, is the supply's waveform in place of the level supply.
    """
    bits = [f"{{floor({band_param}/{2 ** bit})-2*floor({band_param}/{2 ** (bit + 1)})}}" for bit in (3, 2, 1, 0)]
    lines = [
        DRIVERS,
        f"Vdd vdd 0 {source or f'{{{supply}}}'}",
        static_bits("Len", ["en"], [1]),
        static_bits("Lsel", ["presel1", "presel0"], [0, 0]),
        "\n".join(f"Xband{bit} band{bit} vdd 0 level value={value}" for bit, value in zip((3, 2, 1, 0), bits)),
        instance(setup, "bias", "bias", {"en": "en", "presel1": "presel1", "presel0": "presel0", "iref_cp": "iref_cp",
                                         "vtail": "vtail", "ibuf": "ibuf", "idiv": "idiv", "vtemp": "vtemp", "vpre": "vpre",
                                         "vth": "vth", "vdd": "vdd", "vss": "0"}),
        "Viref iref_load iref_cp 0\nRiref vdd iref_load 2k",
        instance(setup, "vco", "vco", {"lp": "lp", "ln": "ln", "vctrl": "vctrl", "vtail": "vtail", "vtemp": "vtemp",
                                       "en": "en", "vdd": "vdd", "vss": "0"}),
        instance(setup, "bank", "capbank", {"lp": "lp", "ln": "ln", "band3": "band3", "band2": "band2", "band1": "band1",
                                            "band0": "band0", "vdd": "vdd", "vss": "0"}),
        "Xcoil lp ln 0 coil_pi" if coil else "",
    ]
    if not buffers:
        # the buffers' reference currents go to resistors in their place
        return "\n".join(lines + ["Ribuf vdd ibuf 5k", "Ridiv vdd idiv 5k"])
    lines += [
        instance(setup, "clkbuf", "clkbuf", {"inp": "lp", "inn": "ln", "out": "clk", "ibuf": "ibuf", "en": "en", "vdd": "vdd", "vss": "0"}),
        "XCload clk 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1",
        instance(setup, "divbuf", "divbuf", {"inp": "lp", "inn": "ln", "out": "vin_div", "ckp": "ckp", "ckn": "ckn",
                                             "nbias": "nbias", "idiv": "idiv", "en": "en", "vdd": "vdd", "vss": "0"}),
    ]
    if not chain:
        return "\n".join(lines + ["Xprescaler_load vin_div_n vin_div vdd 0 sg13g2_inv_4"])
    lines += [
        f".option {shunt}",
        instance(setup, "prescaler", "prescaler", {"in": "vin_div", "mc": "0", "out": "pre", "vdd": "vdd", "vss": "0"}),
        "* retime on divbuf's clock, its data toggling every 1.1 ns in place of pcounter",
        f"Vdata data_n 0 pulse(0 {{{supply}}} 2n 50p 50p 1.05n 2.2n)",
        "Xdata data data_n vdd 0 sg13g2_inv_1",
        instance(setup, "retime", "retime", {"d": "data", "pre": "pre", "clk": "vin_div", "ckp": "ckp", "ckn": "ckn",
                                             "nbias": "nbias", "q": "q", "copy": "q_copy", "vdd": "vdd", "vss": "0"}),
        "Xq_load q_n q vdd 0 sg13g2_inv_1",
        "Xcopy_load q_copy_n q_copy vdd 0 sg13g2_inv_1",
    ]
    return "\n".join(lines)


SETTLE = 30e-9
PERIODS = 12
LONG_STOP = 140e-9


@dataclass
class Point:
    band: int
    vctrl: float
    temp: float = None
    supply_step: float = 0.0
    vctrl_step: float = 0.0
    max_step: float = 10e-12
    extend: bool = False
    long: bool = False


COUNT_STOP = SETTLE + (PERIODS + 2) / 1.85e9
# the varactors' bias network takes about 10 ns to draw the whole charge of a vctrl step
AFTER_STEP = 16e-9


def point_stop(point):
    """End of a point's transient: the counted periods, AFTER_STEP more after a step, or LONG_STOP."""
    if point.long:
        return LONG_STOP
    return COUNT_STOP + (AFTER_STEP if point.vctrl_step or point.extend else 0.0)


def share_out(points, jobs):
    """Indices of the points in at most jobs parts of about equal simulated time, the longest first."""
    parts = [[] for _ in range(min(jobs, len(points)))]
    loads = [0.0] * len(parts)
    for index in sorted(range(len(points)), key=lambda index: -point_stop(points[index])):
        least = loads.index(min(loads))
        parts[least].append(index)
        loads[least] += point_stop(points[index])
    return parts


def shared_tasks(setup, name, points, jobs, minutes=15, chain=False):
    """The points shared out over at most jobs decks, and a task that runs each deck."""
    parts = share_out(points, jobs)
    tasks = [lambda part=part, number=number: oscillator_points(
        setup, f"{name}{number}", [points[index] for index in part], minutes, chain) for number, part in enumerate(parts)]
    return parts, tasks


def in_order(parts, found, count):
    """The results of shared-out decks back in the order of their points."""
    ordered = [None] * count
    for part, results_part in zip(parts, found):
        for index, result in zip(part, results_part):
            ordered[index] = result
    return ordered


def control_vectors(table):
    """Control-block vectors filled one element at a time; compose reads '0.01 -0.01' as a difference."""
    lines = []
    for key, values in table.items():
        lines.append(f"let {key} = vector({max(2, len(values))})")
        lines += [f"let {key}[{index}] = {value:.9g}" for index, value in enumerate(values)]
    return "\n".join(lines)


def oscillator_points(setup, name, points, minutes=15, chain=False, jobs=1):
    """Run the oscillator once for each point and read its waveforms.

    The periods are counted from 30 ns after the kick, while the oscillator's bias may still
    settle; a long point runs on to LONG_STOP to show where it settles. A vctrl step, where asked
    for, comes after the counted periods. With jobs above one the points are shared out over
    that many decks, the longest first, which run side by side.
    """
    if jobs > 1 and len(points) > 1:
        parts, tasks = shared_tasks(setup, name, points, jobs, minutes, chain)
        return in_order(parts, side_by_side(tasks, jobs), len(points))

    step_at = COUNT_STOP
    table = {
        "bands": [point.band for point in points], "volts": [point.vctrl for point in points],
        "temps": [setup.temp if point.temp is None else point.temp for point in points],
        "supplies": [point.supply_step for point in points], "steps": [point.vctrl_step for point in points],
        "stops": [point_stop(point) for point in points], "maxsteps": [point.max_step for point in points],
    }
    vectors = control_vectors(table)
    held = chain_start(setup, name, points[0]) if chain else ""
    body = f"""
.param band=0 vc=0.6 dvdd=0 dvc=0
{oscillator_core(setup, supply="vdd+dvdd", chain=chain)}
{held}
Vctrl vctrl 0 pwl(0 {{vc}} {step_at:.6g} {{vc}} {step_at + 0.5e-9:.6g} {{vc+dvc}})
Ikick lp ln pulse(0 200u 0.1n 10p 10p 200p 1)

.control
* A first step of 10 ps stalls at 0.1 ps on the varactors' MIM series node at 125 C, so every run
* starts from a 1 ps step.
option method=trap
set wr_singlescale
set wr_vecnames
{vectors}
foreach job {' '.join(str(index) for index in range(len(points)))}
  let band_now = bands[$job]
  let volt_now = volts[$job]
  let supply_now = supplies[$job]
  let step_now = steps[$job]
  let stop_now = stops[$job]
  let max_now = maxsteps[$job]
  let temp_now = temps[$job]
  alterparam band=$&band_now
  alterparam vc=$&volt_now
  alterparam dvdd=$&supply_now
  alterparam dvc=$&step_now
  reset
  option temp=$&temp_now
  option klu
  tran 1p $&stop_now 0 $&max_now
  wrdata point$job v(lp) v(ln) v(clk) v(vin_div) {"v(q) " if chain else ""}i(vctrl)
  echo "point $job"
  destroy all
end
.endc
"""
    folder, log = run_deck(setup, name, body, minutes=minutes, judge=False)
    done = results(log, "point")
    if len(done) != len(points):
        raise SimulationError(f"{name}: {len(done)} of {len(points)} oscillator points ran")
    return [measure_point(folder / f"point{index}", point, setup, step_at) for index, point in enumerate(points)]


def chain_start(setup, name, point):
    """The prescaler's and retime's node voltages at the first point's operating point, as .ic lines.

    They come from an operating point with START_SHUNT, which converges where the chain's own
    shunts do not; the transient then finds the rest of the operating point with them held.
    """
    body = f"""
.param band={point.band} vc={point.vctrl:.6g} dvdd={point.supply_step:.6g} dvc=0
{oscillator_core(setup, supply="vdd+dvdd", chain=True, shunt=START_SHUNT)}
Vctrl vctrl 0 {{vc}}
.control
option temp={setup.temp if point.temp is None else point.temp:g}
op
wrnodev start.txt
.endc
"""
    folder, _ = run_deck(setup, f"{name}_start", body, minutes=3)
    return held_nodes(folder / "start.txt", HELD_CELLS)


def held_nodes(path, cells):
    """.ic lines of the nodes inside the given instances, from a file that wrnodev wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"no operating point in {path}: {error.strerror}") from None
    held = []
    for line in lines:
        match = re.match(r"\.ic v\(([^)]+)\)\s*=\s*(\S+)$", line.strip())
        if match and match[1].lower().startswith(cells):
            try:
                held.append(f".ic v({match[1]})={float(match[2]):.9g}")
            except ValueError:
                raise SimulationError(f"{path}: garbled line {line}") from None
    if not held:
        raise SimulationError(f"{path} holds no node of {', '.join(cells)}")
    return "\n".join(held)


def measure_point(path, point, setup, step_at):
    from benches.measure.waves import MeasureError, column, crossings, edges, read

    try:
        time, columns = read(path)
        if time[-1] < 0.99 * step_at:
            raise MeasureError(f"the transient stopped at {time[-1] * 1e9:.3f} ns")
        difference = column(columns, "lp") - column(columns, "ln")
        keep = (time >= SETTLE) & (time <= step_at)
        rising = crossings(time[keep], difference[keep], 0.0)
        if rising.size < PERIODS // 2:
            raise MeasureError(f"the oscillator did not run at band {point.band}, {point.vctrl:.3f} V")
        counted = (rising.size - 1) / (rising[-1] - rising[0])
        inside = (time >= rising[0]) & (time <= rising[-1])
        found = {
            "frequency": warped(counted, np.diff(time[inside])),
            "amplitude": float(np.ptp(difference[keep])) / 2,
            "common_mode": float(np.mean((column(columns, "lp") + column(columns, "ln"))[keep])) / 2,
        }
        # compare the two halves of the count, which shows a bias that has not settled
        half = rising.size // 2
        early = half / (rising[half] - rising[0])
        late = (rising.size - 1 - half) / (rising[-1] - rising[half])
        found["drift"] = (late - early) / (0.5 * (rising[-1] - rising[0]))
        if point.long:
            tail = time >= time[-1] - 20e-9
            ending = crossings(time[tail], difference[tail], 0.0)
            found["settled"] = warped((ending.size - 1) / (ending[-1] - ending[0]), np.diff(time[tail]))
            middle = ending.size // 2
            found["final_drift"] = (middle / (ending[middle] - ending[0]) - (ending.size - 1 - middle) / (ending[-1] - ending[middle])) / -10e-9

        # time the buffers over the whole run unless vctrl was stepped
        vdd = setup.vdd + point.supply_step
        period = 1 / counted
        timed = keep if point.vctrl_step else time >= SETTLE
        tank = crossings(time[timed], difference[timed], 0.0)
        found["clkbuf_delay"] = edge_delay(tank, edges(time[timed], column(columns, "clk")[timed], vdd), period)
        found["divider_delay"] = math.nan
        if "v(q)" in columns:
            clock_edges = edges(time[timed], column(columns, "vin_div")[timed], vdd)
            found["divider_delay"] = retime_delay(tank, clock_edges, time[timed], column(columns, "q")[timed], vdd, period)
        # keep what the capacitance at vctrl needs; the source current is negative while it charges
        if point.vctrl_step or point.extend:
            after = time >= SETTLE
            found["charge_waves"] = (time[after], -column(columns, "i(vctrl)")[after], difference[after])
        return found
    except MeasureError as error:
        where = f"band {point.band}, {point.vctrl:.3f} V" + (f", {point.temp:g} C" if point.temp is not None else "")
        raise SimulationError(f"{path} ({where}): {error}") from None


def edge_delay(tank, output, period):
    """Mean delay from each tank rising crossing to the next output edge."""
    from benches.measure.waves import MeasureError

    if output.size < 4:
        raise MeasureError("too few output edges")
    index = np.searchsorted(tank, output) - 1
    valid = index >= 0
    delays = output[valid] - tank[index[valid]]
    if np.ptp(delays) > 0.3 * period:
        raise MeasureError("the output edges are not locked to the tank")
    return float(np.mean(delays))


def retime_delay(tank, clock, time, q, vdd, period):
    """Delay from the tank crossing behind each retime clock edge to the q edge it gives."""
    from benches.measure.waves import MeasureError, edges

    # the PFD times div's rising edge, and q's two edges differ in delay
    q_edges = edges(time, q, vdd, True)
    if q_edges.size < 2 or clock.size < 4:
        raise MeasureError("retime did not switch")
    launch = clock[np.searchsorted(clock, q_edges) - 1]
    source = tank[np.searchsorted(tank, launch) - 1]
    valid = (np.searchsorted(clock, q_edges) > 0) & (np.searchsorted(tank, launch) > 0)
    if np.count_nonzero(valid) < 2:
        raise MeasureError("no retimed edge follows a counted tank crossing")
    # a data edge that lands on a clock edge gives one slow q edge, so take the median
    return float(np.median(q_edges[valid] - source[valid]))


# loop filter

def filter_values(setup):
    """R1, C1, C2, R3 and the filter's own capacitance at vctrl, fitted to its AC impedances.

    The cell is driven by an AC current at in with vctrl open and preset low. Its input
    impedance and the transfer to vctrl are fitted to the filter's topology from 10 kHz up, which
    folds the resistors' and switches' parasitic capacitance into the nearest element. Below
    10 kHz the cell's leakage at 125 C (through the off preset gates, most likely) bent the fit to
    1.9 % at tt, against 0.2 % from 10 kHz.
    """
    from scipy import optimize

    nets = {"in": "in", "vctrl": "vctrl", "mid": "mid", "preset": "preset", "vpre": "vpre", "vdd": "vdd", "vss": "0"}
    body = f"""
{DRIVERS}
Vdd vdd 0 {{vdd}}
{static_bits("Lpre", ["preset"], [0])}
Vpre vpre 0 {{vdd/2}}
{instance(setup, "lf", "lf", nets)}
Iin 0 in dc 0 ac 1
Rbias in vpre 1e12
.control
ac dec 4 1e4 1e9
let zin = v(in)
let tv = v(vctrl) / v(in)
echo "columns frequency real_zin imag_zin real_tv imag_tv"
let k = 0
let count = length(frequency)
while k < count
  let f = real(frequency[k])
  let a = real(zin[k])
  let b = imag(zin[k])
  let c = real(tv[k])
  let d = imag(tv[k])
  echo "impedance $&f $&a $&b $&c $&d"
  let k = k + 1
end
.endc
"""
    _, log = run_deck(setup, "filter", body, minutes=2)
    rows = np.array(results(log, "impedance"))
    if rows.ndim != 2 or rows.shape[0] < 10:
        raise SimulationError("filter: too few AC points")
    frequency, measured_z, measured_t = rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]
    s = 2j * np.pi * frequency

    def model(values):
        r1, c1, c2, r3, c3 = np.exp(values)
        branch = budget.Filter(r1, c1, c2, r3, c3)
        transfer = 1 / (1 + s * r3 * c3)
        return branch.transimpedance(s) / transfer, transfer

    def residual(values):
        z, t = model(values)
        return np.concatenate([np.abs(np.log(z / measured_z)), np.abs(np.log(t / measured_t))])

    start = np.log([8.5e3, 57e-12, 0.25e-12, 5e3, 0.1e-12])
    fitted = optimize.least_squares(residual, start, x_scale=1.0, max_nfev=4000)
    worst = float(np.max(residual(fitted.x)))
    if worst > 0.02:
        raise SimulationError(f"filter: the R1-C1-C2-R3-C3 fit misses the cell by {worst * 100:.1f} %")
    r1, c1, c2, r3, c3 = np.exp(fitted.x)
    print(f"  filter: R1 {r1 / 1e3:.3f} k, C1 {c1 * 1e12:.2f} p, C2 {c2 * 1e12:.3f} p, R3 {r3 / 1e3:.3f} k, "
          f"own C3 {c3 * 1e15:.0f} f, fit within {worst * 100:.2f} %", flush=True)
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3_filter": c3, "fit_error": worst}


# bias levels

def preset_levels(setup):
    """vpre at each presel code; a bias without presel gives its one level for every code."""
    levels = {}
    body_lines = [DRIVERS, "Vdd vdd 0 {vdd}"]
    for name, code in (("mid", (0, 0)), ("low", (0, 1)), ("high", (1, 0))):
        body_lines += [
            static_bits(f"L{name}", [f"en_{name}", f"p1_{name}", f"p0_{name}"], [1, *code]),
            instance(setup, f"bias_{name}", "bias", {
                "en": f"en_{name}", "presel1": f"p1_{name}", "presel0": f"p0_{name}", "iref_cp": f"iref_{name}",
                "vtail": f"vtail_{name}", "ibuf": f"ibuf_{name}", "idiv": f"idiv_{name}", "vtemp": f"vtemp_{name}",
                "vpre": f"vpre_{name}", "vth": f"vth_{name}", "vdd": "vdd", "vss": "0"}),
            f"Riref_{name} vdd iref_{name} 2k\nRtail_{name} vdd vtail_{name} 3k",
            f"Ribuf_{name} vdd ibuf_{name} 5k\nRidiv_{name} vdd idiv_{name} 5k",
            # the filter's 57 pF reaches vpre only through the preset switches; at dc it is open
            f"Rpre_{name} vpre_{name} 0 1e9",
        ]
    body_lines.append(".control\nop\n" + "\n".join(f"let level = v(vpre_{name})\necho \"vpre {index} $&level\"" for index, name in enumerate(("mid", "low", "high"))) + "\n.endc")
    _, log = run_deck(setup, "preset_levels", "\n".join(body_lines), minutes=2)
    rows = results(log, "vpre")
    if len(rows) != 3:
        raise SimulationError("preset_levels: not every level was printed")
    for row, name in zip(rows, ("mid", "low", "high")):
        levels[name] = float(row[1])
    levels["selectable"] = has_port(setup, "bias", "presel0")
    return levels


# pump

PUMP_CODE = 3


def pump_copy(setup, name, hold, up=0, dn=0, switches=None):
    """A pump at code 3 with its own bias, its output on a held node.

    The switches are held at up and dn by kit inverters unless their nets are given.
    """
    code = [(PUMP_CODE >> bit) & 1 for bit in (2, 1, 0)]
    nets = {"code2": f"c2_{name}", "code1": f"c1_{name}", "code0": f"c0_{name}", "iref": f"iref_{name}",
            "out": f"out_{name}", "mid": hold, "vdd": "vdd", "vss": "0"}
    levels = [static_bits(f"L{name}", [f"c2_{name}", f"c1_{name}", f"c0_{name}", f"en_{name}"], [*code, 1])]
    if switches:
        nets |= switches
    else:
        nets |= {"up": f"up_{name}", "upb": f"upb_{name}", "dn": f"dn_{name}", "dnb": f"dnb_{name}"}
        levels.append(static_bits(f"S{name}", [f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}"], [up, 1 - up, dn, 1 - dn]))
    return "\n".join([
        *levels,
        instance(setup, f"bias_{name}", "bias", {
            "en": f"en_{name}", "presel1": "0", "presel0": "0", "iref_cp": f"iref_{name}", "vtail": f"vtail_{name}",
            "ibuf": f"ibuf_{name}", "idiv": f"idiv_{name}", "vtemp": f"vtemp_{name}", "vpre": f"vpre_{name}",
            "vth": f"vth_{name}", "vdd": "vdd", "vss": "0"}),
        f"Rtail_{name} vdd vtail_{name} 3k\nRibuf_{name} vdd ibuf_{name} 5k\nRidiv_{name} vdd idiv_{name} 5k\nRpre_{name} vpre_{name} 0 1e9",
        instance(setup, f"cp_{name}", "cp", nets),
    ])


def pump(setup, noise=True):
    """Up and down currents over the window at code 3, the leak with both off, and the noise with both on."""
    low, high = setup.window
    spectrum = """noise v(out_both,hold) Vhold dec 4 1e3 1e9 1
setplot noise1
set wr_vecnames
wrdata pump_noise all""" if noise else ""
    body = f"""
{DRIVERS}
Vdd vdd 0 {{vdd}}
Vhold hold 0 {{vdd/2}} ac 1
{pump_copy(setup, "up", "hold", up=1)}
* each ammeter reads the current that leaves the pump
Vup out_up hold 0
{pump_copy(setup, "dn", "hold", dn=1)}
Vdn out_dn hold 0
{pump_copy(setup, "off", "hold")}
Voff out_off hold 0
{pump_copy(setup, "both", "hold", up=1, dn=1)}
Rboth out_both hold 1 noisy=0

.control
dc Vhold {low:.4f} {high:.4f} 0.025
let k = 0
let count = length(v(hold))
while k < count
  let volt = v(hold)[k]
  let source = i(vup)[k]
  let sink = -i(vdn)[k]
  let leak = i(voff)[k]
  echo "pump $&volt $&source $&sink $&leak"
  let k = k + 1
end
{spectrum}
.endc
"""
    folder, log = run_deck(setup, "pump", body, minutes=3)
    rows = np.array(results(log, "pump"))
    if rows.ndim != 2 or rows.shape[0] < 5:
        raise SimulationError("pump: the dc sweep did not run")
    volts, source, sink, leak = rows.T
    if np.any(source <= 0) or np.any(sink <= 0):
        raise SimulationError("pump: a current has the wrong sign; check up and dn")
    if not noise:
        return {"volts": volts, "up": source, "down": sink, "leak": leak}
    frequency, groups = noise_groups(folder / "pump_noise", {"bias": ".xbias_both."}, "pump")
    # the held node is 1 ohm, so the output voltage density is the current density
    return {"volts": volts, "up": source, "down": sink, "leak": leak, "noise_frequency": frequency, "noise": groups}


def noise_devices(path):
    """Each device's noise density (V^2/Hz) from an ngspice noise plot, and the total.

    wrdata writes each vector beside its own frequency column, and device names may hold
    spaces, so the header is split at the frequency columns. A device's own vector holds its
    total, and its generators follow as DEVICE_suffix, which are left out.
    """
    try:
        with open(path) as handle:
            header = handle.readline()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read noise file {path}: {error}") from None
    names = [part.strip() for part in re.split(r"(?:^|\s)frequency(?=\s|$)", header) if part.strip()]
    names = ["frequency"] + names
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    every = set(names)
    devices, total = {}, None
    for index, name in enumerate(names):
        if name == "onoise_spectrum":
            total = data[:, 2 * index + 1] ** 2
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        cuts = [position for position, letter in enumerate(name) if letter == "_" and position > len("onoise_")]
        if any(name[:position] in every for position in cuts):
            continue
        devices[name[len("onoise_"):]] = data[:, 2 * index + 1] ** 2
    if not devices:
        raise SimulationError(f"{path}: no device noise; was the noise summary asked for?")
    if total is not None and not np.allclose(sum(devices.values()), total, rtol=0.02, atol=0.0):
        raise SimulationError(f"{path}: the device noise does not add up to the total")
    return data[:, 0], devices


def group_of(device, prefixes, rest):
    return next((key for key, prefix in prefixes.items() if prefix in device.lower()), rest)


def noise_groups(path, prefixes, rest):
    """Noise densities summed in groups by instance path."""
    frequency, devices = noise_devices(path)
    groups = {name: np.zeros_like(frequency) for name in [*prefixes, rest]}
    for device, density in devices.items():
        groups[group_of(device, prefixes, rest)] += density
    return frequency, groups


# phase detector and lock detector

def pfd_overlap(setup):
    """Both outputs' pulse width with the reference and divider edges together, the pump as load."""
    body = f"""
{DRIVERS}
Vdd vdd 0 {{vdd}}
Vsrc src 0 pulse(0 {{vdd}} 2n 100p 100p 7.9n 16n)
Xr1 ref_n src vdd 0 sg13g2_inv_1
Xr2 ref ref_n vdd 0 sg13g2_inv_4
Xd1 div_n src vdd 0 sg13g2_inv_1
Xd2 div div_n vdd 0 sg13g2_inv_4
{static_bits("Len", ["en"], [1])}
{instance(setup, "pfd", "pfd", {"ref": "ref", "div": "div", "en": "en", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"})}
* the detector's up drives the pump's down switches, as at the top level
{pump_copy(setup, "load", "hold", switches={"up": "dn", "upb": "dnb", "dn": "up", "dnb": "upb"})}
Vhold hold 0 {{vdd/2}} ac 1
Vout out_load hold 0
.control
option method=trap
set wr_singlescale
set wr_vecnames
option klu
tran 5p 36n 0 5p
wrdata pfd v(up) v(dn)
.endc
"""
    folder, _ = run_deck(setup, "pfd", body, minutes=3)
    from benches.measure.waves import MeasureError, column, edges, read

    try:
        time, columns = read(folder / "pfd")
        widths = []
        for name in ("up", "dn"):
            rise = edges(time, column(columns, name), setup.vdd, True)
            fall = edges(time, column(columns, name), setup.vdd, False)
            rise = rise[rise > 17e-9]
            pairs = [fall[fall > edge][0] - edge for edge in rise if np.any(fall > edge)]
            if len(pairs) < 2:
                raise MeasureError(f"{name} gave fewer than two pulses")
            widths.append(np.mean(pairs))
    except MeasureError as error:
        raise SimulationError(f"pfd: {error}") from None
    return float(np.mean(widths)), widths


def lockdet_delay(setup, overlap):
    """The lock detector's delay D behind ref: the static phase error at which sample sets, plus the overlap.

    The error is found by bisection inside one deck, from 0.2 to 2.6 ns of reference lead, to
    about 75 ps; the second reference cycle is judged. Returns None where the netlist has no lock detector.
    """
    if "lockdet" not in setup.ports:
        return None
    body = f"""
.param lead=1n
{DRIVERS}
Vdd vdd 0 {{vdd}}
Vref_src ref_src 0 pulse(0 {{vdd}} {{3n-lead}} 100p 100p 7.9n 16n)
Vdiv_src div_src 0 pulse(0 {{vdd}} 3n 100p 100p 7.9n 16n)
Xr1 ref_n ref_src vdd 0 sg13g2_inv_1
Xr2 ref ref_n vdd 0 sg13g2_inv_4
Xd1 div_n div_src vdd 0 sg13g2_inv_1
Xd2 div div_n vdd 0 sg13g2_inv_4
{static_bits("Len", ["en"], [1])}
{instance(setup, "pfd", "pfd", {"ref": "ref", "div": "div", "en": "en", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"})}
{instance(setup, "lockdet", "lockdet", {"ref": "ref", "div": "div", "up": "up", "dn": "dn", "sample": "sample", "vdd": "vdd", "vss": "0"})}
Csample sample 0 20f
.control
option method=trap
let low = 0.2n
let high = 2.6n
let tries = 0
while tries < 7
  if tries = 0
    let lead_now = low
  end
  if tries = 1
    let lead_now = high
  end
  if tries > 1
    let lead_now = (low + high) / 2
  end
  alterparam lead=$&lead_now
  reset
  option klu
  tran 20p 31n 0 20p
  meas tran level avg v(sample) from=23n to=30n > /dev/null
  let sampled_now = level gt {setup.vdd / 2:.4f}
  echo "sampled $&tries $&lead_now $&sampled_now"
  if tries > 1
    if sampled_now
      let high = lead_now
    else
      let low = lead_now
    end
  end
  let tries = tries + 1
  destroy all
end
echo "threshold $&low $&high"
.endc
"""
    _, log = run_deck(setup, "lockdet", body, minutes=6)
    rows = results(log, "sampled")
    bounds = results(log, "threshold")
    if len(rows) != 7 or len(bounds) != 1:
        raise SimulationError("lockdet: the bisection did not finish")
    if rows[0][2] or not rows[1][2]:
        raise SimulationError("lockdet: sample must be clear at 0.2 ns of lead and set at 2.6 ns")
    return float(np.mean(bounds[0]) + overlap)


# oscillator noise

KICKS = 20
KICK_SPACING = 6
KICK_CHARGE = 50e-15
NOISE_PHASES = 12


def isf(setup, band, vctrl, frequency):
    """Impulse sensitivity from small charge kicks in one transient at 200 steps a cycle.

    The kicks step through the cycle, one every KICK_SPACING periods, so the amplitude recovers
    between them. One quiet cycle after the last kick gives the bias points for the noise runs.
    """
    period = 1 / frequency
    start = SETTLE
    kicks = start + np.arange(KICKS) * KICK_SPACING * period + np.arange(KICKS) / KICKS * period
    stop = kicks[-1] + (KICK_SPACING + 3) * period
    width, edge = 20e-12, 5e-12
    amplitude = KICK_CHARGE / (width + edge)
    corners = [(0.0, 0.0)]
    for kick in kicks:
        corners += [(kick, 0.0), (kick + edge, amplitude), (kick + edge + width, amplitude), (kick + 2 * edge + width, 0.0)]
    pwl = " ".join(f"{time:.6e} {value:.6e}" for time, value in corners)
    body = f"""
.param band={band}
{oscillator_core(setup, buffers=False)}
Vctrl vctrl 0 {vctrl:.6f}
Istart lp ln pulse(0 200u 0.1n 10p 10p 200p 1)
Ikick ln lp pwl({pwl})
.control
option method=trap
set wr_singlescale
set wr_vecnames
option klu
tran 1p {stop:.6e} 0 2.5p
wrdata isf v(lp) v(ln)
.endc
"""
    folder, _ = run_deck(setup, "isf", body, minutes=10)
    from benches.measure.waves import MeasureError, column, crossings, read

    try:
        time, columns = read(folder / "isf")
    except MeasureError as error:
        raise SimulationError(f"isf: {error}") from None
    difference = column(columns, "lp") - column(columns, "ln")
    keep = time > start - 8 * period
    rising = crossings(time[keep], difference[keep], 0.0)
    try:
        phase, sensitivity, measured_period = budget.isf_from_kicks(rising, kicks, KICK_CHARGE)
    except budget.BudgetError as error:
        raise SimulationError(f"isf: {error}") from None

    # take the bias points from the quiet cycle after the last kick's recovery
    quiet = rising[rising > kicks[-1] + (KICK_SPACING - 1) * period]
    if quiet.size < 2:
        raise SimulationError("isf: no quiet cycle after the last kick")
    times = quiet[0] + np.arange(NOISE_PHASES) / NOISE_PHASES * (quiet[1] - quiet[0])
    bias_points = [(float(np.interp(t, time, column(columns, "lp"))), float(np.interp(t, time, column(columns, "ln")))) for t in times]
    return {
        "phase": phase, "sensitivity": sensitivity, "period": measured_period,
        "noise_phase": 2 * np.pi * np.arange(NOISE_PHASES) / NOISE_PHASES, "bias_points": bias_points,
    }


def tank_noise(setup, band, vctrl, bias_points, carrier):
    """Differential noise current into the tank at each bias point of the cycle, by device group.

    lp and ln are held at the cycle's voltages through noiseless 1 ohm resistors, so the voltage
    between them is the short-circuit noise current times 2 ohm. The coil is left out because it
    shorts the held nodes at dc; its own noise is found alone at the carrier.
    """
    table = control_vectors({"plus": [point[0] for point in bias_points], "minus": [point[1] for point in bias_points]})
    high = f"{carrier:.6e}"
    body = f"""
.param band={band} vlp=0.6 vln=0.6
{oscillator_core(setup, buffers=False, coil=False)}
Vctrl vctrl 0 {vctrl:.6f}
Vlp lp_hold 0 {{vlp}} ac 1
Vln ln_hold 0 {{vln}}
Rlp lp_hold lp 1 noisy=0
Rln ln_hold ln 1 noisy=0

* the coil alone, its nodes held the same way
Xcoil_alone cp cn 0 coil_pi
Rcp cp 0 1 noisy=0
Rcn cn 0 1 noisy=0
Vcoil_in cq 0 0 ac 1
Rcq cq 0 1

.control
set wr_vecnames
{table}
foreach job {' '.join(str(index) for index in range(len(bias_points)))}
  let plus_now = plus[$job]
  let minus_now = minus[$job]
  alterparam vlp=$&plus_now
  alterparam vln=$&minus_now
  reset
  noise v(lp,ln) Vlp dec 3 5e3 62e6 1
  setplot noise1
  wrdata tank_low$job all
  destroy all
  noise v(lp,ln) Vlp lin 2 {high} {float(high) * 1.05:.6e} 1
  setplot noise1
  wrdata tank_high$job all
  destroy all
  echo "tank $job"
end
noise v(cp,cn) Vcoil_in lin 2 {high} {float(high) * 1.05:.6e} 1
setplot noise1
wrdata coil all
.endc
"""
    folder, log = run_deck(setup, "tank_noise", body, minutes=10)
    if len(results(log, "tank")) != len(bias_points):
        raise SimulationError("tank_noise: not every bias point ran")
    groups = {"bias": ".xbias."}
    white = {"oscillator": [], "bias": []}
    baseband = {}
    for index in range(len(bias_points)):
        low_frequency, low = noise_devices(folder / f"tank_low{index}")
        _, top = noise_devices(folder / f"tank_high{index}")
        level = {name: 0.0 for name in white}
        for device, density in top.items():
            # the held nodes turn the 2 ohm voltage density into current: divide by 4
            level[group_of(device, groups, "oscillator")] += float(density[0]) / 4
            excess = np.maximum(low[device] / 4 - float(density[0]) / 4, 0.0)
            baseband.setdefault(device, []).append(excess)
        for name in white:
            white[name].append(level[name])

    # keep the devices whose baseband noise matters, each with its own spectrum at every phase
    flicker = {"oscillator": [], "bias": []}
    largest = max(float(np.max(values)) for values in baseband.values())
    for device, values in baseband.items():
        if float(np.max(values)) > 1e-6 * largest:
            flicker[group_of(device, groups, "oscillator")].append([budget.Spectrum(low_frequency, each) for each in values])
    _, coil = noise_groups(folder / "coil", {}, "coil")
    white["coil"] = [float(coil["coil"][0]) / 4] * len(bias_points)
    flicker["coil"] = []
    return white, flicker


# buffer edge noise

def buffer_noise(setup, common_mode, amplitude, carrier):
    """Edge jitter of clkbuf and divbuf, estimated from .noise at the dc bias point.

    Both buffers couple their inputs and their last stages by capacitors, so no dc input holds
    them at their switching point. Their output noise, integrated over frequency and referred to
    the input by the gain at the carrier, is taken as the input noise at an edge, and the tank's
    differential slew at its crossing turns it into time. Both buffers carry their next stage as
    load.
    """
    found = {}
    for name, output, nets, load in (
        ("clkbuf", "clk", {"out": "clk", "ibuf": "ibuf"}, "XCload clk 0 cap_cmim w=9.9e-6 l=9.9e-6 m=1\nRidiv vdd idiv 5k"),
        ("divbuf", "vin_div", {"out": "vin_div", "idiv": "idiv", "ckp": "ckp", "ckn": "ckn", "nbias": "nbias"},
         # the prescaler's dynamic nodes have no dc path, so a kit inverter stands in for its input
         "Xprescaler_load vin_div_n vin_div vdd 0 sg13g2_inv_4\nVdata data 0 0\nRibuf vdd ibuf 5k\n"
         + instance(setup, "retime", "retime", {"d": "data", "pre": "0", "clk": "vin_div", "ckp": "ckp", "ckn": "ckn",
                                                "nbias": "nbias", "q": "q", "copy": "q_copy", "vdd": "vdd", "vss": "0"})),
    ):
        body = f"""
{DRIVERS}
Vdd vdd 0 {{vdd}}
{static_bits("Len", ["en", "presel1", "presel0"], [1, 0, 0])}
{instance(setup, "bias", "bias", {"en": "en", "presel1": "presel1", "presel0": "presel0", "iref_cp": "iref_cp",
                                   "vtail": "vtail", "ibuf": "ibuf", "idiv": "idiv", "vtemp": "vtemp", "vpre": "vpre",
                                   "vth": "vth", "vdd": "vdd", "vss": "0"})}
Riref vdd iref_cp 2k
Rtail vdd vtail 3k
Rpre vpre 0 1e9

* a differential input about the tank's common mode
Vcm cm 0 {common_mode:.6f}
Vd d 0 0 ac 1
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
{instance(setup, name, name, {"inp": "inp", "inn": "inn", "en": "en", "vdd": "vdd", "vss": "0", "ibuf": "ibuf", "idiv": "idiv"} | nets)}
{load}

.control
set wr_vecnames
set wr_singlescale
ac lin 1 {carrier:.6e} {carrier:.6e}
let gain = abs(v({output}))
echo "gain $&gain"
noise v({output}) Vd dec 10 1e5 1e11
setplot noise1
wrdata {name}_noise onoise_spectrum
.endc
"""
        folder, log = run_deck(setup, f"{name}_noise", body, minutes=3)
        rows = results(log, "gain")
        if len(rows) != 1 or not rows[0][0] > 0:
            raise SimulationError(f"{name}_noise: no gain at the carrier")
        gain = float(rows[0][0])
        from benches.measure.waves import MeasureError, read

        try:
            frequency, columns = read(folder / f"{name}_noise")
        except MeasureError as error:
            raise SimulationError(f"{name}_noise: {error}") from None
        sigma_v = math.sqrt(float(np.trapezoid(columns["onoise_spectrum"] ** 2, frequency)))
        slew = 2 * math.pi * carrier * amplitude
        found[name] = sigma_v / gain / slew
        print(f"  {name}: gain {gain:.1f} at the carrier, input noise {sigma_v / gain * 1e6:.1f} uV rms, "
              f"edge jitter {found[name] * 1e15:.1f} fs rms (estimate)", flush=True)
    return found


# lock point against the supply

REFERENCE_EDGE = 100e-12
# A 50 ohm pad driver with a swing fixed at the nominal supply stands in for the SoC's clock.
REFERENCE_SOURCE = 50.0
PATH_FIRST_EDGE = 4e-9
PATH_EDGES = 3
PATH_MAX_STEP = 5e-12
PFD_OFFSETS = (-25e-12, 25e-12)
PFD_FIRST_EDGE = 2e-9
PFD_CYCLES = 2
PFD_MAX_STEP = 5e-12


def bias_lines(setup):
    """The bias cell with its unused outputs loaded as in the oscillator deck."""
    return "\n".join([
        static_bits("Lbias", ["en", "presel1", "presel0"], [1, 0, 0]),
        instance(setup, "bias", "bias", {"en": "en", "presel1": "presel1", "presel0": "presel0", "iref_cp": "iref_cp",
                                         "vtail": "vtail", "ibuf": "ibuf", "idiv": "idiv", "vtemp": "vtemp",
                                         "vpre": "vpre", "vth": "vth", "vdd": "vdd", "vss": "0"}),
        "Riref vdd iref_cp 2k\nRtail vdd vtail 3k\nRibuf vdd ibuf 5k\nRpre vpre 0 1e9",
    ])


def path_core(setup, tank, step, shunt=CHAIN_SHUNT):
    """Both paths to the PFD: divbuf from a tank stand-in through the prescaler and retime, and
    refbuf from a clean reference, each output into its own loads as at the top level."""
    for cell in ("refbuf", "pfd", "lockdet"):
        if cell not in setup.ports:
            raise SimulationError(f"cell {cell} is not in {setup.netlist}")
    if not has_port(setup, "bias", "vth"):
        raise SimulationError("the bias cell has no vth for refbuf")
    amplitude, common = tank
    period = 1 / FREF
    high = period / 2 - REFERENCE_EDGE
    return "\n".join([
        DRIVERS,
        f"Vdd vdd 0 {setup.vdd + step:.6g}",
        bias_lines(setup),

        "* tank stand-in at N = 32, each side through 50 ohm of rppd",
        f"Vtankp tank_sp 0 sin({common:.6g} {amplitude / 2:.6g} {32 * FREF:.6g} 0 0 0)",
        f"Vtankn tank_sn 0 sin({common:.6g} {amplitude / 2:.6g} {32 * FREF:.6g} 0 0 180)",
        "Xrtankp tank_sp lp 0 rppd w=4e-6 l=0.5e-6 b=0 m=1",
        "Xrtankn tank_sn ln 0 rppd w=4e-6 l=0.5e-6 b=0 m=1",
        instance(setup, "divbuf", "divbuf", {"inp": "lp", "inn": "ln", "out": "vin_div", "ckp": "ckp", "ckn": "ckn",
                                             "nbias": "nbias", "idiv": "idiv", "en": "en", "vdd": "vdd", "vss": "0"}),

        "* divider path, retime's data toggling every 1.1 ns in place of pcounter",
        f".option {shunt}",
        instance(setup, "prescaler", "prescaler", {"in": "vin_div", "mc": "0", "out": "pre", "vdd": "vdd", "vss": "0"}),
        f"Vdata data_n 0 pulse(0 {setup.vdd:.6g} 2n 50p 50p 1.05n 2.2n)",
        "Xdata data data_n vdd 0 sg13g2_inv_1",
        instance(setup, "retime", "retime", {"d": "data", "pre": "pre", "clk": "vin_div", "ckp": "ckp", "ckn": "ckn",
                                             "nbias": "nbias", "q": "div_pfd", "copy": "div", "vdd": "vdd", "vss": "0"}),

        "* reference path",
        f"Vref_src ref_src 0 pulse(0 {setup.vdd:.6g} {PATH_FIRST_EDGE:.6g} {REFERENCE_EDGE:.6g} {REFERENCE_EDGE:.6g} "
        f"{high:.6g} {period:.6g})",
        f"Rref_src ref_src ref {REFERENCE_SOURCE:g}",
        instance(setup, "refbuf", "refbuf", {"ref": "ref", "vth": "vth", "nbias": "nbias", "en": "en", "out": "ref_pfd",
                                             "copy": "ref_copy", "vdd": "vdd", "vss": "0"}),

        "* loads: the PFD and lockdet, and the logic's input on div",
        instance(setup, "pfd", "pfd", {"ref": "ref_pfd", "div": "div_pfd", "en": "en", "up": "up", "upb": "upb",
                                       "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"}),
        instance(setup, "lockdet", "lockdet", {"ref": "ref_copy", "div": "div", "up": "up", "dn": "dn",
                                               "sample": "sample", "vdd": "vdd", "vss": "0"}),
        "Csample sample 0 20f",
        "Xlogic_load div_n div vdd 0 sg13g2_inv_1",
    ])


def path_delays(setup, name, tank, step):
    """Delays (s) of the div edge behind the tank and of refbuf's edge behind the reference, supply at vdd + step.

    The prescaler and retime are held at an operating point found with START_SHUNT, as in the
    oscillator's chain deck.
    """
    start = f"""
{path_core(setup, tank, step, shunt=START_SHUNT)}
.control
option temp={setup.temp:g}
op
wrnodev start.txt
.endc
"""
    folder, _ = run_deck(setup, f"{name}_start", start, minutes=3)
    stop = PATH_FIRST_EDGE + (PATH_EDGES - 1) / FREF + 2e-9
    body = f"""
{path_core(setup, tank, step)}
{held_nodes(folder / "start.txt", HELD_CELLS)}
.control
option method=trap
option temp={setup.temp:g}
set wr_singlescale
set wr_vecnames
option klu
tran 1p {stop:.6g} 0 {PATH_MAX_STEP:.6g}
wrdata paths v(tank_sp) v(tank_sn) v(vin_div) v(div_pfd) v(ref_src) v(ref_pfd)
.endc
"""
    folder, _ = run_deck(setup, name, body, minutes=15)
    from benches.measure import lockpoint
    from benches.measure.waves import column, crossings, edges, read

    vdd = setup.vdd + step
    try:
        time, columns = read(folder / "paths")
        if time[-1] < 0.99 * stop:
            raise MeasureError(f"the transient stopped at {time[-1] * 1e9:.3f} ns")
        tank = crossings(time, column(columns, "tank_sp") - column(columns, "tank_sn"), 0.0)
        clock_edges = edges(time, column(columns, "vin_div"), vdd)
        divider = retime_delay(tank, clock_edges, time, column(columns, "div_pfd"), vdd, 1 / (32 * FREF))
        source = column(columns, "ref_src")
        sources = np.concatenate([edges(time, source, setup.vdd, True), edges(time, source, setup.vdd, False)])
        reference = lockpoint.following_delay(sources, edges(time, column(columns, "ref_pfd"), vdd, True), 1 / FREF)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    print(f"  {name}: div {divider * 1e12:.2f} ps behind the tank, ref {reference * 1e12:.2f} ps behind its source", flush=True)
    return {"divider": divider, "reference": reference}


def lock_tasks(setup, vlock, tank):
    """The lock point's runs at both supplies: the PFD's first, then both paths where refbuf is built."""
    tasks = [lambda: pfd_zero(setup, "lock_pfd_plus", vlock, SUPPLY_STEP),
             lambda: pfd_zero(setup, "lock_pfd_minus", vlock, -SUPPLY_STEP)]
    if "refbuf" in setup.ports:
        tasks += [lambda: path_delays(setup, "lock_path_plus", tank, SUPPLY_STEP),
                  lambda: path_delays(setup, "lock_path_minus", tank, -SUPPLY_STEP)]
    return tasks


def lock_slopes(tuned, found):
    """The lock point's slope by part from the runs of lock_tasks; the path's stays nan without refbuf."""
    from benches.measure import lockpoint

    try:
        tuned.pfd_sensitivity = lockpoint.pfd_sensitivity(found[:2], SUPPLY_STEP)
        if len(found) == 4:
            plus, minus = found[2:]
            tuned.path_sensitivity = lockpoint.path_sensitivity(
                (plus["divider"], minus["divider"]), (plus["reference"], minus["reference"]), SUPPLY_STEP)
            tuned.lock_sensitivity = tuned.path_sensitivity + tuned.pfd_sensitivity
    except MeasureError as error:
        raise SimulationError(f"lock point: {error}") from None


def pfd_zero(setup, name, vlock, step):
    """Offset (s) of the div edge after the reference edge at which the pump's net charge per
    reference cycle is zero, supply at vdd + step.

    pfd, cp and lf are on transistors with the pump's output held at the lock voltage; a few
    offsets are run and the charge is interpolated to zero.
    """
    period = 1 / FREF
    high = period / 2 - REFERENCE_EDGE
    counted = PFD_FIRST_EDGE + 1.5 * period
    stop = counted + PFD_CYCLES * period + 1e-9
    jobs = range(len(PFD_OFFSETS))
    body = f"""
.param offset=0
{DRIVERS}
Vdd vdd 0 {setup.vdd + step:.6g}

* both edges through alike kit inverters, whose delays cancel
Vref_src ref_src 0 pulse(0 {setup.vdd:.6g} {PFD_FIRST_EDGE:.6g} {REFERENCE_EDGE:.6g} {REFERENCE_EDGE:.6g} {high:.6g} {period:.6g})
Vdiv_src div_src 0 pulse(0 {setup.vdd:.6g} {{{PFD_FIRST_EDGE:.6g}+offset}} {REFERENCE_EDGE:.6g} {REFERENCE_EDGE:.6g} {high:.6g} {period:.6g})
Xr1 ref_n ref_src vdd 0 sg13g2_inv_1
Xr2 ref ref_n vdd 0 sg13g2_inv_4
Xd1 div_n div_src vdd 0 sg13g2_inv_1
Xd2 div div_n vdd 0 sg13g2_inv_4
{static_bits("Lpfd", ["en", "preset"], [1, 0])}
{instance(setup, "pfd", "pfd", {"ref": "ref", "div": "div", "en": "en", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"})}

* the detector's up drives the pump's down switches, as at the top level
{pump_copy(setup, "lock", "mid", switches={"up": "dn", "upb": "dnb", "dn": "up", "dnb": "upb"})}
{instance(setup, "lf", "lf", {"in": "pump", "vctrl": "vctrl", "mid": "mid", "preset": "preset", "vpre": "vpre", "vdd": "vdd", "vss": "0"})}
Vpre vpre 0 {setup.vdd / 2:.6g}
Vmeter out_lock pump 0
Vlock pump 0 {vlock:.6g}

.control
option method=trap
option temp={setup.temp:g}
set wr_singlescale
set wr_vecnames
{control_vectors({"offsets": list(PFD_OFFSETS)})}
foreach job {' '.join(str(job) for job in jobs)}
  let offset_now = offsets[$job]
  alterparam offset=$&offset_now
  reset
  option klu
  tran 1p {stop:.6g} 0 {PFD_MAX_STEP:.6g}
  wrdata charge$job i(vmeter)
  echo "offset $job"
  destroy all
end
.endc
"""
    folder, log = run_deck(setup, name, body, minutes=10, judge=False)
    from benches.measure import lockpoint
    from benches.measure.waves import column, read

    if len(results(log, "offset")) != len(PFD_OFFSETS):
        raise SimulationError(f"{name}: {len(results(log, 'offset'))} of {len(PFD_OFFSETS)} offsets ran; see {folder}/run.log")
    try:
        charges = []
        for job in jobs:
            time, columns = read(folder / f"charge{job}")
            charges.append(lockpoint.cycle_charge(time, column(columns, "i(vmeter)"), counted, period, PFD_CYCLES))
        zero = lockpoint.zero_offset(PFD_OFFSETS, charges, 200e-6 * (PUMP_CODE + 1))
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    print(f"  {name}: charge {', '.join(f'{charge * 1e15:.2f}' for charge in charges)} fC a cycle, "
          f"zero at {zero * 1e12:.2f} ps", flush=True)
    return zero


# supply ripple at the lock point

RIPPLE_AMPLITUDE = 24e-3
RIPPLE_FREQUENCY = 1.5e6
RIPPLE_EDGE = 100e-12
# The oscillator starts and its bias settles before the first edge, at RIPPLE_START. The slowest
# bias nodes reach their periodic state over the first ripple period, and the last is read.
RIPPLE_START = 300e-9
RIPPLE_PERIODS = 2
RIPPLE_SAMPLES = 128
RIPPLE_MAX_STEP = 10e-12


def ripple_source(vdd):
    """The supply at its low level until RIPPLE_START, then the square ripple, each rising edge
    centred on RIPPLE_START plus a whole number of periods, so that every edge is a whole step."""
    period, half, edge = 1 / RIPPLE_FREQUENCY, RIPPLE_AMPLITUDE / 2, RIPPLE_EDGE
    points = [(0.0, vdd - half), (RIPPLE_START - edge / 2, vdd - half)]
    for index in range(RIPPLE_PERIODS + 1):
        rise = RIPPLE_START + index * period
        fall = rise + period / 2
        points += [(rise + edge / 2, vdd + half), (fall - edge / 2, vdd + half),
                   (fall + edge / 2, vdd - half), (rise + period - edge / 2, vdd - half)]
    return "pwl(" + " ".join(f"{time:.9g} {volt:.6g}" for time, volt in points) + ")"


def ripple_run(setup, band, vctrl, name="ripple"):
    """The oscillator at a lock point with the square ripple on every block's supply.

    The blocks are wired as in the loop, vctrl coming through the filter cell from a source on its
    pump node with preset low. Returns the tank's output timing and clkbuf's delay over the last
    ripple period on a uniform grid from its rising edge, the same over the period before, the
    pushing over the last period's halves and the mean frequency.
    """
    from benches.measure import ripple
    from benches.measure.waves import column, crossings, edges, read

    held = chain_start(setup, name, Point(band, vctrl, supply_step=-RIPPLE_AMPLITUDE / 2))
    period = 1 / RIPPLE_FREQUENCY
    stop = RIPPLE_START + RIPPLE_PERIODS * period + 2e-9
    body = f"""
.param band={band} vc={vctrl:.6g} dvdd=0
{oscillator_core(setup, chain=True, source=ripple_source(setup.vdd))}
{held}
{static_bits("Lpreset", ["preset"], [0])}
Vctrl vctrl_pump 0 {vctrl:.6g}
{instance(setup, "lf", "lf", {"in": "vctrl_pump", "vctrl": "vctrl", "mid": "mid", "preset": "preset", "vpre": "vpre",
                              "vdd": "vdd", "vss": "0"})}
Ikick lp ln pulse(0 200u 0.1n 10p 10p 200p 1)

.control
option method=trap
option temp={setup.temp:g}
set wr_singlescale
set wr_vecnames
save v(lp) v(ln) v(clk) v(vdd)
option klu
tran 1p {stop:.6g} 0 {RIPPLE_MAX_STEP:.6g}
wrdata ripple v(lp) v(ln) v(clk) v(vdd)
.endc
"""
    folder, _ = run_deck(setup, name, body, minutes=60)
    try:
        time, columns = read(folder / "ripple")
        if time[-1] < stop - 1e-9:
            raise MeasureError(f"the transient stopped at {time[-1] * 1e9:.3f} ns")
        tank = crossings(time, column(columns, "lp") - column(columns, "ln"), 0.0)
        # clk switches about its own rail, so its edges are taken at half the rippled supply
        clock_edges = edges(time, column(columns, "clk") - column(columns, "vdd") / 2 + setup.vdd / 2, setup.vdd)
        last = RIPPLE_START + (RIPPLE_PERIODS - 1) * period
        found = {"pushing": ripple.half_pushing(tank, last, period, RIPPLE_AMPLITUDE, time)}
        for key, start in (("earlier", last - period), ("last", last)):
            timing, frequency = ripple.tank_timing(tank, start, period, RIPPLE_SAMPLES, time)
            found[key] = {"tank": timing, "clkbuf": ripple.buffer_timing(tank, clock_edges, start, period, RIPPLE_SAMPLES),
                          "frequency": frequency}
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    print(f"  {name}: {found['last']['frequency'] / 1e9:.5f} GHz, {found['pushing'] / 1e6:.2f} MHz/V over the halves, "
          f"tank {np.ptp(found['last']['tank']) * 1e12:.2f} ps pp open loop, "
          f"clkbuf {np.ptp(found['last']['clkbuf']) * 1e12:.2f} ps pp", flush=True)
    return found


# tuning curves

CURVE_POINTS = 5
BASIS_BANDS = (0, 1, 2, 4, 8, 15)
SUPPLY_STEP = 12e-3
VCTRL_STEP = 20e-3
TEMPERATURE_ENDS = (-40.0, 125.0)


class BankModel:
    """1/f^2 of every band as a varactor term at each curve voltage plus one term per bank bit.

    The tank is an LC, so its 1/f^2 is L times the sum of the capacitances; each bank bit adds
    its own, and the varactors add the same at a given vctrl in every band.
    """

    def __init__(self, volts):
        self.volts = np.asarray(volts, dtype=float)
        self.varactor = None
        self.bits = None
        self.residual = None

    def _column(self, volt):
        matches = np.nonzero(np.isclose(self.volts, volt, atol=1e-6))[0]
        return int(matches[0]) if matches.size else None

    def fit(self, measured):
        """measured: (band, vctrl, frequency) on the curve voltages; returns the largest miss (Hz)."""
        rows, values = [], []
        for band, volt, frequency in measured:
            column = self._column(volt)
            if column is None:
                continue
            row = np.zeros(self.volts.size + 4)
            row[column] = 1.0
            row[self.volts.size:] = [(band >> bit) & 1 for bit in range(4)]
            rows.append(row)
            values.append(1 / frequency**2)
        design = np.array(rows)
        used = np.any(design[:, : self.volts.size] != 0, axis=0)
        if np.linalg.matrix_rank(design[:, np.concatenate([used, [True] * 4])]) < np.count_nonzero(used) + 4:
            raise SimulationError("the bank fit lacks a band for some bit or a point at some voltage")
        solution, *_ = np.linalg.lstsq(design, np.array(values), rcond=None)
        self.varactor = np.where(used, solution[: self.volts.size], np.nan)
        self.bits = solution[self.volts.size:]
        # fill voltages without a point from their neighbours
        known = ~np.isnan(self.varactor)
        self.varactor = np.interp(self.volts, self.volts[known], self.varactor[known])
        misses = [abs(self.frequency(band, volt) - frequency) for band, volt, frequency in measured if self._column(volt) is not None]
        self.residual = float(max(misses))
        return self.residual

    def frequency(self, band, volt):
        bank = sum(self.bits[bit] * ((band >> bit) & 1) for bit in range(4))
        return float(1 / math.sqrt(np.interp(volt, self.volts, self.varactor) + bank))

    def curve(self, band):
        return np.array([self.frequency(band, volt) for volt in self.volts])


@dataclass
class Tuning:
    volts: np.ndarray
    curves: np.ndarray
    measured_bands: list
    residual: float
    drift: dict
    lock_vctrl: float
    lock_band: int
    pushing: float
    cvctrl: float
    clkbuf_sensitivity: float
    divider_sensitivity: float
    divider_delay: float
    clkbuf_delay: float
    amplitude: float
    common_mode: float
    frequency: float
    settling: float
    settle_gap: float
    settle_time: float
    estimated: list = field(default_factory=list)
    path_sensitivity: float = math.nan
    pfd_sensitivity: float = math.nan
    lock_sensitivity: float = math.nan
    ripple: dict = None


def search_frequency(curves, volts, levels, drift=None):
    """The search's view of the bands: frequency at each preset level, shifted by a drift per band."""
    def frequency_at(band, level):
        shift = drift(band) if drift else 0.0
        return float(np.interp(levels[level], volts, curves[band])) + shift
    return frequency_at


def settling(reference):
    """The time constant that carries a point's counted frequency to its settled one.

    The long reference point gives the gap between its count at 30 ns and its frequency at the
    end of the run; the gap over its drift rate at the count is the time constant. Every point is
    then moved by its own drift rate times that constant.
    """
    gap = reference["settled"] - reference["frequency"]
    if abs(gap) < 0.2e6:
        return 0.0, gap
    tau = gap / reference["drift"] if reference["drift"] else math.inf
    if not 0 < tau < LONG_STOP:
        raise SimulationError(f"the oscillator moves {gap / 1e6:.2f} MHz after the count but not as one time constant "
                              f"({tau * 1e9:.0f} ns); the count needs a later start")
    return tau, gap


def settle_all(found, tau):
    for result in found:
        result["counted"] = result["frequency"]
        result["frequency"] = result["frequency"] + tau * result["drift"]
    return found


def basis_points(setup):
    """The basis bands at mid-window, one of them long enough to settle."""
    low, high = setup.window
    middle = np.linspace(low, high, CURVE_POINTS)[CURVE_POINTS // 2]
    return [Point(band, middle, long=band == 8) for band in BASIS_BANDS]


def band_curves(bank, measured, fine_bands, volts):
    """Every band's curve from the bank fit, with the measured points of the chosen bands in place.

    A chosen band's curve point that was not run is carried on in a straight line from its two
    nearest measured points, so that its curve keeps one crossing of each target.
    """
    residual = bank.fit(measured)
    curves = np.array([bank.curve(band) for band in range(16)])
    for band in fine_bands:
        found = {int(np.argmin(np.abs(volts - volt))): frequency for band_now, volt, frequency in measured if band_now == band}
        for column, frequency in found.items():
            curves[band, column] = frequency
        known = sorted(found)
        for column in range(volts.size):
            if column in found or len(known) < 2:
                continue
            pair = known[:2] if column < known[0] else known[-2:]
            share = (volts[column] - volts[pair[0]]) / (volts[pair[1]] - volts[pair[0]])
            curves[band, column] = found[pair[0]] + share * (found[pair[1]] - found[pair[0]])
    return curves, residual


def lock_voltage(volts, curve):
    """Where N = 32 locks on a curve, or nan where it cannot."""
    try:
        return search.lock_point(volts, curve, 32 * FREF)
    except search.SearchError:
        return math.nan


def unmeasured(measured, fine_bands, volts):
    """The chosen bands' curve points that were carried on, not run, as (band, vctrl)."""
    run = {(band, round(float(volt), 6)) for band, volt, _ in measured}
    return [(band, float(volt)) for band in fine_bands for volt in volts if (band, round(float(volt), 6)) not in run]


def window_ends(volts, places, fine_bands, levels):
    """The window-end points of the chosen bands that the loop figures read, as (band, column).

    A lock point's gain comes from a parabola through the three nearest curve points, and its
    voltage from the two around it; the search reads the far end of the window only at band 0 or
    15. Returns None where every end is needed: a lock in a band that was not run, a band error,
    or a mid level outside the inner points.
    """
    last = volts.size - 1
    if not volts[1] <= levels["mid"] <= volts[last - 1]:
        return None
    wanted = set()
    for place in places:
        band, vctrl = place["band"], place["vctrl"]
        if place["band_error"] or band not in fine_bands:
            return None
        if vctrl is None:
            wanted |= {(band, 0), (band, last)}
            continue
        nearest = int(np.clip(np.searchsorted(volts, vctrl), 1, last - 1))
        wanted |= {(band, column) for column in (nearest - 1, nearest + 1) if column in (0, last)}
    for band in fine_bands:
        if band == 0:
            wanted.add((band, last))
        if band == 15:
            wanted.add((band, 0))
    return wanted


def tuning(setup, levels, basis, loop_only=False, jobs=1):
    """Tuning curves of every band, fine where the search lands and fitted elsewhere.

    With loop_only, the supply steps and the divider chain, which only the ripple budget uses, are
    left out, and the chosen bands run at the window's ends only where a lock point reads them.
    """
    low, high = setup.window
    volts = np.linspace(low, high, CURVE_POINTS)
    middle = volts[CURVE_POINTS // 2]

    # settle the basis counts and fit the bank
    basis, found = basis
    tau, gap = settling(found[BASIS_BANDS.index(8)])
    print(f"  settling: {gap / 1e6:.2f} MHz after the count, time constant {tau * 1e9:.0f} ns", flush=True)
    found = settle_all(found, tau)
    reference = found[BASIS_BANDS.index(8)]
    measured = [(point.band, point.vctrl, result["frequency"]) for point, result in zip(basis, found)]
    bank = BankModel(volts)
    bank.fit(measured)
    first = np.array([bank.curve(band) for band in range(16)])
    chosen = {ratio: search.search(search_frequency(first, volts, levels), ratio)[0] for ratio in (31, 32)}
    print(f"  search on the basis fit: band {chosen[32]} at N = 32, band {chosen[31]} at N = 31", flush=True)

    # run the chosen bands across the window and at the other temperatures
    fine_bands = sorted(set(chosen.values()))
    have = {(band, round(volt, 6)) for band, volt, _ in measured}
    spanned = volts[1:-1] if loop_only else volts
    fine = [Point(band, float(volt)) for band in fine_bands for volt in spanned if (band, round(float(volt), 6)) not in have]
    ends = [temp for temp in TEMPERATURE_ENDS if abs(temp - setup.temp) > 1]
    heat = [Point(band, middle, temp=temp) for temp in ends for band in fine_bands]
    results_fine = settle_all(oscillator_points(setup, "tuning_fine", fine + heat, minutes=20, jobs=jobs), tau)
    measured += [(point.band, point.vctrl, result["frequency"]) for point, result in zip(fine, results_fine[: len(fine)])]

    # drift of the chosen bands between this temperature and each end
    at_middle = {band_now: frequency for band_now, volt, frequency in measured if abs(volt - middle) < 1e-6}
    drift = {}
    for temp in ends:
        drift[temp] = {point.band: result["frequency"] - at_middle[point.band]
                       for point, result in zip(heat, results_fine[len(fine):]) if point.temp == temp}

    # find the window ends that the lock points read
    curves, residual = band_curves(bank, measured, fine_bands, volts)

    def ends_to_run():
        if not loop_only:
            return []
        wanted = window_ends(volts, lock_places(setup, volts, curves, drift, levels), fine_bands, levels)
        if wanted is None:
            wanted = {(band, column) for band in fine_bands for column in (0, volts.size - 1)}
        missing = set(unmeasured(measured, fine_bands, volts))
        return [Point(band, float(volts[column])) for band, column in sorted(wanted) if (band, float(volts[column])) in missing]

    def single(name, point):
        return lambda: oscillator_points(setup, name, [point])[0]

    numbers = iter(range(CURVE_POINTS * 16))

    def end_tasks(points):
        return [single(f"tuning_end{next(numbers)}", point) for point in points]

    def add_ends(points, results):
        measured.extend((point.band, point.vctrl, result["frequency"]) for point, result in zip(points, settle_all(results, tau)))
        return band_curves(bank, measured, fine_bands, volts)

    # the supply ripple, buffer delays and the capacitance at vctrl where N = 32 locks
    band = chosen[32]
    extra = ends_to_run()
    if extra and not volts[1] <= lock_voltage(volts, curves[band]) <= volts[-2]:
        # run the ends first where the N = 32 lock lies beyond the inner points, since the lock
        # runs need its voltage
        curves, residual = add_ends(extra, side_by_side(end_tasks(extra), jobs))
        extra = ends_to_run()
    try:
        lock = round(search.lock_point(volts, curves[band], 32 * FREF), 3)
    except search.SearchError as error:
        raise SimulationError(f"N = 32 cannot lock in band {band}: {error}") from None
    # each point is a deck of its own, the longest first; the chain's two share their start
    around = [Point(band, lock, extend=True), Point(band, lock, vctrl_step=VCTRL_STEP)]
    chained = [Point(band, lock, supply_step=step, extend=True) for step in (SUPPLY_STEP, -SUPPLY_STEP)]
    tasks = [single(f"tuning_lock{index}", point) for index, point in enumerate(around)]
    slopes = [] if loop_only else lock_tasks(setup, lock, (reference["amplitude"], reference["common_mode"]))
    if not loop_only:
        tasks = [lambda: ripple_run(setup, band, lock), lambda: oscillator_points(setup, "tuning_chain", chained, chain=True),
                 *slopes, *tasks]
    tasks += end_tasks(extra)
    ran = side_by_side(tasks, jobs)
    ran, ran_ends = ran[: len(ran) - len(extra)], ran[len(ran) - len(extra):]
    if extra:
        curves, residual = add_ends(extra, ran_ends)

    # run any end that a moved lock point now reads
    while extra := ends_to_run():
        curves, residual = add_ends(extra, side_by_side(end_tasks(extra), jobs))
    print(f"  bank fit: worst miss {residual / 1e6:.2f} MHz over {len(measured)} points", flush=True)

    flat, stepped = settle_all(ran[-2:], tau)
    try:
        cvctrl = charge.step_capacitance(*stepped["charge_waves"], VCTRL_STEP, COUNT_STOP, flat=flat["charge_waves"])
    except MeasureError as error:
        raise SimulationError(f"capacitance at vctrl: {error}") from None
    if not cvctrl < 20e-12:
        raise SimulationError(f"the vctrl step drew {cvctrl * 1e15:.0f} fF; the charge run failed")
    tuned = Tuning(
        volts=volts, curves=curves, measured_bands=fine_bands, residual=residual, drift=drift,
        lock_vctrl=lock, lock_band=band, pushing=math.nan, cvctrl=cvctrl,
        clkbuf_sensitivity=math.nan, divider_sensitivity=math.nan, divider_delay=math.nan, clkbuf_delay=flat["clkbuf_delay"],
        amplitude=flat["amplitude"], common_mode=flat["common_mode"], frequency=flat["frequency"],
        settling=reference["final_drift"], settle_gap=gap, settle_time=tau,
        estimated=unmeasured(measured, fine_bands, volts),
    )
    if loop_only:
        return tuned
    tuned.ripple, (chain_plus, chain_minus) = ran[:2]
    tuned.pushing = tuned.ripple["pushing"]
    clkbuf = tuned.ripple["last"]["clkbuf"]
    half = clkbuf.size // 2
    tuned.clkbuf_sensitivity = (np.mean(clkbuf[:half]) - np.mean(clkbuf[half:])) / RIPPLE_AMPLITUDE
    tuned.divider_sensitivity = (chain_plus["divider_delay"] - chain_minus["divider_delay"]) / (2 * SUPPLY_STEP)
    tuned.divider_delay = (chain_plus["divider_delay"] + chain_minus["divider_delay"]) / 2
    lock_slopes(tuned, ran[2:2 + len(slopes)])
    return tuned


# every block at the corner

@dataclass
class Blocks:
    setup: Setup
    filter: dict
    levels: dict
    pump: dict
    overlap: float
    lockdet: float
    tuning: Tuning
    isf: dict
    tank_white: dict
    tank_flicker: dict
    buffers: dict
    notes: list


def measure(setup, noise=True, loop_only=False, jobs=1):
    """Measure every block that the model needs, at the setup's corner, jobs decks at once.

    With noise off, only what the parameter file needs is measured (about half the time). With
    loop_only, only what the loop equations use: the filter, the preset levels, the pump's
    currents and the tuning curves with the capacitance at vctrl.
    """
    notes = []
    started = clock.time()

    # run the static blocks beside the oscillator's basis bands, the basis decks first
    points = basis_points(setup)
    parts, tasks = shared_tasks(setup, "tuning_basis", points, jobs)
    tasks += [lambda: filter_values(setup), lambda: preset_levels(setup), lambda: pump(setup, noise=not loop_only)]
    if not loop_only:
        tasks += [lambda: pfd_overlap(setup)[0], lambda: lockdet_delay(setup, 0.0)]
    ran = side_by_side(tasks, jobs)
    basis = points, in_order(parts, ran[: len(parts)], len(points))
    filter_, levels, pumped, *timing = ran[len(parts):]
    if not levels["selectable"]:
        low, high = setup.window
        levels["low"], levels["high"] = low, high
        notes.append("the bias cell has no presel: vpre_low and vpre_high are the window ends, not measured")
    overlap, delay = math.nan, math.nan
    if not loop_only:
        overlap, threshold = timing
        if threshold is None:
            delay = overlap + 1e-9
            notes.append("the netlist has no lockdet: lockdet_delay is the overlap plus 1 ns, not measured")
        else:
            delay = threshold + overlap
    tuned = tuning(setup, levels, basis, loop_only, jobs)

    # noise at the lock point, the tank's beside the buffers'
    kicks, white, flicker, buffers = None, None, None, None
    if noise and not loop_only:
        def oscillator_noise():
            found = isf(setup, tuned.lock_band, tuned.lock_vctrl, tuned.frequency)
            return (found, *tank_noise(setup, tuned.lock_band, tuned.lock_vctrl, found["bias_points"], tuned.frequency))
        (kicks, white, flicker), buffers = side_by_side(
            [oscillator_noise, lambda: buffer_noise(setup, tuned.common_mode, tuned.amplitude, tuned.frequency)], jobs)
    print(f"  blocks measured in {clock.time() - started:.0f} s", flush=True)
    return Blocks(setup, filter_, levels, pumped, overlap, delay, tuned, kicks, white, flicker, buffers, notes)


def pump_at(blocks, vctrl):
    """Up and down currents (A) at a control voltage."""
    pumped = blocks.pump
    return float(np.interp(vctrl, pumped["volts"], pumped["up"])), float(np.interp(vctrl, pumped["volts"], pumped["down"]))


def parameters(blocks):
    """The model's parameters at this corner."""
    setup, tuned = blocks.setup, blocks.tuning
    up, down = pump_at(blocks, tuned.lock_vctrl)
    scalars = {
        "fref": FREF, "vdd": setup.vdd, "icp_unit": up / (PUMP_CODE + 1), "icp_mismatch": down / up - 1,
        "icp_leak": float(np.interp(tuned.lock_vctrl, blocks.pump["volts"], blocks.pump["leak"])),
        "overlap": blocks.overlap, "r1": blocks.filter["r1"], "c1": blocks.filter["c1"], "c2": blocks.filter["c2"],
        "r3": blocks.filter["r3"], "c3": blocks.filter["c3_filter"] + tuned.cvctrl,
        "vpre_mid": blocks.levels["mid"], "vpre_low": blocks.levels["low"], "vpre_high": blocks.levels["high"],
        "push": tuned.pushing, "div_delay": tuned.divider_delay, "lockdet_delay": blocks.lockdet,
    }
    return params.check(params.Parameters(scalars, tuned.volts, tuned.curves))


def write_parameters(path, blocks):
    setup = blocks.setup
    comments = [
        f"Fitted by benches/blocks.py at {setup.corner} ({setup.vdd} V, {setup.temp:g} C) from transistor runs of every block.",
        f"Bands {', '.join(str(band) for band in blocks.tuning.measured_bands)} are measured across the window; "
        f"the others come from a fit of 1/f^2 to the bank bits (worst miss {blocks.tuning.residual / 1e6:.2f} MHz).",
        *(f"Band {band} at {volt:.3f} V is carried on from its nearest measured points, not measured."
          for band, volt in blocks.tuning.estimated),
        *blocks.notes,
    ]
    params.write(path, parameters(blocks), comments)
    return path


def lock_places(setup, volts, curves, drift, levels):
    """Where lock can fall at this temperature: the band that the search picks here or at either
    temperature end, for N = 31 and 32. A band that holds no lock here has vctrl None and the reason."""
    places = []
    for ratio in (31, 32):
        for temp in [setup.temp, *drift]:
            shift = None
            if temp in drift:
                shifts = drift[temp]
                bands = sorted(shifts)
                shift = lambda band, shifts=shifts, bands=bands: float(np.interp(band, bands, [shifts[b] for b in bands]))
            band, error = search.search(search_frequency(curves, volts, levels, shift), ratio)
            place = {"label": f"N = {ratio}, band {band} searched at {temp:g} C", "ratio": ratio, "temp": temp,
                     "band": band, "band_error": error, "vctrl": None, "reason": ""}
            if not error:
                try:
                    place["vctrl"] = search.lock_point(volts, curves[band], ratio * FREF)
                except search.SearchError as reason:
                    place["reason"] = str(reason)
            places.append(place)
    return places


def lock_points(blocks):
    """Where lock can fall at this temperature, with the gain and pump current there."""
    setup, tuned = blocks.setup, blocks.tuning
    found = []
    for place in lock_places(setup, tuned.volts, tuned.curves, tuned.drift, blocks.levels):
        label, band, vctrl = place["label"], place["band"], place["vctrl"]
        if place["band_error"]:
            raise SimulationError(f"{label}: band_error")
        if vctrl is None:
            if place["temp"] == setup.temp:
                raise SimulationError(f"{label}: no lock: {place['reason']}")
            # a band that no longer holds its target belongs to row band_temperature_hold
            print(f"  {label} holds no lock at {setup.temp:g} C ({place['reason']}); left out", flush=True)
            continue
        up, down = pump_at(blocks, vctrl)
        found.append({"label": label, "ratio": place["ratio"], "band": band, "vctrl": vctrl,
                      "kvco": search.slope(tuned.volts, tuned.curves[band], vctrl), "icp": (up + down) / 2,
                      "measured_band": band in tuned.measured_bands})
    return found


def loops(blocks, points=None):
    """One loop for every lock point, with the filter and the capacitance at vctrl as measured."""
    fitted = blocks.filter
    filter_ = budget.Filter(fitted["r1"], fitted["c1"], fitted["c2"], fitted["r3"], fitted["c3_filter"] + blocks.tuning.cvctrl)
    points = lock_points(blocks) if points is None else points
    if not points:
        raise SimulationError("no band holds lock at this temperature")
    return [(point["label"], budget.Loop(point["icp"], point["kvco"], point["ratio"], filter_)) for point in points]


def main():
    parser = argparse.ArgumentParser(description="measure the blocks at the signoff corner and write the model's parameters")
    parser.add_argument("--out", help="parameter file (default: CORNER.params in the run folder)")
    parser.add_argument("--noise", action="store_true", help="measure the noise sources too")
    options = parser.parse_args()
    try:
        setup = environment_setup()
        measured = measure(setup, noise=options.noise)
        path = write_parameters(Path(options.out or setup.folder / f"{setup.corner}.params"), measured)
    except (SimulationError, params.ParameterError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print(f"  parameters in {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
