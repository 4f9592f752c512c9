# ---------------------------------------------------------------------------
# pulses.py   edges, pulse counts and window extremes
# ---------------------------------------------------------------------------


def _check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must be equal lists of two or more points")


def rising_edges(times, values, high, low):
    """Times where values rise through high after having been below low.

    The level between low and high is a hysteresis band, so a slow or
    ringing edge counts once.  The time is interpolated at the crossing
    of the mid level.
    """
    _check(times, values)
    if not low < high:
        raise ValueError("low must lie below high")
    middle = 0.5 * (low + high)
    edges = []
    armed = values[0] < low
    crossing = None
    for index in range(1, len(values)):
        previous, value = values[index - 1], values[index]
        if previous < middle <= value:
            fraction = (middle - previous) / (value - previous)
            crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
        if armed and value >= high:
            edges.append(crossing if crossing is not None else times[index])
            armed = False
        elif not armed and value < low:
            armed = True
            crossing = None
    return edges


def falling_edges(times, values, high, low):
    return rising_edges(times, [-value for value in values], -low, -high)


def window(times, values, start, stop):
    """Samples between start and stop, with the interpolated end values."""
    _check(times, values)
    if not start < stop:
        raise ValueError("the window must have start before stop")
    inside = [value for time, value in zip(times, values) if start < time < stop]
    return [value_at(times, values, start)] + inside + [value_at(times, values, stop)]


def value_at(times, values, when):
    _check(times, values)
    if not times[0] <= when <= times[-1]:
        raise ValueError(f"time {when} lies outside the record")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            fraction = (when - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]
