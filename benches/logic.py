#!/usr/bin/env python3
# Logic bench: self-checking cases around the loop model

import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = "tests/cases/logic_tt.params"
MODEL_FILES = ROOT / "model/rnm/rnm.f"

LOOP_CASES = [
    "cold32", "cold31", "miss_high", "miss_low",
    "edge0_inside", "edge0_outside", "edge15_inside", "edge15_outside",
    "margin_above", "margin_below", "margin_between", "margin_n31",
    "write_n", "write_band", "write_in_search", "enable", "pump_code", "refused", "relock", "relock_auto", "count_loss",
    "leak_source", "leak_sink", "offset_fast", "offset_slow",
    *(f"release_{phase:02d}" for phase in range(16)),
]
OPEN_CASES = [
    "static_lead", "static_lag", "static_small_lead", "static_small_lag",
    "sweep_rising", "sweep_falling", "run_63", "run_64", "loss",
]
MISS_CASES = ["miss_high", "miss_low"]

CHECK = re.compile(r"^check (\w+)\.(\w+) = (pass|FAIL) \((.*)\)$")
DONE = re.compile(r"^case (\S+) done: (\d+) checks, (\d+) failed$")
FLAG = re.compile(r"^band_miss_flagged = ([01])$")


class BenchError(Exception):
    pass


def parse(text, case):
    """Checks, the band-miss flag and the closing line of one case's output."""
    checks = []
    flagged = None
    done = None
    for line in text.splitlines():
        if match := CHECK.match(line):
            if match[1] != case:
                raise BenchError(f"case {case} printed a check of case {match[1]}")
            checks.append((f"{match[1]}.{match[2]}", match[3] == "pass", match[4]))
        elif match := FLAG.match(line):
            flagged = int(match[1])
        elif match := DONE.match(line):
            done = (match[1], int(match[2]), int(match[3]))
    if done is None or done[0] != case:
        raise BenchError(f"case {case} did not finish")
    failed = sum(1 for _, ok, _ in checks if not ok)
    if done[1] != len(checks) or done[2] != failed:
        raise BenchError(f"case {case}: closing line says {done[1]} checks and {done[2]} failed, found {len(checks)} and {failed}")
    if not checks:
        raise BenchError(f"case {case} made no check")
    names = [name for name, _, _ in checks]
    if len(set(names)) != len(names):
        raise BenchError(f"case {case} printed a check name twice")
    return checks, flagged


def model_sources():
    names = [line.strip() for line in MODEL_FILES.read_text().splitlines() if line.strip()]
    return [ROOT / name for name in names if not name.endswith("pll_rnm_top.sv")]


def compile_bench(top, sources, output):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise BenchError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")


def run_case(program, case, params, folder):
    result = subprocess.run(["vvp", "-n", str(program), f"+params={params}", f"+case={case}"],
                            capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / f"{case}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"case {case} exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse(result.stdout, case)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / PARAMS))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    parser.add_argument("--case", action="append", help="run only these cases")
    options = parser.parse_args(argv)

    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = clock.time()
    params = str(Path(options.params).resolve())
    if not Path(params).is_file():
        print(f"logic: no parameter file {params}", file=sys.stderr)
        return 1

    # Compile both testbenches
    try:
        sources = model_sources()
        print("logic: compiling the testbenches", flush=True)
        compile_bench("loop_tb", [*sources, ROOT / "benches/logic/loop_tb.sv"], folder / "loop_tb.vvp")
        compile_bench("open_tb", [*sources, ROOT / "benches/logic/open_tb.sv"], folder / "open_tb.vvp")
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Run every case, each in its own simulation
    plan = [("loop_tb", case) for case in LOOP_CASES] + [("open_tb", case) for case in OPEN_CASES]
    if options.case:
        plan = [(bench, case) for bench, case in plan if case in options.case]
        if not plan:
            print(f"logic: no case named {options.case}", file=sys.stderr)
            return 1
    checks = 0
    failures = 0
    broken = []
    flags = {}
    for bench, case in plan:
        start = clock.time()
        try:
            found, flagged = run_case(folder / f"{bench}.vvp", case, params, folder)
        except (BenchError, OSError, subprocess.TimeoutExpired) as error:
            print(f"  {case}: {error}", flush=True)
            broken.append(case)
            checks += 1
            failures += 1
            continue
        failed = [name for name, ok, _ in found if not ok]
        checks += len(found)
        failures += len(failed)
        if flagged is not None:
            flags[case] = flagged
        print(f"  {case}: {len(found)} checks, {len(failed)} failed, {clock.time() - start:.1f} s", flush=True)
        for name in failed:
            print(f"    failed: {name}", flush=True)

    missed = [case for case in MISS_CASES if any(case == name for _, name in plan)]
    band_miss = int(bool(missed) and all(flags.get(case) == 1 for case in missed))
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"band_miss_flagged = {band_miss}")
    print(f"bench_minutes = {(clock.time() - started) / 60:.3g}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
