"""Draws the model's 50 ms records of every corner into one PNG.

Usage: plot_records.py RECORDS_DIR OUT.png, after model/records.py has run at
each corner.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
PANELS = [("slow_step", "40 mV offset step, slow mode, tone on"),
          ("gain_change", "12 to 36 dB change under the sequencer, tone on"),
          ("offset_steps", "offset +40, -40, +20, -20, 0 mV, slow mode")]
PERIOD = 1e-4


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_records.py RECORDS_DIR OUT.png")
    folder, out = sys.argv[1:]
    records = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"records_{corner}.csv")
        if not os.path.isfile(path):
            sys.exit(f"missing {path}: run model/records.py {corner} first")
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.dtype.names != ("time", "slow_step", "gain_change", "offset_steps") or data.size < 1000:
            sys.exit(f"{path}: unexpected columns or too few rows")
        records[corner] = data

    figure, axes = plt.subplots(3, 1, figsize=(7.0, 6.4), dpi=100, sharex=True)
    for axis, (column, label) in zip(axes, PANELS):
        tt = records["tt"]
        axis.plot(tt["time"] * 1e3, tt[column], color="0.8", linewidth=0.4, label="tt, raw")
        for corner in CORNERS:
            data = records[corner]
            centre, average = measure.period_average(data["time"], data[column], PERIOD)
            axis.plot(centre * 1e3, average, linewidth=1.0, label=f"{corner}, tone period average")
        axis.axhspan(-0.05, 0.05, color="tab:green", alpha=0.12, linewidth=0)
        axis.set_ylabel("output (V)")
        axis.set_ylim(-1.5, 1.5)
        axis.set_title(label, fontsize=9, loc="left")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, ncol=3, loc="upper right")
    axes[-1].set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
