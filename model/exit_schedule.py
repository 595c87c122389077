import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import measure  # noqa: E402
import runblock  # noqa: E402
from pbs_model import exit_schedule, gain_change, nominal_gain  # noqa: E402

OFFSET = 0.04
TONE = 2.5e-3 * 2
TONE_FREQ = 10e3
BAND = 0.05
PHASES = 8
MODES = (1, 2, 3, 4, 0)    # fast, exit steps 1 to 3, slow, as numbered in the deck


def worst_settling(corners, count, tone, single):
    if single:
        corners = [corners[0]] * 4 + [corners[4]]
    corner_at = exit_schedule(count, corners)
    worst = 0.0
    for phase in np.arange(PHASES) * 2 * np.pi / PHASES:
        time, vout = gain_change(nominal_gain(0), nominal_gain(4), OFFSET, corner_at, 3e-3,
                                 tone=tone, tone_phase=phase)
        if tone:
            time, vout = measure.period_average(time, vout, 1 / TONE_FREQ)
        worst = max(worst, measure.settling_time(time, vout, time[0], 0.0, BAND))
        if not tone:
            break
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--slow-hz", type=float, required=True)
    args = parser.parse_args()
    code, figures, errors, _ = runblock.run(os.path.join(ROOT, "benches", "blocks", "replica_modes.sp"),
                                            args.corner)
    if code or errors:
        sys.exit("replica_modes deck failed")
    resistance = [figures[f"r_mode{mode}_mohm"] for mode in MODES]
    corners = [args.slow_hz * resistance[4] / r for r in resistance]
    print("corners_hz = " + " ".join(f"{c:.0f}" for c in corners))
    for count in (100, 32):
        for single in (True, False):
            for tone in (0.0, TONE):
                name = ("single" if single else "steps") + ("_tone" if tone else "")
                settled = worst_settling(corners, count, tone, single)
                print(f"count{count}_{name}_us = {settled * 1e6:.0f}")


if __name__ == "__main__":
    main()
