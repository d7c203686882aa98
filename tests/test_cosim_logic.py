# Logic wrapper of the settling run, in Icarus

import re
import subprocess

import pytest

from benches.loop import LOGIC, ROOT

BENCH = """
`timescale 1ps/1ps
module bench;
    reg rst_n = 1, sample = 0, ref_clk = 0, div = 0;
    wire [2:0] out;
    integer k;
    loop_logic #(.BAND(10)) dut (.in({rst_n, sample, div, ref_clk}), .out(out));

    always #8000 ref_clk = !ref_clk;
    initial begin
        #500 rst_n = 0;
        #1500 rst_n = 1;
        for (k = 0; k < 200; k = k + 1) begin
            #(8000 + 40 * (k == 0));
            if (k != SLIP) div = 1;
            #8000 div = 0;
        end
        $finish;
    end
    always @(out) $display("%0t %b", $time, out);
endmodule
"""


def simulate(tmp_path, slip):
    """Run the wrapper on a div that follows ref by 40 ps, missing one edge at cycle slip."""
    print(f"logic wrapper with div missing edge {slip}")
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.replace("SLIP", str(slip)))
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), *(str(ROOT / name) for name in LOGIC)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    changes = []
    for line in run.stdout.splitlines():
        if not re.fullmatch(r"\d+ [01xz]{3}", line):
            continue
        time, bits = line.split()
        if "x" in bits or "z" in bits:
            if int(time) > 0:
                pytest.fail(f"unknown output {bits} at {time} ps")
            continue
        changes.append((int(time) * 1e-12, bits))
    return changes


def first(changes, test):
    return next((time for time, bits in changes if test(bits)), None)


def test_release_and_lock(tmp_path):
    changes = simulate(tmp_path, slip=-1)
    released = first(changes, lambda bits: bits[1:] == "11")
    locked = first(changes, lambda bits: bits[0] == "1")
    assert released is not None and released < 20 * 16e-9
    # 64 good cycles after the release, and a few more for the synchroniser
    assert locked is not None
    assert 63 * 16e-9 < locked - released < 72 * 16e-9
    assert changes[-1][1][0] == "1"


def test_missing_edge_delays_lock(tmp_path):
    clean = first(simulate(tmp_path, slip=-1), lambda bits: bits[0] == "1")
    slipped = first(simulate(tmp_path, slip=50), lambda bits: bits[0] == "1")
    assert slipped is not None
    assert slipped - clean > 30 * 16e-9
