#!/usr/bin/env python3
# Reset bench: every logic output checked for x and z in Icarus

import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "pll_logic"
SOURCES = ["rtl/reset_sync.sv", "rtl/pll_registers.sv", "rtl/pll_lock_monitor.sv", "rtl/pll_sequencer.sv", "rtl/pll_logic.sv"]
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[\s*(\d+)\s*:\s*0\s*\])?\s*(\w+)\s*,?\s*$")
UNKNOWN = re.compile(r"^unknown (\w+) (\w+) (\S+)$")
PHASES = ["held", "released"]


class BenchError(Exception):
    pass


def ports(text, module=TOP):
    """Direction, width and name of each port in a module's ANSI header."""
    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not match:
        raise BenchError(f"module {module} not found")
    found = []
    for line in match[1].splitlines():
        line = line.split("//")[0]
        if not line.strip():
            continue
        port = PORT.match(line)
        if not port:
            raise BenchError(f"port line not understood: {line.strip()}")
        width = int(port[3]) + 1 if port[2] else 1
        found.append((port[1], width, port[4]))
    if not any(direction == "output" for direction, _, _ in found):
        raise BenchError(f"module {module} has no output")
    return found


def testbench(found):
    """An Icarus top that holds reset, checks, releases it and checks again."""
    lines = ["`timescale 1ns / 1ps", "", "module reset_tb;", ""]
    for direction, width, name in found:
        kind = "logic" if direction == "input" else "wire"
        lines.append(f"  {kind} [{width - 1}:0] {name};")
    lines.append("")
    connections = ",\n".join(f"    .{name} ({name})" for _, _, name in found)
    lines += [f"  {TOP} dut (", connections, "  );", ""]
    lines += ["  task automatic report(input string phase);"]
    for direction, _, name in found:
        if direction == "output":
            lines.append(f'    if ($isunknown({name})) $display("unknown %s {name} %b", phase, {name});')
    lines += ['    $display("checked %s", phase);', "  endtask", ""]
    lines += ["  initial begin"]
    for direction, _, name in found:
        if direction == "input":
            lines.append(f"    {name} = '0;")
    lines += [
        "    #1 report(\"held\");",
        "    repeat (8) begin #8 ref_clk = 1; #8 ref_clk = 0; end",
        "    rst_n = 1;",
        "    repeat (200) begin #8 ref_clk = 1; #8 ref_clk = 0; end",
        "    report(\"released\");",
        "    $finish;",
        "  end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def unknown_outputs(text):
    """Output names found unknown in either phase, after checking that both phases ran."""
    for phase in PHASES:
        if f"checked {phase}" not in text.splitlines():
            raise BenchError(f"the {phase} check did not run")
    names = set()
    for line in text.splitlines():
        if match := UNKNOWN.match(line):
            names.add(match[2])
    return sorted(names)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic_reset")))
    options = parser.parse_args(argv)
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = clock.time()

    try:
        found = ports((ROOT / "rtl/pll_logic.sv").read_text())
        if {"ref_clk", "rst_n"} - {name for _, _, name in found}:
            raise BenchError("pll_logic needs ref_clk and rst_n")
        outputs = [name for direction, _, name in found if direction == "output"]
        print(f"logic_reset: {len(outputs)} outputs of {TOP}: {' '.join(outputs)}", flush=True)
        (folder / "reset_tb.sv").write_text(testbench(found))
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(folder / "reset_tb.vvp"),
             *[str(ROOT / name) for name in SOURCES], str(folder / "reset_tb.sv")],
            capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", str(folder / "reset_tb.vvp")], capture_output=True, text=True, timeout=300)
        (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"vvp exited with {run.returncode}")
        bad = unknown_outputs(run.stdout)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1

    for name in bad:
        print(f"  unknown after reset: {name}", flush=True)
    print(f"unknown_outputs = {len(bad)}")
    print(f"bench_minutes = {(clock.time() - started) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
