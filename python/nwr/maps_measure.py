# ---------------------------------------------------------------------------
# maps_measure.py   counts, windows and edges of photon trains
# ---------------------------------------------------------------------------
import math

from nwr import model_decks

MODEL_FIGURES = ("photons", "counts", "first_ns", "period_ns", "model_afterpulses",
                 "latched", "latch_events", "hotspot_end", "wire_end_ua")

# latch rule of the bench nanowire: resistive for longer than this
HEAL_LEVEL = 0.01
LATCH_LIMIT = 50e-9

# Two windows differing by one count are settled: a pattern that misses
# one photon in eleven gives windows of twelve that differ by one.
SETTLED_SPREAD = 1


class MapError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def parse_run(text):
    """Figures and count times ('count_ns = t' lines) of one map testbench run."""
    figures = {}
    counts = []
    try:
        for name, value in model_decks.figure_lines(text, strict=True):
            if name == "count_ns":
                counts.append(value)
            else:
                figures[name] = value
    except ValueError as error:
        raise MapError(str(error)) from error
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise MapError(f"the run printed no {', '.join(missing)}")
    if int(figures["counts"]) != len(counts):
        raise MapError(f"{int(figures['counts'])} counts, but {len(counts)} count times")
    if any(later < earlier for earlier, later in zip(counts, counts[1:])):
        raise MapError("count times out of order")
    return figures, counts


# ---------------------------------------------------------------------------
# Trains
# ---------------------------------------------------------------------------

def photon_times(first, period, number):
    if period <= 0 or number < 1:
        raise MapError("a train needs a positive period and at least one photon")
    return [first + index * period for index in range(number)]


def afterpulses(counts, photons):
    """Counts with no photon since the previous count (or since the start)."""
    result = 0
    previous = -math.inf
    for count in counts:
        if not any(previous < photon <= count for photon in photons):
            result += 1
        previous = count
    return result


def windows(counts, photons, warmup, length):
    """Counts in two windows of length photon periods, after warmup photons."""
    if warmup < 0 or length < 1 or len(photons) < warmup + 2 * length:
        raise MapError(f"{len(photons)} photons do not hold {warmup} + 2 x {length}")
    period = photons[1] - photons[0] if len(photons) > 1 else 0.0
    start = photons[warmup]
    middle = start + length * period
    stop = middle + length * period
    first = sum(1 for count in counts if start <= count < middle)
    second = sum(1 for count in counts if middle <= count < stop)
    return first, second


def train_figures(counts, first, period, number, warmup, length):
    photons = photon_times(first, period, number)
    window_a, window_b = windows(counts, photons, warmup, length)
    return {
        "photons": number,
        "counts": len(counts),
        "window_a": window_a,
        "window_b": window_b,
        "count_mhz": (window_a + window_b) / (2 * length * period) * 1e3,
        "settled": int(abs(window_a - window_b) <= SETTLED_SPREAD),
        "afterpulses": afterpulses(counts, photons),
    }


def latch_events(times, state, level=HEAL_LEVEL, limit=LATCH_LIMIT):
    """Spells with the hotspot state above level for longer than limit."""
    if len(times) != len(state) or len(times) < 2:
        raise MapError("times and states must be equal lists of two or more points")
    events = 0
    since = None
    counted = False
    for time, value in zip(times, state):
        if value > level:
            if since is None:
                since = time
                counted = False
            if not counted and time - since > limit:
                events += 1
                counted = True
        else:
            since = None
    return events


# ---------------------------------------------------------------------------
# Edges of a map
# ---------------------------------------------------------------------------

def flags(row):
    """Yes/no properties of one map point (a row with numbers, status ok)."""
    window = 2 * int(row["window_photons"])
    counted = int(row["window_a"]) + int(row["window_b"])
    return {
        "full": counted >= window,
        "silent": int(row["counts"]) == 0,
        "latched": int(row["latched"]) > 0 or int(row["latch_events"]) > 0,
        "afterpulses": int(row["afterpulses"]) > 0,
    }


def transitions(rows, sweep, name):
    """Neighbouring codes of a sweep where the flag name changes.

    Rows that failed are skipped, so an edge next to a failed point spans it.
    Returns (code before, code after, flag before, flag after) in code order.
    """
    points = sorted(((int(row[sweep]), flags(row)[name]) for row in rows
                     if row.get("status") == "ok"), key=lambda point: point[0])
    codes = [code for code, _ in points]
    if len(set(codes)) != len(codes):
        raise MapError(f"a {sweep} code appears twice")
    return [(before[0], after[0], before[1], after[1])
            for before, after in zip(points, points[1:]) if before[1] != after[1]]


def codes_with(rows, sweep, name):
    return sorted(int(row[sweep]) for row in rows
                  if row.get("status") == "ok" and flags(row)[name])
