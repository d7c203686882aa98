#!/usr/bin/env python3
# Lock point's spread over mismatch samples

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import budget  # noqa: E402

PARTS = {"path": "path_ps_per_mv", "pfd": "pfd_ps_per_mv", "lock": "lock_ps_per_mv"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
LOOP_LINE = re.compile(r"^\s*(N = (\d+), band \d+ searched at \S+ C): Kvco (\S+) MHz/V, Icp (\S+) uA")
FILTER = ("fit_r1_kohm", "fit_c1_pf", "fit_c2_pf", "fit_r3_kohm", "fit_c3_pf")
# The loops are rebuilt from Kvco and Icp printed to 0.1 MHz/V and 1 uA, so they must give the
# model's own supply_dj within this share.
AGREEMENT = 0.01


class SpreadError(Exception):
    pass


def figures(text, where):
    """The 'name = number' lines of a bench's output; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SpreadError(f"{where}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"{where}: {match[1]} is not finite")
        found[match[1]] = value
    return found


def read_samples(folder, expected):
    """(sample, slopes by part in ps/mV) for every mismatch sample of a lock_point run folder."""
    logs = sorted(Path(folder).glob("spec/lock_point/*sample_*/command.log"))
    samples = []
    for log in logs:
        number = re.search(r"sample_(\d+)$", log.parent.name)
        found = figures(log.read_text(errors="replace"), log)
        missing = [name for name in PARTS.values() if name not in found]
        if missing:
            raise SpreadError(f"{log}: no {', '.join(missing)}; the sample's run failed")
        samples.append((int(number[1]), {part: found[name] for part, name in PARTS.items()}))
    if len(samples) != expected:
        raise SpreadError(f"{folder} holds {len(samples)} samples of lock_point, not {expected}")
    samples.sort(key=lambda sample: sample[0])
    if len({sample[1]["lock"] for sample in samples}) == 1:
        raise SpreadError("every sample gave the same slope, so nothing shows that mismatch acts")
    return samples


def worst(samples, key):
    """The sample with the largest key; the first of equals."""
    if not samples:
        raise SpreadError("no sample to judge")
    chosen = samples[0]
    for sample in samples[1:]:
        if key(sample) > key(chosen):
            chosen = sample
    return chosen


def spread(samples):
    """Mean and standard deviation of each part over the samples."""
    if len(samples) < 2:
        raise SpreadError("a spread needs two samples or more")
    return {part: (statistics.fmean(sample[1][part] for sample in samples),
                   statistics.stdev(sample[1][part] for sample in samples)) for part in PARTS}


def model_loops(text, where):
    """The loops, lock slope and supply_dj that a model bench printed."""
    found = figures(text, where)
    wanted = [*FILTER, "fit_lock_ps_per_mv", "supply_dj_ps"]
    if missing := [name for name in wanted if name not in found]:
        raise SpreadError(f"{where}: no {', '.join(missing)}; the model run failed or had no lock point slope")
    r1, c1, c2, r3, c3 = (found[name] for name in FILTER)
    loop_filter = budget.Filter(r1 * 1e3, c1 * 1e-12, c2 * 1e-12, r3 * 1e3, c3 * 1e-12)
    loops = []
    for line in text.splitlines():
        if match := LOOP_LINE.match(line):
            try:
                kvco, icp = float(match[3]) * 1e6, float(match[4]) * 1e-6
            except ValueError:
                raise SpreadError(f"{where}: garbled loop line {line.strip()!r}") from None
            loops.append((match[1], budget.Loop(icp, kvco, int(match[2]), loop_filter)))
    if not loops:
        raise SpreadError(f"{where}: no lock point's loop line")
    return {"loops": loops, "lock": found["fit_lock_ps_per_mv"], "supply_dj": found["supply_dj_ps"]}


def supply_dj(loops, ripple, lock):
    """Worst supply_dj (ps) over the loops from the ripple run's (tank, clkbuf) timing, the lock slope in ps/mV."""
    tank, clkbuf = ripple
    return max(budget.ripple_total(budget.measured_ripple(loop, tank, clkbuf, lock * 1e-9)) for _, loop in loops) * 1e12


def checked_model(text, where, ripple):
    """The model's loops, once they give its own supply_dj again."""
    model = model_loops(text, where)
    model["ripple"] = ripple
    again = supply_dj(model["loops"], ripple, model["lock"])
    if abs(again - model["supply_dj"]) > AGREEMENT * model["supply_dj"]:
        raise SpreadError(f"{where}: the loops read back give supply_dj {again:.3f} ps, not the model's "
                          f"{model['supply_dj']:.3f} ps")
    return model


def main(argv=None):
    parser = argparse.ArgumentParser(description="slope of the lock point by part over mismatch samples")
    parser.add_argument("folder", help="the --out folder of a lock_point run with samples")
    parser.add_argument("--samples", type=int, default=10, help="samples that the run must hold")
    parser.add_argument("--model", help="the model bench's command.log at the same corner, for supply_dj; "
                        f"its {budget.RIPPLE_FILE} must be beside it")
    options = parser.parse_args(argv)
    try:
        samples = read_samples(options.folder, options.samples)
        model = None
        if options.model:
            ripple = budget.read_ripple(Path(options.model).with_name(budget.RIPPLE_FILE))
            model = checked_model(Path(options.model).read_text(errors="replace"), options.model, ripple)
    except (OSError, SpreadError, budget.BudgetError) as error:
        print(f"lock_point_spread: {error}", file=sys.stderr)
        return 1

    # each sample's slopes, and supply_dj from the model's loops
    print(f"{'sample':>6} {'path':>9} {'PFD+pump':>9} {'lock':>9}" + (f" {'supply_dj':>10}" if model else ""))
    jitter = {}
    for number, slope in samples:
        line = f"{number:>6} {slope['path']:+9.4f} {slope['pfd']:+9.4f} {slope['lock']:+9.4f}"
        if model:
            jitter[number] = supply_dj(model["loops"], model["ripple"], slope["lock"])
            line += f" {jitter[number]:>7.2f} ps"
        print(line, flush=True)

    # mean, spread and the worst sample
    moments = spread(samples)
    print("  mean  " + " ".join(f"{moments[part][0]:+9.4f}" for part in PARTS))
    print("  sigma " + " ".join(f"{moments[part][1]:9.4f}" for part in PARTS))
    largest = worst(samples, lambda sample: abs(sample[1]["lock"]))
    print(f"  largest lock point slope: sample {largest[0]}, {largest[1]['lock']:+.4f} ps/mV")
    results = {"samples": len(samples)}
    results |= {f"{part}_mean_ps_per_mv": moments[part][0] for part in PARTS}
    results |= {f"{part}_sigma_ps_per_mv": moments[part][1] for part in PARTS}
    results |= {"lock_worst_ps_per_mv": largest[1]["lock"], "lock_worst_sample": largest[0]}
    if model:
        noisiest = worst(samples, lambda sample: jitter[sample[0]])
        floor = supply_dj(model["loops"], model["ripple"], 0.0)
        print(f"  model at this corner: lock point {model['lock']:+.4f} ps/mV, supply_dj {model['supply_dj']:.3f} ps; "
              f"{floor:.3f} ps with no lock point slope", flush=True)
        print(f"  worst supply_dj: sample {noisiest[0]}, {jitter[noisiest[0]]:.3f} ps", flush=True)

        # ten samples only estimate the tails, so the three-sigma slopes are labelled as such
        mean, sigma = moments["lock"]
        tails = [supply_dj(model["loops"], model["ripple"], mean + sign * 3 * sigma) for sign in (1, -1)]
        print(f"  estimate at the mean +- 3 sigma ({mean + 3 * sigma:+.4f} and {mean - 3 * sigma:+.4f} ps/mV): "
              f"supply_dj {tails[0]:.3f} and {tails[1]:.3f} ps", flush=True)
        results |= {"supply_dj_model_ps": model["supply_dj"], "supply_dj_floor_ps": floor,
                    "supply_dj_worst_ps": jitter[noisiest[0]], "supply_dj_worst_sample": noisiest[0],
                    "supply_dj_3sigma_ps": max(tails)}
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
