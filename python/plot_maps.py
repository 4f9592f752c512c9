#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_maps.py   plots of the count-rate maps
# ---------------------------------------------------------------------------
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# corner, label, colour, line; the lines differ so that equal maps stay visible
CORNERS = (("tt_1v20_27c", "tt", "tab:blue", (0, ())),
           ("ss_1v08_m40c", "ss", "tab:orange", (0, (5, 2))),
           ("ff_1v32_85c", "ff", "tab:green", (0, (1, 1.5))))
MAPS = {
    "bias":    ("bias", "bias code (0.5 uA a step)", "quench 32, hold-off 2"),
    "quench":  ("quench", "quench code", "bias 20, hold-off 2"),
    "holdoff": ("holdoff", "hold-off code", "bias 20, quench 32"),
}


def read_rows(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def plot(name, results, output):
    sweep, label, held = MAPS[name]
    series = {}
    for corner, _, _, _ in CORNERS:
        for row in read_rows(os.path.join(results, f"map_{name}_{corner}.csv")):
            series.setdefault(float(row["period_ns"]), {}).setdefault(corner, []).append(row)
    periods = sorted(series, reverse=True)

    figure, axes = plt.subplots(len(periods), 1, figsize=(6.4, 1.9 * len(periods) + 0.7),
                                sharex=True, squeeze=False)
    for axis, period in zip(axes[:, 0], periods):
        photon_rate = 1e3 / period
        axis.axhline(photon_rate, color="0.6", linewidth=0.8, linestyle=":")
        for corner, short, colour, line in CORNERS:
            rows = sorted(series[period].get(corner, []), key=lambda row: int(row[sweep]))
            good = [row for row in rows if row["status"] == "ok"]
            codes = [int(row[sweep]) for row in good]
            axis.plot(codes, [float(row["count_mhz"]) for row in good], color=colour,
                      linestyle=line, linewidth=1.6 if short == "tt" else 1.2,
                      marker="." if len(codes) < 20 else None, label=short)
            latched = [row for row in good
                       if int(row["latched"]) > 0 or int(row["latch_events"]) > 0]
            axis.scatter([int(row[sweep]) for row in latched],
                         [float(row["count_mhz"]) for row in latched], marker="x", s=45,
                         color=colour, linewidths=1.4, zorder=3)
            pulsing = [row for row in good if int(row["afterpulses"]) > 0]
            axis.scatter([int(row[sweep]) for row in pulsing],
                         [float(row["count_mhz"]) for row in pulsing], marker="^", s=45,
                         facecolors="none", edgecolors=colour, zorder=3)
            failed = [row for row in rows if row["status"] != "ok"]
            axis.scatter([int(row[sweep]) for row in failed], [0.0] * len(failed), marker="s",
                         s=18, color="black")
        axis.set_ylim(-0.05 * photon_rate * 1.2, photon_rate * 1.2)
        axis.set_ylabel("counts (MHz)")
        axis.set_title(f"photons at {photon_rate:.3g} MHz, {held}", fontsize=9)
        axis.grid(True, linewidth=0.3)

    # legend entries for the marks
    top = axes[0, 0]
    top.scatter([], [], marker="x", color="0.3", label="latched or held")
    top.scatter([], [], marker="^", facecolors="none", edgecolors="0.3", label="afterpulses")
    top.scatter([], [], marker="s", color="black", s=18, label="run failed")
    top.legend(fontsize=7, ncol=6, loc="lower right")
    axes[-1, 0].set_xlabel(label)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--results", default=os.path.join(ROOT, "results", "maps"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img"))
    parser.add_argument("--maps", default=",".join(MAPS))
    options = parser.parse_args()
    try:
        for name in options.maps.split(","):
            if name not in MAPS:
                raise ValueError(f"no map {name}; maps are {', '.join(MAPS)}")
            output = os.path.join(options.out, f"map_{name}.png")
            plot(name, options.results, output)
            print(f"plot_maps: {output}, {os.path.getsize(output) // 1024} kB")
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_maps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
