#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_jitter.py   noise terms and jitter estimate by corner
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nwr.noise import read_figures  # noqa: E402

TERMS = (
    ("noise_idle_mv", "vamp, wire idle"),
    ("noise_hot_mv", "vamp, hotspot resistive"),
    ("comp_noise_mv", "comparator input"),
    ("vthr_noise_mv", "vthr"),
)


def corner_figures(folder):
    text = ""
    for name in ("run.log", "post.log"):
        with open(os.path.join(folder, name)) as handle:
            text += handle.read()
    names = [term for term, _ in TERMS] + ["slope_v_per_ns", "rms_ps", "ready_op"]
    return read_figures(text, names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+", help="CORNER=FOLDER of one jitter run each")
    options = parser.parse_args()

    corners = []
    for item in options.folders:
        corner, _, folder = item.partition("=")
        if not folder:
            parser.error(f"{item}: expected CORNER=FOLDER")
        corners.append((corner, corner_figures(folder)))

    figure, (noise_axis, jitter_axis) = plt.subplots(1, 2, figsize=(8, 3.2),
                                                      gridspec_kw={"width_ratios": [3, 2]})
    width = 0.8 / len(TERMS)
    for index, (term, label) in enumerate(TERMS):
        positions = [number + (index - (len(TERMS) - 1) / 2) * width for number in range(len(corners))]
        noise_axis.bar(positions, [figures[term] for _, figures in corners], width, label=label)
    noise_axis.set_xticks(range(len(corners)), [corner for corner, _ in corners])
    noise_axis.set_ylabel("rms noise, 1 kHz to 10 GHz (mV)")
    noise_axis.legend(fontsize=7)

    # A corner whose noise analyses did not start idle is drawn hatched.
    for number, (_, figures) in enumerate(corners):
        valid = figures["ready_op"] >= 1
        jitter_axis.bar(number, figures["rms_ps"], 0.6, color="tab:blue" if valid else "white",
                        edgecolor="tab:blue", hatch=None if valid else "//")
        jitter_axis.annotate(f"{figures['slope_v_per_ns']:.3f} V/ns",
                             (number, figures["rms_ps"]), ha="center", va="bottom", fontsize=7)
    jitter_axis.axhline(20, color="tab:red", linewidth=1, label="limit")
    jitter_axis.set_xticks(range(len(corners)), [corner for corner, _ in corners])
    jitter_axis.set_ylabel("jitter estimate (ps rms)")
    jitter_axis.legend(fontsize=7, loc="lower right")
    for axis in (noise_axis, jitter_axis):
        axis.tick_params(axis="x", labelsize=7)
        axis.grid(axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
