#!/usr/bin/env python3
# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure.loop import model_trace, offsets  # noqa: E402
from benches.measure.waves import MeasureError, column, edges, read  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="loop at tt, transistors")
    parser.add_argument("--model", help="loop model trace of the same phase step")
    parser.add_argument("--locking-state", type=int, default=9)
    options = parser.parse_args()

    # read the run
    print(f"reading {options.data}")
    time, columns = read(options.data)
    ref = edges(time, column(columns, "ref"), options.vdd)
    div = edges(time, column(columns, "div"), options.vdd)
    phase = offsets(ref, div)

    # plot phase error and control voltage
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(ref * 1e6, phase * 1e12, ".", markersize=3, label="transistor pump and filter")
    top.set_ylabel("div - ref (ps)")
    top.set_yscale("symlog", linthresh=50)
    top.axhline(50, color="gray", linewidth=0.5)
    top.axhline(-50, color="gray", linewidth=0.5)
    top.set_title(options.title)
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
        start = ref[ref > release[0]][0] if len(release) else ref[0]
        top.plot((start + since) * 1e6, model_phase * 1e12, linewidth=0.8, label="loop model")
        top.legend(fontsize=7)

    figure.tight_layout()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)
    print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
