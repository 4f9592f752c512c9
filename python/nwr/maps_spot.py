# ---------------------------------------------------------------------------
# maps_spot.py   transistor spot checks of the count-rate maps
# ---------------------------------------------------------------------------
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import maps_measure, model_decks, photons, pulses
from .maps_measure import MapError
from .waves import WaveError, column, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
POINTS = os.path.join(ROOT, "build", "maps", "spot_points.csv")
DECK = os.path.join(ROOT, "bench", "maps", "train.spice")
RESULT = "spots.csv"
WORKERS = 3

# the spot train, as the counting bench: ten photons, the first at 100 ns
PHOTONS = 10
FIRST_NS = 100.0
TAIL_NS = 105.0

POINT_COLUMNS = ("spot", "corner", "map", "bias", "quench", "holdoff", "miller", "period_ns",
                 "reason")
TRANSISTOR_COLUMNS = ("transistor_counts", "transistor_latched", "transistor_latch_events",
                      "transistor_afterpulses", "transistor_peak_wire_ua",
                      "transistor_wire_end_ua", "transistor_status")
SPOT_COLUMNS = (POINT_COLUMNS
                + ("model_counts", "model_latched", "model_latch_events", "model_afterpulses",
                   "model_status")
                + TRANSISTOR_COLUMNS + ("agree",))


# ---------------------------------------------------------------------------
# Choice of points
# ---------------------------------------------------------------------------

def at_period(rows, period):
    return [row for row in rows if float(row["period_ns"]) == period]


def choose(maps, corner, typical):
    """Spot points of one corner from its map rows {map: rows}.

    Every corner gets both sides of the bias map's lowest counting edge at
    20 MHz, the top bias code and the weakest quench code at 33 MHz, and the
    longest hold-off at 20 MHz. The typical corner adds the lowest latched
    bias code and the strongest quench code.
    """
    spots = []

    def add(name, reason, period, **codes):
        point = {"bias": 20, "quench": 32, "holdoff": 2}
        point.update(codes)
        key = f"{corner}-{name}-b{point['bias']}-q{point['quench']}-h{point['holdoff']}-p{period:g}"
        if any(spot["spot"] == key for spot in spots):
            return
        spots.append(dict(point, spot=key, corner=corner, map=name, miller=1,
                          period_ns=period, reason=reason))

    bias = at_period(maps["bias"], 50.0)
    edges = [edge for edge in maps_measure.transitions(bias, "bias", "full")
             if not edge[2] and edge[3]]
    if edges:
        below, above = edges[0][0], edges[0][1]
        add("bias", "last code short of full counting, 20 MHz", 50.0, bias=below)
        add("bias", "first code of full counting, 20 MHz", 50.0, bias=above)
    else:
        add("bias", "no counting edge in the map, lowest code above 0", 50.0, bias=1)
    add("bias", "top of the sweep, 33 MHz", 30.0, bias=43)
    add("quench", "weakest quench code, 33 MHz", 30.0, quench=1)
    add("holdoff", "longest hold-off, 20 MHz", 50.0, holdoff=0)
    if typical:
        latched = maps_measure.codes_with(bias, "bias", "latched")
        if latched:
            add("bias", "lowest latched bias code, 20 MHz", 50.0, bias=latched[0])
        add("quench", "strongest quench code, 33 MHz", 30.0, quench=127)
    return spots


def agreement(row):
    if row.get("model_status") != "ok" or row.get("transistor_status") != "ok":
        return "failed"
    model_latched = int(row["model_latched"]) > 0 or int(row["model_latch_events"]) > 0
    transistor_latched = (int(row["transistor_latched"]) > 0
                          or int(row["transistor_latch_events"]) > 0)
    same = (int(row["model_counts"]) == int(row["transistor_counts"])
            and model_latched == transistor_latched)
    return "yes" if same else "no"


# ---------------------------------------------------------------------------
# Transistor runs (command bench of signoff)
# ---------------------------------------------------------------------------

def render(template, header, netlist, spot):
    period = float(spot["period_ns"])
    stop = FIRST_NS + (PHOTONS - 1) * period + TAIL_NS
    text = template
    for name, value in (("BIAS", int(spot["bias"])), ("QUENCH", int(spot["quench"])),
                        ("HOLDOFF", int(spot["holdoff"])), ("MILLER", int(spot["miller"])),
                        ("PERIOD", f"{period:g}n"), ("PHOTONS", PHOTONS),
                        ("FIRST", f"{FIRST_NS:g}n"), ("TSTOP", f"{stop:g}n")):
        text = text.replace(f"@{name}@", str(value))
    return model_decks.render(text, header, netlist, ROOT, {})


def measure(table):
    """Figures of a spot run's record, on the rules of the photon benches."""
    found = photons.figures(table)
    if found["ready"] != 1:
        raise MapError("the macro was not idle and ready at the first photon")
    time = column(table, "time")
    vdd = column(table, "vdd")[-1]
    trig = pulses.rising_edges(time, column(table, "trig"), 0.7, 0.3)
    counts = pulses.rising_edges(time, column(table, "count"), 0.7 * vdd, 0.3 * vdd)
    return {
        "transistor_counts": int(found["counts"]),
        "transistor_latched": int(found["latched"]),
        "transistor_latch_events": maps_measure.latch_events(time, column(table, "h")),
        "transistor_afterpulses": maps_measure.afterpulses(counts, trig),
        "transistor_peak_wire_ua": round(found["peak_wire_ua"], 3),
        "transistor_wire_end_ua": round(found["wire_end_ua"], 3),
        "transistor_status": "ok",
    }


def simulate(folder, spot):
    with open(os.path.join(folder, "train.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "train.spice"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "train.log")) as handle:
        problems = model_decks.failures(handle.read())
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with {result.returncode}")
    row = dict(spot)
    if problems:
        row["transistor_status"] = "error: " + "; ".join(problems[:3])
        return row
    try:
        row.update(measure(read_table(os.path.join(folder, "photons.dat"))))
    except (WaveError, MapError, ValueError) as error:
        row["transistor_status"] = f"error: {error}"
    return row


def bench():
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"spot bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        with open(POINTS, newline="") as handle:
            spots = [row for row in csv.DictReader(line for line in handle
                                                   if not line.startswith("#"))
                     if row["corner"] == corner]
        with open(DECK) as handle:
            template = handle.read()
    except OSError as error:
        print(f"spot bench: {error}", file=sys.stderr)
        return 1
    if not spots:
        print(f"spot bench: no spot points for {corner} in {POINTS}", file=sys.stderr)
        return 1

    folders = []
    for spot in spots:
        folder = os.path.join(work, spot["spot"])
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "train.spice"), "w") as handle:
            handle.write(render(template, header, netlist, spot))
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(simulate, folders, spots))

    columns = POINT_COLUMNS + TRANSISTOR_COLUMNS
    with open(os.path.join(work, RESULT), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore",
                                lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, "") for name in columns})
    failed = sum(1 for row in rows if row.get("transistor_status") != "ok")
    for row in rows:
        print(f"{row['spot']}: {row.get('transistor_status')}, "
              f"counts {row.get('transistor_counts', '-')}, "
              f"latched {row.get('transistor_latched', '-')}")
    print(f"spot_runs = {len(rows)}")
    print(f"spot_failed = {failed}")
    return 1 if failed else 0
