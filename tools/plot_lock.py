#!/usr/bin/env python3
# Lock transient plot

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.measure.loop import model_trace, offsets  # noqa: E402
from benches.measure.waves import MeasureError, column, edges, read  # noqa: E402

RNM_LIST = "model/rnm/rnm.f"
PROBE = "tools/band_probe.sv"
STOP_US = 40.0


def cold_start(model_run, work, ratio=32):
    """Band, state, lock flag and vctrl of the loop model's cold start, fitted at the model run's corner."""
    fitted = sorted(Path(model_run).glob("*.params"))
    if len(fitted) != 1:
        raise SystemExit(f"{model_run} holds {len(fitted)} parameter files, not one")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "rnm_probe.vvp"
    probe = work / f"cold_n{ratio}.probe"

    # compile the model with the probe beside it
    print(f"compiling the loop model with {PROBE}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "pll_rnm_top", "-s", "band_probe", "-o", str(binary),
                               "-c", RNM_LIST, PROBE], cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"iverilog failed: {compiled.stderr.strip()[:400]}")

    # run the cold start
    print(f"running the cold start at N = {ratio} from {fitted[0]}", flush=True)
    ran = subprocess.run(["vvp", "-n", str(binary.resolve()), f"+params={fitted[0].resolve()}", f"+n={ratio}",
                          "+mode=cold", f"+tstop_us={STOP_US:g}", f"+probe={probe.resolve()}"],
                         capture_output=True, text=True, timeout=600)
    if ran.returncode != 0 or "lock_time_us" not in ran.stdout:
        raise SystemExit(f"the loop model failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    print(ran.stdout.strip(), flush=True)
    try:
        rows = np.loadtxt(probe, comments="#", ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{probe}: garbled rows ({error})") from None
    if rows.shape[0] < 100 or rows.shape[1] != 5:
        raise SystemExit(f"{probe} holds too few rows or the wrong columns")
    return rows


def draw_cold_start(rows, band_axis, vctrl_axis, locking_state):
    """Band search above, vctrl below, release and lock flag marked on both."""
    time = rows[:, 0] * 1e6
    band_axis.step(time, rows[:, 1], where="post", linewidth=1.0)
    band_axis.set_ylabel("band")
    band_axis.set_ylim(-0.5, 15.5)
    band_axis.set_title("loop model cold start at N = 32", fontsize=9)
    band_axis.set_xlim(0, 20)
    vctrl_axis.plot(time, rows[:, 4], linewidth=0.8)
    vctrl_axis.set_ylabel("vctrl (V)")
    vctrl_axis.set_xlabel("time (us)")
    marks = (("release", rows[:, 2] >= locking_state), ("lock flag", rows[:, 3] > 0))
    for name, flag in marks:
        if flag.any():
            moment = time[np.argmax(flag)]
            for axis in (band_axis, vctrl_axis):
                axis.axvline(moment, color="gray", linestyle=":", linewidth=0.8)
            band_axis.annotate(name, (moment, 15), fontsize=7, va="top", ha="right", rotation=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="loop at tt, transistors")
    parser.add_argument("--model", help="loop model trace of the same phase step")
    parser.add_argument("--locking-state", type=int, default=9)
    parser.add_argument("--cold-start", metavar="MODEL_RUN", help="model bench folder whose fit drives a cold start beside the run")
    parser.add_argument("--work", default="build/plots", help="folder for the cold start's files")
    parser.add_argument("--ref", default="ref_pfd", help="column of the detector's reference input")
    options = parser.parse_args()

    # read the run
    print(f"reading {options.data}")
    time, columns = read(options.data)
    ref = edges(time, column(columns, options.ref), options.vdd)
    div = edges(time, column(columns, "div"), options.vdd)
    phase = offsets(ref, div)

    # plot phase error and control voltage, the model's cold start on the left where asked
    if options.cold_start:
        rows = cold_start(options.cold_start, options.work)
        figure, axes = plt.subplots(2, 2, sharex="col", figsize=(9.0, 4.8), dpi=100)
        draw_cold_start(rows, axes[0, 0], axes[1, 0], options.locking_state)
        top, bottom = axes[0, 1], axes[1, 1]
    else:
        figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(ref * 1e6, phase * 1e12, ".", markersize=3, label="transistor pump and filter")
    top.set_ylabel("div - ref (ps)")
    top.set_yscale("symlog", linthresh=50)
    top.axhline(50, color="gray", linewidth=0.5)
    top.axhline(-50, color="gray", linewidth=0.5)
    top.set_title(options.title, fontsize=9)
    bottom.plot(time * 1e6, column(columns, "vctrl"), linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")

    # mark the release and the lock flag where the run has them
    try:
        release = edges(time, column(columns, "preset"), options.vdd, rising=False)
        locked = edges(time, column(columns, "locked"), options.vdd)
    except MeasureError:
        release = locked = []
    for moment, name in ((release, "release"), (locked, "lock flag")):
        if len(moment):
            for axis in (top, bottom):
                axis.axvline(moment[0] * 1e6, color="gray", linestyle=":", linewidth=0.8)
            bottom.annotate(name, (moment[0] * 1e6, bottom.get_ylim()[1]), fontsize=7, va="top")

    # overlay the model's response to the same step
    if options.model:
        print(f"reading {options.model}")
        since, model_phase = model_trace(options.model, options.locking_state)
        start = ref[0]
        if len(release):
            pin = edges(time, column(columns, "ref"), options.vdd)
            start = ref[ref > pin[pin > release[0]][0]][0]
        top.plot((start + since) * 1e6, model_phase * 1e12, linewidth=0.8, label="loop model")
        top.legend(fontsize=7)

    figure.tight_layout()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)
    print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
