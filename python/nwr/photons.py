# ---------------------------------------------------------------------------
# photons.py   figures of the photon benches
# ---------------------------------------------------------------------------
"""Counts, latch state, delays and wire figures of a photon train.

Reads the table that a photon bench writes (time, trig, count, vdd, rdy,
the hotspot state h, the wire current, snspd, vamp, blank and the nominal
bias current of the code) and prints one line 'name = number' a figure.
The wire counts as latched when, 100 ns after the last photon, its hotspot
is still open or it carries less than 80% of the code's nominal current.
The macro counts as ready when, just before the first photon, rdy is high
and the wire carries its code current within 5%.
"""

import os
import sys

from . import pulses
from .waves import WaveError, column, read_table

HEAL_LEVEL = 0.01
REBIAS_SHARE = 0.8
READY_TOLERANCE = 0.05
READY_LEAD = 0.1e-9
LATCH_CHECK_DELAY = 100e-9
BIAS_WINDOW = 5e-9
PEAK_WINDOW = 5e-9
BASELINE_LEAD = 0.5e-9


def figures(table, startup=False):
    time = column(table, "time")
    trig = column(table, "trig")
    count = column(table, "count")
    supply = column(table, "vdd")
    state = column(table, "h")
    wire = [abs(value) for value in column(table, "wire")]
    node = column(table, "snspd")
    vamp = column(table, "vamp")
    blank = column(table, "blank")
    ready_line = column(table, "rdy")
    nominal = column(table, "nominal")[0]
    if nominal <= 0:
        raise WaveError("the nominal bias current must be positive")
    vdd = supply[-1]

    photons = pulses.rising_edges(time, trig, 0.7, 0.3)
    if not photons:
        raise WaveError("no photon in the record")
    counts = pulses.rising_edges(time, count, 0.7 * vdd, 0.3 * vdd)
    blank_ends = pulses.falling_edges(time, blank, 0.7 * vdd, 0.3 * vdd)

    first, last = photons[0], photons[-1]
    bias = max(pulses.window(time, wire, first - BIAS_WINDOW, first - 0.1e-9))
    before = first - READY_LEAD
    ready = int(pulses.value_at(time, ready_line, before) > 0.5 * vdd
                and abs(pulses.value_at(time, wire, before) - nominal) <= READY_TOLERANCE * nominal)
    check = last + LATCH_CHECK_DELAY
    if check > time[-1]:
        raise WaveError("the record ends before the latch check")
    state_end = pulses.value_at(time, state, check)
    wire_end = pulses.value_at(time, wire, check)
    latched = int(state_end > HEAL_LEVEL or wire_end < REBIAS_SHARE * nominal)

    delays = []
    for photon in photons:
        after = [edge for edge in counts if edge > photon]
        if after and (photon == last or after[0] < photons[photons.index(photon) + 1]):
            delays.append(after[0] - photon)

    bounds = photons[1:] + [time[-1]]
    baselines = [pulses.value_at(time, vamp, photon - BASELINE_LEAD) for photon in photons]
    after_blank = []
    for photon, bound in zip(photons, bounds):
        ends = [edge for edge in blank_ends if photon < edge < bound]
        if ends:
            after_blank.append(min(pulses.window(time, vamp, ends[0], bound)))
    peaks = []
    for photon in photons:
        start = pulses.value_at(time, node, photon)
        peaks.append(max(pulses.window(time, node, photon, photon + PEAK_WINDOW)) - start)

    result = {
        "photons": len(photons),
        "counts": len(counts),
        "extra_counts": len(counts) - len(photons),
        "latched": latched,
        "ready": ready,
        "bias_ua": bias * 1e6,
        "wire_end_ua": wire_end * 1e6,
        "peak_wire_ua": max(pulses.window(time, wire, first, time[-1])) * 1e6,
        "vamp_base_min_mv": min(baselines) * 1e3,
        "vamp_base_max_mv": max(baselines) * 1e3,
        "pulse_ratio": peaks[1] / peaks[0] if len(peaks) > 1 and peaks[0] > 0 else 0.0,
        "node_peak_mv": peaks[0] * 1e3,
    }
    if len(peaks) > 1:
        result["node_peak2_mv"] = peaks[1] * 1e3
    if startup:
        # the last photon is the first one after the hold
        result["spurious"] = len([edge for edge in counts if edge < last])
        result["detected"] = len([edge for edge in counts if edge >= last])
    if delays:
        result["delay_ns"] = delays[0] * 1e9
        result["delay_max_ns"] = max(delays) * 1e9
    if after_blank:
        result["vamp_after_blank_min_mv"] = min(after_blank) * 1e3
    if len(photons) > 1:
        start = photons[1]
        result["peak_wire_release_ua"] = max(pulses.window(time, wire, first + 5e-9, start)) * 1e6
    return result


def main(argv):
    arguments = argv[1:]
    startup = "--startup" in arguments
    arguments = [argument for argument in arguments if argument != "--startup"]
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "photons.dat")
    try:
        values = figures(read_table(path), startup)
    except (WaveError, ValueError) as error:
        print(f"photons: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
