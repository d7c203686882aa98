"""Loop filter design arithmetic"""

import argparse
import sys

import numpy as np
from scipy.optimize import brentq


def open_loop(freq, r1, c1, c2, r3, c3, icp, kvco, ndiv, tref):
    s = 2j * np.pi * freq
    zero_branch = r1 + 1 / (s * c1)
    output_branch = r3 + 1 / (s * c3)
    z_in = 1 / (1 / zero_branch + s * c2 + 1 / output_branch)
    z = z_in / (s * c3 * output_branch)
    return icp * kvco * z / (ndiv * s) * np.exp(-s * tref / 2)


def crossover(gain, **loop):
    fc = brentq(lambda f: abs(gain * open_loop(f, **loop)) - 1, 1e4, 1e9)
    margin = 180 + np.degrees(np.angle(open_loop(fc, **loop)))
    return fc, margin


def design(fc, zero_ratio, c2, r3, c3, icp, kvco, ndiv, tref):
    # Pick R1 so that the loop crosses at fc with C1 set by the zero.
    def miss(r1):
        c1 = zero_ratio / (2 * np.pi * fc * r1)
        loop = dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, icp=icp, kvco=kvco, ndiv=ndiv, tref=tref)
        return crossover(1.0, **loop)[0] - fc

    r1 = brentq(miss, 100.0, 1e6)
    return r1, zero_ratio / (2 * np.pi * fc * r1)


def spread(r1, c1, c2, r3, c3_range, icp, kvco, ndiv_list, gains, tref):
    rows = []
    for gain in gains:
        for ndiv in ndiv_list:
            for c3 in c3_range:
                loop = dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, icp=icp, kvco=kvco, ndiv=ndiv, tref=tref)
                fc, margin = crossover(gain, **loop)
                rows.append((gain, ndiv, c3, fc, margin))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fc", type=float, default=2.0e6)
    parser.add_argument("--zero-ratio", type=float, default=6.0)
    parser.add_argument("--icp", type=float, default=800e-6)
    parser.add_argument("--kvco", type=float, default=75e6)
    parser.add_argument("--c2", type=float, default=0.1e-12)
    parser.add_argument("--r3", type=float, default=500.0)
    parser.add_argument("--c3", type=float, nargs=2, default=[1.2e-12, 2.1e-12])
    parser.add_argument("--tref", type=float, default=16e-9)
    args = parser.parse_args(argv)

    # Design at N = 32, unit gain and the middle of the C3 range
    c3_mid = sum(args.c3) / 2
    print(f"designing for fc = {args.fc / 1e6:.2f} MHz, zero at fc/{args.zero_ratio:g}", flush=True)
    r1, c1 = design(args.fc, args.zero_ratio, args.c2, args.r3, c3_mid, args.icp, args.kvco, 32, args.tref)
    print(f"r1_ohm = {r1:.0f}")
    print(f"c1_pf = {c1 * 1e12:.2f}")

    # Judge the spread of gain, N and C3
    rows = spread(r1, c1, args.c2, args.r3, args.c3, args.icp, args.kvco, [31, 32], [0.75, 1.0, 1.35], args.tref)
    for gain, ndiv, c3, fc, margin in rows:
        print(f"gain {gain:.2f}  N {ndiv}  C3 {c3 * 1e12:.1f} pF  fc {fc / 1e6:.2f} MHz  margin {margin:.1f} deg")
    print(f"fc_low_mhz = {min(r[3] for r in rows) / 1e6:.3f}")
    print(f"fc_high_mhz = {max(r[3] for r in rows) / 1e6:.3f}")
    print(f"margin_min_deg = {min(r[4] for r in rows):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
