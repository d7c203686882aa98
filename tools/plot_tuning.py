#!/usr/bin/env python3
# Tuning curve plot

import argparse
import glob
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.measure import vco  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of the oscillator bench, holding vco_tTEMP files")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="oscillator bands, schematic")
    options = parser.parse_args()

    # read the sweeps at both temperature ends
    runs = {}
    for path in sorted(glob.glob(os.path.join(options.run, "vco_t*"))):
        temperature, table = vco.sweep(path, options.vdd)
        runs[round(temperature)] = table
    ends = [t for t in (-40, 125) if t in runs]
    if len(ends) != 2:
        raise SystemExit(f"{options.run} lacks a run at -40 C or 125 C")

    # draw each band across the window, cold solid and hot dashed
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.cm.viridis([b / (vco.BANDS - 1) for b in range(vco.BANDS)])
    for band in range(vco.BANDS):
        for temperature, style in zip(ends, ("-", "--")):
            run = runs[temperature]
            axes.plot(run.points, run.curve(band) / 1e9, style, color=colours[band], linewidth=0.8, marker=".", markersize=3)
    axes.axhspan(1.925, 2.015, color="gray", alpha=0.15)
    for target in (1.9375, 2.0):
        axes.axhline(target, color="black", linewidth=0.5)
    axes.plot([], [], "k-", label="-40 C")
    axes.plot([], [], "k--", label="125 C")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(options.title, fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)
    print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
