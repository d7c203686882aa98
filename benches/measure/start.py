# Oscillator start measurement

import re
from pathlib import Path

import numpy as np

from .waves import MeasureError, column, edges, read, run_file, supply

FREF = 62.5e6
SEQUENCER = Path(__file__).resolve().parents[2] / "rtl" / "pll_sequencer.sv"
BAND = 0.01
FINAL_PERIODS = 16
TAIL_PERIODS = 48


def arguments(parser):
    parser.add_argument("--file", help="wrdata file of the start deck (default: start.txt in SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: SIGNOFF_VDD)")
    parser.add_argument("--rtl", default=str(SEQUENCER), help="sequencer whose STARTUP_CYCLES sets the wait")


def sequencer_wait(path=SEQUENCER):
    """The sequencer's wait from en to the band search, read from its STARTUP_CYCLES."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    found = re.findall(r"(?m)^\s*localparam\s+int\s+STARTUP_CYCLES\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise MeasureError(f"{path}: no single STARTUP_CYCLES")
    return int(found[0]) / FREF


def start_time(time, en, pre, vdd):
    """Time from en to the edge after which every prescaler period is within 1 % of the final one.

    Returns (start, final frequency). The final frequency is that of the last 16 periods, and the
    output must then have held the band for at least 48 periods, or the run had not settled.
    """
    enabled = edges(time, en, vdd)
    if enabled.size == 0:
        raise MeasureError("en never rises")
    t_en = enabled[0]
    rises = edges(time, pre, vdd)
    rises = rises[rises > t_en]
    if rises.size < TAIL_PERIODS + 1:
        raise MeasureError(f"only {rises.size} prescaler edges after en, so the output never ran")
    final = FINAL_PERIODS / (rises[-1] - rises[-1 - FINAL_PERIODS])
    frequency = 1 / np.diff(rises)
    outside = np.nonzero(np.abs(frequency / final - 1) > BAND)[0]
    first = outside[-1] + 1 if outside.size else 0
    if frequency.size - first < TAIL_PERIODS:
        raise MeasureError(f"the prescaler output held 1 % of its last frequency for only {frequency.size - first} "
                           f"periods, so it had not settled")
    return rises[first] - t_en, final


def measure(options):
    vdd = supply(options)
    wait = sequencer_wait(getattr(options, "rtl", None) or SEQUENCER)
    time, columns = read(run_file(options, "start.txt"))
    start, final = start_time(time, column(columns, "en"), column(columns, "pre"), vdd)
    return {"start_ns": start * 1e9, "final_mhz": final / 1e6, "wait_ns": wait * 1e9,
            "margin_ns": (wait - start) * 1e9}
