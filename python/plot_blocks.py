#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_blocks.py   block diagram of the readout macro
# ---------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

# name, centre x, centre y, label
BLOCKS = (
    ("regs", 1.0, 2.4, "nwr_regs\nSPI registers\nGray counter"),
    ("bias", 3.4, 4.4, "nwr_bias\nreference, lines,\nvset, vthr, rdy"),
    ("dac", 5.8, 4.4, "nwr_dac\n6-bit PMOS DAC\non vdd_bias"),
    ("input", 5.8, 2.4, "nwr_input\n20 kohm load,\nquench switch"),
    ("amp", 8.2, 2.4, "nwr_amp\nCc, M1, cascodes"),
    ("servo", 8.2, 4.4, "nwr_servo\nMiller OTA"),
    ("comp", 8.2, 0.4, "nwr_comp\nhysteretic\ncomparator"),
    ("latch", 5.8, 0.4, "nwr_latch\nSR latch"),
    ("delay", 3.4, 0.4, "nwr_delay\nhold-off, steer,\nblank"),
)

# polyline from its first point to an arrow at its last, label and its place
WIRES = (
    (((4.35, 4.4), (4.85, 4.4)), "vbp, vbpd", (4.6, 4.48)),
    (((5.8, 3.85), (5.8, 2.95)), "code current", (6.3, 3.4)),
    (((6.75, 2.4), (7.25, 2.4)), "snspd", (7.0, 2.48)),
    (((8.05, 2.95), (8.05, 3.85)), "vamp", (7.75, 3.4)),
    (((8.35, 3.85), (8.35, 2.95)), "vservo", (8.7, 3.4)),
    (((8.2, 1.85), (8.2, 0.95)), "vamp", (8.45, 1.4)),
    (((7.25, 0.4), (6.75, 0.4)), "det", (7.0, 0.48)),
    (((4.85, 0.5), (4.35, 0.5)), "q", (4.6, 0.58)),
    (((4.35, 0.3), (4.85, 0.3)), "rst, blank", (4.6, 0.1)),
    (((5.8, 0.95), (5.8, 1.85)), "q", (5.9, 1.4)),
    (((3.4, 0.95), (3.4, 3.2), (4.6, 3.2), (4.6, 4.2), (4.85, 4.2)), "steer", (4.0, 3.28)),
    (((5.8, -0.15), (5.8, -0.35), (1.0, -0.35), (1.0, 1.85)), "count", (3.4, -0.3)),
    (((1.95, 2.4), (2.6, 2.4), (2.6, 5.2), (9.6, 5.2)), "codes: bias, quench, miller, hold-off",
     (6.0, 5.28)),
)

WIDTH = 1.9
HEIGHT = 1.1


def main(argv):
    if len(argv) != 2:
        print("usage: plot_blocks.py OUTPUT.png", file=sys.stderr)
        return 2
    centres = {name: (x, y) for name, x, y, _ in BLOCKS}
    figure, axis = plt.subplots(figsize=(8, 4.4))
    for name, x, y, label in BLOCKS:
        drawn = name in ("amp", "servo", "comp")
        axis.add_patch(FancyBboxPatch((x - WIDTH / 2, y - HEIGHT / 2), WIDTH, HEIGHT,
                                      boxstyle="round,pad=0.03",
                                      facecolor="#dbe9f6" if drawn else "#f2f2f2",
                                      edgecolor="black", linewidth=0.8))
        axis.text(x, y, label, ha="center", va="center", fontsize=7)

    for points, label, (x, y) in WIRES:
        xs = [point[0] for point in points]
        ys = [point[1] for point in points]
        axis.plot(xs[:-1], ys[:-1], color="black", linewidth=0.7)
        axis.annotate("", points[-1], points[-2], arrowprops={"arrowstyle": "->", "linewidth": 0.7})
        axis.text(x, y, label, ha="center", va="bottom", fontsize=6, color="#333333")

    # pins
    axis.annotate("snspd pin", (5.8 - WIDTH / 2, 2.6), (3.6, 2.6), fontsize=7, ha="center",
                  va="center", arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
    axis.text(3.4, 4.98, "iref", ha="center", fontsize=6)
    axis.text(1.0, 3.05, "sclk, csn, mosi, miso", ha="center", fontsize=7)
    axis.text(9.6, -0.7, "shaded: drawn and extracted", ha="right", fontsize=7)

    axis.set_xlim(-0.2, 9.8)
    axis.set_ylim(-0.8, 5.5)
    axis.set_axis_off()
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
