"""Comparator offset over fixed mismatch seeds, from benches/blocks/comp_offset.sp.

Prints each seed's figures, then the mean, the sample standard deviation and
the largest hysteresis. Two decks run at a time.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runblock  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "blocks", "comp_offset.sp")


def one(corner, seed):
    code, figures, errors, rundir = runblock.run(DECK, corner, mismatch=True, seed=seed)
    if code != 0 or errors or "offset_mv" not in figures:
        raise RuntimeError(f"seed {seed} at {corner} gave no offset; see {rundir}/run.log")
    return seed, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda seed: one(args.corner, seed), range(1, args.seeds + 1)))

    for seed, figures in results:
        print(f"seed {seed:2d}: offset {figures['offset_mv']:+7.3f} mV, hysteresis {figures['hysteresis_mv']:+6.3f} mV, "
              f"at 0.8 V {figures['offset_cm0p8_mv']:+7.3f} mV, at 1.0 V {figures['offset_cm1p0_mv']:+7.3f} mV")
    offsets = np.array([figures["offset_mv"] for _, figures in results])
    hysteresis = np.array([figures["hysteresis_mv"] for _, figures in results])
    print(f"corner = {args.corner}")
    print(f"samples = {len(offsets)}")
    print(f"offset_mean_mv = {offsets.mean():.3f}")
    print(f"offset_sigma_mv = {offsets.std(ddof=1):.3f}")
    print(f"offset_mean_3sigma_mv = {abs(offsets.mean()) + 3 * offsets.std(ddof=1):.3f}")
    print(f"offset_max_abs_mv = {np.abs(offsets).max():.3f}")
    print(f"hysteresis_max_abs_mv = {np.abs(hysteresis).max():.3f}")


if __name__ == "__main__":
    main()
