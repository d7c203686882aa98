# Lockdet bench: errors read at the PFD pins

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "lockdet.sp"
CASES = {"z": 0.0, "pa": 0.5, "na": -0.5, "pb": 1.5, "nb": -1.5, "pc": 4.0, "nc": -4.0}


def pin_measures():
    """The bench's own control lines that read the errors at the pins."""
    text = BENCH.read_text()
    start = text.index("* errors at the PFD pins")
    end = text.index("* static errors")
    return text[start:end]


def pulse(node, delay_ns):
    return f"V{node} {node} 0 PULSE(0 1.2 {17 + delay_ns}n 60p 60p 7.94n 16n)\n"


def run(tmp_path, sources):
    deck = "* pin error test\nVdd vdd 0 1.2\n" + "".join(sources)
    deck += ".control\nset num_threads=1\noption method=trap\ntran 20p 150n 0 40p\n"
    deck += "let half = v(vdd)[0] / 2\n" + pin_measures() + ".endc\n.end\n"
    path = tmp_path / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_pin_errors_match_the_offsets(tmp_path):
    print("lockdet bench: ideal edges give the set errors at the pins")
    sources = [pulse(f"ref_{case}", 0) + pulse(f"div_{case}", error) for case, error in CASES.items()]
    log = run(tmp_path, sources)
    found = dict(re.findall(r"^pins_(\S+)_error_ns = (\S+)", log, re.M))
    assert len(found) == len(CASES)
    assert float(found["zero"]) == pytest.approx(0.0, abs=1e-3)
    assert float(found["plus_1.5ns"]) == pytest.approx(1.5, abs=1e-3)
    assert float(found["minus_4ns"]) == pytest.approx(-4.0, abs=1e-3)
    assert "error:" not in log


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_missing_div_edge_is_reported(tmp_path):
    print("lockdet bench: a div that never rises gives an error, not a figure")
    sources = [pulse(f"ref_{case}", 0) + pulse(f"div_{case}", error) for case, error in CASES.items()]
    sources[3] = pulse("ref_pb", 0) + "Vdiv_pb div_pb 0 0\n"
    log = run(tmp_path, sources)
    assert "pins_plus_1.5ns_error_ns" not in log
    assert "error: the fifth ref or div edge of case plus_1.5ns was not found" in log
