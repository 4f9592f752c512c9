# ---------------------------------------------------------------------------
# model_measure.py   block figures for the readout model
# ---------------------------------------------------------------------------
"""Figures of the model's parameters from block simulations.

Every function takes plain lists (times and values, or frequencies and
complex responses) and raises ValueError where the record cannot give its
figure, so that a failed measurement never becomes a number.
"""

import math

from . import pulses
from .waves import column


# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------

def two_pole_fit(frequencies, responses, low, high):
    """Gain and two real poles (Hz) of an inverting amplifier response.

    H = -A / ((1 + jf/f1)(1 + jf/f2)), so -1/H = a0 + a1 jf - a2 f^2 with
    a0 = 1/A, a1 = (1/f1 + 1/f2)/A and a2 = 1/(A f1 f2). Both parts are
    linear in the coefficients and are fitted by least squares between low
    and high, each point weighted by |H|^2 so that its relative error counts.
    """
    if len(frequencies) != len(responses):
        raise ValueError("frequencies and responses must be equal lists")
    points = [(f, -1.0 / h) for f, h in zip(frequencies, responses) if low <= f <= high and h != 0]
    if len(points) < 3:
        raise ValueError("fewer than three points in the fit band")
    s00 = s01 = s11 = b0 = b1 = 0.0
    n11 = d11 = 0.0
    for f, y in points:
        weight = 1.0 / abs(y) ** 2
        x1 = -f * f
        s00 += weight
        s01 += weight * x1
        s11 += weight * x1 * x1
        b0 += weight * y.real
        b1 += weight * x1 * y.real
        n11 += weight * f * y.imag
        d11 += weight * f * f
    determinant = s00 * s11 - s01 * s01
    if determinant <= 0:
        raise ValueError("the fit band does not determine the poles")
    a0 = (b0 * s11 - b1 * s01) / determinant
    a2 = (s00 * b1 - s01 * b0) / determinant
    a1 = n11 / d11
    if a0 <= 0 or a1 <= 0 or a2 <= 0:
        raise ValueError("the response is not an inverting two-pole low-pass")
    product = a0 / a2
    total = a1 / a0 * product
    discriminant = total * total - 4.0 * product
    if discriminant < 0:
        raise ValueError("the poles are complex")
    first = 0.5 * (total - math.sqrt(discriminant))
    second = 0.5 * (total + math.sqrt(discriminant))
    return 1.0 / a0, first, second


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------

def comparator_law(slopes, delays):
    """Fixed delay and overdrive integral of a comparator, from ramp delays.

    The model trips once the overdrive has integrated to K and then waits a
    fixed delay d0. On a ramp of slope s that gives d = d0 + sqrt(2K/s),
    which is fitted in 1/sqrt(s). Returns (d0, K) in the units of the input
    (seconds and volts give seconds and volt-seconds).
    """
    if len(slopes) != len(delays) or len(slopes) < 2:
        raise ValueError("two or more ramps are needed")
    if any(slope <= 0 for slope in slopes):
        raise ValueError("every ramp slope must be positive")
    xs = [1.0 / math.sqrt(slope) for slope in slopes]
    mean_x = sum(xs) / len(xs)
    mean_d = sum(delays) / len(delays)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise ValueError("the ramps must differ in slope")
    rise = sum((x - mean_x) * (d - mean_d) for x, d in zip(xs, delays)) / spread
    if rise <= 0:
        raise ValueError("the delay does not fall with the ramp slope")
    return mean_d - rise * mean_x, 0.5 * rise * rise


def comparator_delay(fixed, integral, slope):
    return fixed + math.sqrt(2.0 * integral / slope)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossing(times, values, level, falling, after=None):
    """First time after 'after' where values cross level, and the slope there."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must be equal lists of two or more points")
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        previous, value = values[index - 1], values[index]
        if (falling and previous > level >= value) or (not falling and previous < level <= value):
            span = times[index] - times[index - 1]
            fraction = (previous - level) / (previous - value)
            return times[index - 1] + fraction * span, (value - previous) / span
    raise ValueError(f"no {'falling' if falling else 'rising'} crossing of {level:g}")


def _edge(times, values, vdd, rising, after=None):
    finder = pulses.rising_edges if rising else pulses.falling_edges
    edges = [edge for edge in finder(times, values, 0.7 * vdd, 0.3 * vdd)
             if after is None or edge > after]
    if not edges:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge")
    return edges[0]


# ---------------------------------------------------------------------------
# Decision, timers, switch and steering
# ---------------------------------------------------------------------------

def decision_figures(table, trip_fall, trip_rise, node_volts, idle_until):
    """Figures of one run of the decision bench.

    The table holds vamp, det, q, count, steer, blank, rdy and vdd, the node
    current with the node held at node_volts, and the steered code current
    into the wire. Times come back in seconds and conductances in siemens.
    """
    time = column(table, "time")
    vamp = column(table, "vamp")
    det = column(table, "det")
    q = column(table, "q")
    count = column(table, "count")
    steer = column(table, "steer")
    blank = column(table, "blank")
    vdd = column(table, "vdd")[0]
    node = column(table, "node")
    wire = column(table, "wire")
    if vdd <= 0 or node_volts <= 0:
        raise ValueError("the supply and the node voltage must be positive")
    if pulses.value_at(time, column(table, "rdy"), idle_until) < 0.5 * vdd:
        raise ValueError("rdy is low at the start of the run")

    cross, slope = crossing(time, vamp, trip_fall, falling=True)
    det_rise = _edge(time, det, vdd, True, cross)
    q_rise = _edge(time, q, vdd, True, cross)
    count_rise = _edge(time, count, vdd, True, cross)
    q_fall = _edge(time, q, vdd, False, q_rise)
    steer_fall = _edge(time, steer, vdd, False, q_rise)
    blank_fall = _edge(time, blank, vdd, False, q_fall)
    back, _ = crossing(time, vamp, trip_rise, falling=False, after=det_rise)
    det_fall = _edge(time, det, vdd, False, back - 1e-9)

    # switch conductance over the idle node's own load
    conductance = [current / node_volts for current in node]
    idle = pulses.value_at(time, conductance, idle_until)
    switch = [value - idle for value in conductance]
    on = pulses.value_at(time, switch, q_fall - 0.2e-9)
    if on <= 0:
        raise ValueError("the quench switch does not close")
    closing_low, _ = crossing(time, switch, 0.1 * on, falling=False, after=q_rise)
    closing_high, _ = crossing(time, switch, 0.9 * on, falling=False, after=q_rise)
    closed, _ = crossing(time, switch, 0.5 * on, falling=False, after=q_rise)
    released, _ = crossing(time, switch, 0.75 * on, falling=True, after=q_fall)
    opened = None
    for index in range(1, len(time)):
        if time[index] > released and switch[index - 1] > 0.2 * on >= switch[index]:
            opened = time[index - 1] + (switch[index - 1] - 0.2 * on) / (
                switch[index - 1] - switch[index]) * (time[index] - time[index - 1])
    if opened is None or opened - released < 0.6e-9:
        raise ValueError("no damper phase after the release")
    plateau = pulses.window(time, switch, released + 0.25e-9, opened - 0.25e-9)
    damper = sum(plateau) / len(plateau)

    # edge of the release, from the closed switch down to the damper
    release_high, _ = crossing(time, switch, damper + 0.9 * (on - damper), falling=True, after=q_fall)
    release_low, _ = crossing(time, switch, damper + 0.1 * (on - damper), falling=True,
                              after=release_high)
    damper_high, _ = crossing(time, switch, 0.9 * damper, falling=True, after=released + 0.25e-9)
    damper_low, _ = crossing(time, switch, 0.1 * damper, falling=True, after=damper_high)

    # code current into the wire: steered away behind q, back on a ramp
    code_current = pulses.value_at(time, wire, idle_until)
    if code_current <= 0:
        raise ValueError("no code current before the photon")
    steered, _ = crossing(time, wire, 0.5 * code_current, falling=True, after=q_rise)
    return_low, _ = crossing(time, wire, 0.1 * code_current, falling=False, after=steer_fall)
    return_high, _ = crossing(time, wire, 0.9 * code_current, falling=False, after=return_low)
    ramp = return_high - return_low

    return {
        "slope": -slope,
        "comp_delay": det_rise - cross,
        "comp_release": det_fall - back,
        "latch_q": q_rise - det_rise,
        "latch_count": count_rise - det_rise,
        "holdoff": q_fall - q_rise,
        "steer": steer_fall - q_rise,
        "blank": blank_fall - q_fall,
        "close": closed - q_rise,
        "switch_edge": (closing_high - closing_low) / math.log(9.0),
        "switch_on": on,
        "release": released - q_fall,
        "damper": opened - q_fall,
        "damper_conductance": damper,
        "release_edge": (release_low - release_high) / math.log(9.0),
        "damper_edge": (damper_low - damper_high) / math.log(9.0),
        "steer_off": steered - q_rise,
        "return_start": return_low - steer_fall - 0.125 * ramp,
        "return_end": return_high - steer_fall + 0.125 * ramp,
        "code_current": code_current,
    }


def release_charges(table, split, window):
    """Charge that the release draws out of the wire, in coulombs, from a
    record of one photon through the transistors.

    The wire's shortfall below its code current is integrated from count's
    fall for split seconds (the selected bits opening) and from there to the
    end of the window (the damper opening). Both are positive where the wire
    carries less than its code current.
    """
    time = column(table, "time")
    count = column(table, "count")
    wire = column(table, "wire")
    nominal = column(table, "nominal")
    vdd = column(table, "vdd")[0]
    if vdd <= 0 or not 0 < split < window:
        raise ValueError("the supply must be positive and the split inside the window")
    count_rise = _edge(time, count, vdd, True)
    count_fall = _edge(time, count, vdd, False, count_rise)
    if count_fall + window > time[-1]:
        raise ValueError("the record ends inside the release window")
    charges = [0.0, 0.0]
    for index in range(1, len(time)):
        for part, (start, end) in enumerate(((0.0, split), (split, window))):
            low = max(time[index - 1], count_fall + start)
            high = min(time[index], count_fall + end)
            if high <= low:
                continue
            share = (0.5 * (low + high) - time[index - 1]) / (time[index] - time[index - 1])
            shortfall = (nominal[index - 1] - wire[index - 1]
                         + share * (nominal[index] - wire[index] - nominal[index - 1] + wire[index - 1]))
            charges[part] += shortfall * (high - low)
    return charges[0], charges[1]


# ---------------------------------------------------------------------------
# Quench code
# ---------------------------------------------------------------------------

def quench_resistance(code, bits):
    """Switch resistance of a code from the resistances of its bits, LSB first."""
    if not 0 < code < 2 ** len(bits):
        raise ValueError(f"code {code} selects no bit or a bit beyond {len(bits)}")
    if any(value <= 0 for value in bits):
        raise ValueError("every bit resistance must be positive")
    return 1.0 / sum(1.0 / value for bit, value in enumerate(bits) if code >> bit & 1)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def error_percent(model, reference):
    if reference <= 0:
        raise ValueError("the reference delay must be positive")
    return abs(model - reference) / reference * 100.0
