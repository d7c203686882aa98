#!/usr/bin/env python3
# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure.loop import offsets  # noqa: E402
from benches.measure.waves import column, edges, read  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="loop at tt, transistors")
    options = parser.parse_args()

    # read the run
    print(f"reading {options.data}")
    time, columns = read(options.data)
    ref = edges(time, column(columns, "ref"), options.vdd)
    div = edges(time, column(columns, "div"), options.vdd)
    phase = offsets(ref, div)

    # plot phase error and control voltage
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(ref * 1e6, phase * 1e12, ".", markersize=3)
    top.set_ylabel("div - ref (ps)")
    top.set_yscale("symlog", linthresh=50)
    top.axhline(50, color="gray", linewidth=0.5)
    top.axhline(-50, color="gray", linewidth=0.5)
    top.set_title(options.title)
    bottom.plot(time * 1e6, column(columns, "vctrl"), linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)
    print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
