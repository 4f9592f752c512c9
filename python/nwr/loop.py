# ---------------------------------------------------------------------------
# loop.py   phase margin and pole-pair Q from frequency responses
# ---------------------------------------------------------------------------

import cmath
import math


def _unwrapped_degrees(response):
    phases = []
    offset = 0.0
    previous = None
    for value in response:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase + offset - previous > 180:
                offset -= 360
            while phase + offset - previous < -180:
                offset += 360
        phases.append(phase + offset)
        previous = phase + offset
    return phases


def phase_margin(frequencies, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T.

    T is the return ratio (positive at low frequency for negative feedback).
    The crossing is the first where |T| falls through 1, interpolated on a
    log-frequency axis; the margin is 180 degrees plus the unwrapped phase of T.
    """
    if len(frequencies) != len(loop_gain) or len(frequencies) < 2:
        raise ValueError("frequencies and gains must be equal lists of two or more points")
    magnitudes = [abs(value) for value in loop_gain]
    if magnitudes[0] <= 1:
        raise ValueError("the loop gain is below 1 at the lowest frequency")
    phases = _unwrapped_degrees(loop_gain)
    if abs(phases[0]) > 45:
        raise ValueError("the return ratio must start near 0 degrees; pass -T for a raw loop transfer")
    for index in range(1, len(magnitudes)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            high = math.log(magnitudes[index - 1])
            low = math.log(magnitudes[index])
            fraction = high / (high - low)
            log_f = math.log(frequencies[index - 1]) + fraction * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return 180.0 + phase, math.exp(log_f)
    raise ValueError("the loop gain never falls through 1")


def pole_pair_q(frequencies, response):
    """Q of the dominant pole pair of a low-pass response.

    At the natural frequency a second-order low-pass has turned by 90
    degrees, and its magnitude there is Q times the low-frequency value.
    """
    if len(frequencies) != len(response) or len(frequencies) < 3:
        raise ValueError("frequencies and responses must be equal lists of three or more points")
    phases = _unwrapped_degrees(response)
    start = phases[0]
    reference = abs(response[0])
    if reference == 0:
        raise ValueError("zero response at the lowest frequency")
    for index in range(1, len(phases)):
        turned_before = start - phases[index - 1]
        turned = start - phases[index]
        if turned_before < 90 <= turned:
            fraction = (90 - turned_before) / (turned - turned_before)
            magnitude = abs(response[index - 1]) + fraction * (
                abs(response[index]) - abs(response[index - 1]))
            log_f = math.log(frequencies[index - 1]) + fraction * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            return magnitude / reference, math.exp(log_f)
    raise ValueError("the response never turns by 90 degrees")
