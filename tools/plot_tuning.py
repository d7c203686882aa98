#!/usr/bin/env python3
# Tuning curve plot

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = re.compile(r"run band (\d+) vctrl ([\d.eE+-]+) step ([\d.eE+-]+) f ([\d.eE+-]+) GHz")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="run.log of the oscillator bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="oscillator bands at tt, schematic")
    options = parser.parse_args()

    # collect band frequencies at each control voltage
    print(f"reading {options.log}")
    bands = {}
    for match in RUN.finditer(Path(options.log).read_text()):
        band, vctrl, step, frequency = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        if step == 0 and frequency > 0:
            bands.setdefault(band, {})[vctrl] = frequency
    if not bands:
        raise SystemExit("no band runs found")

    # draw each band across the window
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for band in sorted(bands):
        points = sorted(bands[band].items())
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", linewidth=0.8, label=str(band))
    axes.axhspan(1.925, 2.015, color="gray", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(options.title)
    axes.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    figure.tight_layout()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)
    print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
