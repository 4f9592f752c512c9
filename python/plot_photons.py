#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_photons.py   plot one photon of a photon bench's record
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nwr.waves import read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, default=95e-9)
    parser.add_argument("--stop", type=float, default=150e-9)
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    table = read_table(options.table)
    picked = [index for index, time in enumerate(table["time"]) if options.start <= time <= options.stop]
    time = [table["time"][index] * 1e9 for index in picked]

    def trace(axis, name, scale, label):
        axis.plot(time, [table[name][index] * scale for index in picked], label=label, linewidth=1)

    figure, axes = plt.subplots(4, 1, figsize=(7, 7.5), sharex=True)
    trace(axes[0], "trig", 1, "photon")
    trace(axes[0], "count", 1, "count (V)")
    trace(axes[0], "blank", 1, "blank (V)")
    trace(axes[1], "snspd", 1e3, "snspd (mV)")
    trace(axes[1], "vamp", 1e3, "vamp (mV)")
    trace(axes[2], "wire", 1e6, "wire current (uA)")
    trace(axes[3], "h", 1, "hotspot state h")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right", fontsize=7)
    axes[-1].set_xlabel("time (ns)")
    if options.title:
        axes[0].set_title(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
