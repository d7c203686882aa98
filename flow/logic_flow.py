#!/usr/bin/env python3
# Logic flow, DRC and LVS

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "pll_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 2
WORK = ROOT / "build" / "flow"


class FlowError(Exception):
    pass


def progress(message):
    print(f"logic_flow: {message}", file=sys.stderr, flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number ({value!r})")
    return value


def route_violations(path):
    metrics = read_metrics(path)
    return int(metric(metrics, "detailedroute__route__drc_errors", path))


def design_size(path):
    metrics = read_metrics(path)
    cells = int(metric(metrics, "finish__design__instance__count", path))
    area = metric(metrics, "finish__design__core__area", path)
    return cells, area


def corner_slacks(text):
    """Worst slack of every (corner, check) section of the final slack report."""
    slacks = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in ("setup", "hold"):
                raise FlowError(f"unreadable section line: {line!r}")
            section = (words[1], words[2])
            if section in slacks:
                raise FlowError(f"section {section[0]} {section[1]} given twice")
            slacks[section] = None
        elif section is None:
            raise FlowError(f"line before the first section: {line!r}")
        elif words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        elif len(words) >= 2:
            try:
                slack = float(words[-1])
            except ValueError:
                raise FlowError(f"unreadable slack line: {line!r}") from None
            worst = slacks[section]
            slacks[section] = slack if worst is None else min(worst, slack)
        else:
            raise FlowError(f"unreadable line: {line!r}")

    # Every section must hold at least one path group
    for (corner, check), slack in slacks.items():
        if slack is None:
            raise FlowError(f"no slack for {check} at {corner}")
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack at {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in corners)


def drc_errors(path):
    """Markers in a KLayout report database."""
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a report database: {error}") from None
    database = tree.getroot()
    if database.tag != "report-database" or database.find("items") is None:
        raise FlowError(f"{path} has no items list")
    return len(database.findall("items/item"))


LVS_ENTRY = re.compile(r"^\s*([XNPDS])\((.*)$")
LVS_MATCHED = {"1", "W", "match", "warning"}


def lvs_errors(text):
    """Unmatched circuits, nets, pins and devices in the cross-reference of an lvsdb file."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#%lvsdb-klayout"):
        raise FlowError("not a KLayout LVS database")
    try:
        start = lines.index("Z(")
    except ValueError:
        raise FlowError("the LVS database has no cross-reference") from None

    # Each entry ends with its status, and an unpaired entry has () on one side
    entries = 0
    errors = 0
    for line in lines[start + 1:]:
        found = LVS_ENTRY.match(line)
        if not found:
            continue
        entries += 1
        body = found.group(2).rstrip(")").split()
        if "()" in found.group(2) or not body or body[-1] not in LVS_MATCHED:
            errors += 1
    if entries == 0:
        raise FlowError("the LVS cross-reference is empty")
    return errors


def lvs_verdict(log_text):
    if "Congratulations! Netlists match." in log_text:
        return True
    if "Netlists don't match" in log_text:
        return False
    raise FlowError("the LVS log gives no verdict")


def run(step, command, log, env=None):
    progress(f"{step} (log {log.relative_to(ROOT)})")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-15:]
        progress(f"{step} failed with exit code {result.returncode}:")
        for line in tail:
            print(f"  {line}", file=sys.stderr)
    return result.returncode


def environment():
    paths = {}
    for name in ("FLOW_HOME", "PDK_ROOT", "PYTHON_EXE"):
        value = os.environ.get(name)
        if not value or not Path(value).exists():
            raise FlowError(f"{name} is not set or does not exist")
        paths[name] = Path(value)
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return paths


def main():
    try:
        paths = environment()
    except FlowError as error:
        progress(str(error))
        return 1

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    klayout_tech = paths["PDK_ROOT"] / PLATFORM / "libs.tech" / "klayout" / "tech"

    # Start clean so that no report of an earlier run is read
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "drc").mkdir(parents=True)
    (WORK / "lvs").mkdir(parents=True)
    start = time.monotonic()

    # Synthesis to routed layout
    make = ["make", "-C", str(paths["FLOW_HOME"]), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    env = dict(os.environ, MAKEFLAGS="")
    status = run("OpenROAD flow to the final layout", make + ["finish"], WORK / "flow.log", env)
    if status == 0:
        status = run("CDL netlist", make + [str(results / "6_final.cdl")], WORK / "cdl.log", env)

    # Reference netlist with the cells' transistors
    netlist = WORK / "lvs" / f"{DESIGN}.cdl"
    if status == 0:
        cells = paths["FLOW_HOME"] / "platforms" / PLATFORM / "cdl" / "sg13g2_stdcell.cdl"
        netlist.write_text(read_text(results / "6_final.cdl") + read_text(cells))

    # Kit DRC without density and the untested extra rules
    gds = results / "6_final.gds"
    if status == 0:
        run("KLayout DRC", [str(paths["PYTHON_EXE"]), str(klayout_tech / "drc" / "run_drc.py"),
                            f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={WORK / 'drc'}",
                            "--run_mode=deep", f"--mp={CORES}", "--no_density",
                            "--disable_extra_rules"], WORK / "drc.log")
        run("KLayout LVS", [str(paths["PYTHON_EXE"]), str(klayout_tech / "lvs" / "run_lvs.py"),
                            f"--layout={gds}", f"--netlist={netlist}", f"--topcell={DESIGN}",
                            f"--run_dir={WORK / 'lvs'}", "--run_mode=deep"], WORK / "lvs.log")

    wall_minutes = (time.monotonic() - start) / 60
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60

    # Read every figure on its own, so that one missing report leaves the others
    figures = {}
    failed = status != 0

    def figure(name, reader):
        nonlocal failed
        try:
            figures[name] = reader()
        except FlowError as error:
            progress(f"{name}: {error}")
            failed = True

    def lvs_figure():
        errors = lvs_errors(read_text(WORK / "lvs" / "6_final.lvsdb"))
        match = lvs_verdict(read_text(WORK / "lvs.log"))
        if match != (errors == 0):
            raise FlowError(f"the log and the database disagree ({errors} errors)")
        return errors

    figure("route_violations", lambda: route_violations(logs / "5_2_route.json"))
    try:
        slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    except FlowError as error:
        progress(f"slack report: {error}")
        failed = True
        slacks = {}
    if slacks:
        figure("setup_slack_ns", lambda: worst_slack(slacks, "setup"))
        figure("hold_slack_ns", lambda: worst_slack(slacks, "hold"))
    figure("drc_errors", lambda: drc_errors(WORK / "drc" / f"6_final_{DESIGN}_full.lyrdb"))
    figure("lvs_errors", lvs_figure)
    figure("size", lambda: design_size(logs / "6_report.json"))

    for (corner, check), slack in sorted(slacks.items()):
        progress(f"{check} slack at {corner}: {slack:.3f} ns")
    if "size" in figures:
        figures["cells"], figures["core_area_um2"] = figures.pop("size")
    figures["wall_minutes"] = round(wall_minutes, 2)
    figures["cpu_minutes"] = round(cpu_minutes, 2)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
