#!/usr/bin/env python3
# Phase noise plot

import argparse
import os
import shutil
import sys
import types
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import blocks, decks  # noqa: E402
from benches import model as model_bench  # noqa: E402
from model import budget  # noqa: E402

GROUPS = ("oscillator", "pump", "r1", "r3", "divider", "clkbuf", "bias")


def replay(folder, minutes, deck="run.sp"):
    """The log that the model run left in folder, in place of a new simulation."""
    log = Path(folder) / "run.log"
    if not log.exists():
        raise decks.RunLimit(f"{log} is missing, so the run cannot be replayed")
    return types.SimpleNamespace(returncode=0, stdout=log.read_text(), stderr="")


def measured_blocks(model_run, work, corner, vdd, temp, jobs):
    """The model bench's block measurements, read back from its logs and waveforms."""
    copy = Path(work) / "model_replay"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(model_run, copy)
    os.environ.update(SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                      SIGNOFF_HEADER=str((copy / "header.spice").resolve()),
                      SIGNOFF_NETLIST=str((copy / "cells.spice").resolve()), SIGNOFF_DIR=str(copy.resolve()))

    # The decks are written again but never run: each reads the log of the same deck in the copy.
    # jobs must match the run's, because the oscillator points are shared out by it.
    decks.ngspice = replay
    setup = blocks.environment_setup()
    return blocks.measure(setup, jobs=jobs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="model bench folder at one corner")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--jobs", type=int, default=2, help="the --jobs of the model bench that made the run")
    parser.add_argument("--work", default="build/plots")
    options = parser.parse_args()

    # read the blocks back and pick the noisiest lock point
    print(f"replaying the model run in {options.run}", flush=True)
    try:
        measured = measured_blocks(options.run, options.work, options.corner, options.vdd, options.temp, options.jobs)
        carrier = measured.tuning.frequency
        found = []
        for label, loop in blocks.loops(measured):
            sources = model_bench.noise_sources(measured, loop)
            total = budget.jitter(loop, carrier, sources)["total"]
            found.append((total, label, loop, sources))
    except (blocks.SimulationError, budget.BudgetError) as error:
        raise SystemExit(f"plot_noise: {error}") from None
    total, label, loop, sources = max(found, key=lambda item: item[0])
    print(f"worst lock point: {label}, {total * 1e15:.1f} fs", flush=True)

    # output timing density of each group, as single-sideband phase noise
    # stay inside the span where the sources are given
    grid = np.geomspace(budget.JITTER_BAND[0] / 2, budget.JITTER_BAND[1] * 2, 400)
    density = {name: budget.output_timing(loop, carrier, source, grid) for name, source in sources.items()}
    density["bias"] = density.pop("bias_oscillator") + density.pop("bias_pump")
    scale = (2 * np.pi * carrier) ** 2 / 2

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in GROUPS:
        jitter = np.sqrt(budget.integrate(grid, density[name]))
        axes.semilogx(grid, 10 * np.log10(density[name] * scale), linewidth=0.9,
                      label=f"{name} ({jitter * 1e15:.0f} fs)")
    summed = sum(density[name] for name in GROUPS)
    axes.semilogx(grid, 10 * np.log10(summed * scale), "k", linewidth=1.4,
                  label=f"total ({np.sqrt(budget.integrate(grid, summed)) * 1e15:.0f} fs)")
    axes.axvspan(*budget.JITTER_BAND, color="gray", alpha=0.12)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"phase noise by source at {options.corner}, {label}, estimate", fontsize=9)
    axes.set_ylim(-170, -80)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)
    print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
