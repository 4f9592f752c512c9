# ---------------------------------------------------------------------------
# waves.py   ngspice wrdata reader
# ---------------------------------------------------------------------------
"""Read the tables that the benches write with wrdata.

The decks set wr_singlescale and wr_vecnames, so a table is one header
line of vector names followed by rows of numbers, the scale first.
"""

import math


class WaveError(ValueError):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveError(f"{path}: repeated column names")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveError(f"{path}: the scale {names[0]} is not monotonic")
    return columns


def column(table, name):
    lowered = {key.lower(): key for key in table}
    key = lowered.get(name.lower())
    if key is None:
        raise WaveError(f"no column {name}; have {', '.join(table)}")
    return table[key]
