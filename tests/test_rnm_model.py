# Loop model tests through its runnable top

import re
import subprocess

import pytest

from benches.logic import ROOT

PARAMS = ROOT / "tests/cases/logic_tt.params"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    output = tmp_path_factory.mktemp("rnm") / "rnm.vvp"
    print("compiling the loop model")
    subprocess.run(["iverilog", "-g2012", "-s", "pll_rnm_top", "-o", str(output), "-c", "model/rnm/rnm.f"],
                   cwd=ROOT, check=True)
    return output


def run(program, params, *plusargs):
    print(f"running the loop model with {params.name} {' '.join(plusargs)}")
    result = subprocess.run(["vvp", "-n", str(program), f"+params={params}", *plusargs],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
    return result, figures


def edited(tmp_path, name, change):
    lines = PARAMS.read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def scalar(name):
    for line in PARAMS.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return float(words[1])
    raise KeyError(name)


def static_error_ps(leak):
    """Phase error at which the pump's charge per cycle balances mismatch and leakage."""
    icp = 4 * scalar("icp_unit")
    mismatch = scalar("icp_mismatch")
    overlap = scalar("overlap")
    return (leak / scalar("fref") - icp * mismatch * overlap) / (icp * (1 + mismatch)) * 1e12


def test_cold_start_locks_with_the_mismatch_offset(program):
    result, figures = run(program, PARAMS, "+n=32", "+tstop_us=25")
    assert result.returncode == 0
    assert figures["locked"] == 1 and figures["band"] == 9
    assert 0 < figures["lock_time_us"] <= 25
    assert figures["phase_error_ps"] == pytest.approx(static_error_ps(0.0), abs=0.5)


def test_leakage_moves_the_phase_by_its_charge(program, tmp_path):
    leak = 2e-6
    params = edited(tmp_path, "leak.params", lambda lines: [f"icp_leak {leak}" if line.startswith("icp_leak") else line for line in lines])
    result, figures = run(program, params, "+mode=step", "+band=9", "+tstop_us=12")
    assert result.returncode == 0 and figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(static_error_ps(leak), abs=1.0)
    assert figures["phase_error_ps"] > 20


def test_n31_counts_with_pulse_swallowing(program):
    result, figures = run(program, PARAMS, "+n=31", "+mode=step", "+band=5", "+tstop_us=12")
    assert result.returncode == 0 and figures["locked"] == 1
    # 31 x 62.5 MHz on band 5, whose centre 1.935 GHz sits at 0.6 V and falls by 75 MHz/V
    assert figures["vctrl_v"] == pytest.approx(0.6 - (1.9375e9 - 1.935e9) / 75e6, abs=0.002)


@pytest.mark.parametrize("name, change, message", [
    ("garbled.params", lambda lines: [line.replace("r3 5e3", "r3 5k") for line in lines], "not a number"),
    ("missing.params", lambda lines: [line for line in lines if not line.startswith("c2 ")], "missing: c2"),
    ("unknown.params", lambda lines: lines + ["r4 1e3"], "unknown name: r4"),
    ("short.params", lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("curve 3 ") else line for line in lines], "curve needs"),
    ("band.params", lambda lines: [line for line in lines if not line.startswith("curve 15 ")], "missing: curve 15"),
    ("twice.params", lambda lines: lines + ["vdd 1.2"], "given twice"),
])
def test_bad_parameter_files_stop_the_run(program, tmp_path, name, change, message):
    result, figures = run(program, edited(tmp_path, name, change), "+tstop_us=1")
    assert result.returncode != 0
    assert message in result.stdout
    assert "lock_time_us" not in figures


def test_missing_parameter_file_stops_the_run(program, tmp_path):
    result, _ = run(program, tmp_path / "none.params", "+tstop_us=1")
    assert result.returncode != 0
    assert "cannot open" in result.stdout
