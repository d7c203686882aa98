# Deck runner for command benches

import os
import re
import resource
import signal
import subprocess
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


# The wall limit is this many times the CPU limit. It only catches a run that stops using the CPU.
WALL_LIMIT = 6

KLU = re.compile(r"(?m)^(\s*)option klu\s*$")
# an analysis that stopped, as against a failed measure, which Sparse would fail alike
ABORTED = re.compile(r"(?i)simulation interrupted|doAnalyses: |simulation\(s\) aborted|timestep too small")
PAUSED = re.compile(r"(?i)doAnalyses: pause requested\s*\n\s*(tran )?simulation interrupted")


class SimulationError(Exception):
    pass


class RunLimit(Exception):
    pass


def ngspice(folder, minutes, deck="run.sp"):
    """Run a deck in folder with one ngspice; the finished process.

    The run's CPU time is limited, not its wall time, which grows with whatever else shares the
    machine. RunLimit is raised where either limit is reached.
    """
    # Transients run on KLU, which costs less, but KLU stalled in one deck where Sparse ran, so a
    # deck that fails on KLU runs once more on Sparse.
    text = (Path(folder) / deck).read_text()
    if not KLU.search(text):
        return ngspice_once(folder, minutes, deck)
    try:
        result = ngspice_once(folder, minutes, deck)
        if result.returncode == 0 and not aborted(result.stdout + result.stderr):
            return result
    except RunLimit:
        pass
    sparse = f"sparse_{deck}"
    (Path(folder) / sparse).write_text(KLU.sub(r"\1option sparse", text))
    print(f"  {Path(folder).name}: failed on KLU, run again on Sparse", flush=True)
    result = ngspice_once(folder, minutes, sparse)
    result.stdout = f"failed on KLU, run again on Sparse as {sparse}\n" + result.stdout
    return result


def aborted(log):
    """Whether an analysis failed; a transient paused by a stop condition and resumed has not."""
    return bool(ABORTED.search(PAUSED.sub("", log)))


def ngspice_once(folder, minutes, deck):
    command = ["sh", "-c", f"ulimit -t {round(minutes * 60)} && exec ngspice -b {deck}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60 * WALL_LIMIT)
    except subprocess.TimeoutExpired:
        raise RunLimit(f"no result after {minutes * WALL_LIMIT} minutes of wall time") from None
    if result.returncode in (-signal.SIGXCPU, -signal.SIGKILL, 128 + signal.SIGXCPU):
        raise RunLimit(f"no result within {minutes} minutes of CPU time")
    return result


def environment(name):
    """The corner's settings that signoff passes to a command bench."""
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{name}: signoff environment missing ({error})") from None


def kit_cells(netlist, decks):
    """Kit standard cells that the decks use and the cell netlist does not carry."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS).read_text()
    wanted = set()
    for deck in decks:
        wanted |= {name.lower() for name in re.findall(r"sg13g2_\w+", (ROOT / deck).read_text())}
    parts = []
    for name in sorted(wanted - have):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", text)
        if not match:
            raise SimulationError(f"kit cell {name} not found")
        parts.append(match.group(0))
    return "".join(parts)


def write_spiceinit(folder):
    """One thread and the kit's compiled models for a run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI)
    )


def write_deck(folder, deck, params, setup, extra=""):
    """The deck's body behind the corner's header, the cells and the given parameters."""
    write_spiceinit(folder)
    body = (ROOT / deck).read_text().split("\n", 1)[1]
    body = re.sub(r"(?im)^(\.include\s+)(spice/|benches/)", lambda m: f"{m[1]}{ROOT}/{m[2]}", body)
    lines = [f"* {Path(deck).stem} at {setup['corner']}", f".include {setup['header']}", f".include {setup['netlist']}"]
    lines += [setup.get("kit", ""), extra]
    lines += [f".param {name}={value!r}" if isinstance(value, float) else f".param {name}={value}"
              for name, value in params.items()]
    lines += [f".csparam {name}={{{name}}}" for name in params if name.startswith(("tstop", "tstep", "power_up"))]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)


def run(folder, deck, params, setup, extra="", minutes=30):
    """Run one deck in its own folder; return its wall time in seconds."""
    write_deck(folder, deck, params, setup, extra)
    started = clock.time()
    try:
        result = ngspice(folder, minutes)
    except RunLimit as error:
        raise SimulationError(f"{folder.name}: {error}") from None
    except OSError as error:
        raise SimulationError(f"{folder.name}: cannot start ngspice ({error.strerror})") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    elapsed = clock.time() - started
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|doAnalyses: ", log):
        raise SimulationError(f"{folder.name}: ngspice failed; see {folder}/run.log")
    print(f"  {folder.name}: {elapsed:.0f} s", flush=True)
    return elapsed


def run_all(jobs, workers):
    """Run jobs, each the arguments of run(), on a few workers in the order given."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def report(figures, started):
    """Print the figures with the bench's wall and CPU minutes, as `name = value` lines."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bench_minutes"] = (clock.time() - started) / 60
    figures["bench_cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
