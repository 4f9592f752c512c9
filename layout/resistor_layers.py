# ---------------------------------------------------------------------------
# resistor_layers.py   implant layers for Magic's poly resistors
# ---------------------------------------------------------------------------
"""Add nSD and EXTBlock to the rhigh and rppd cells of a GDS written by Magic.

Magic writes both resistors with pSD only. The kit's decks need EXTBlock
(111/0) over rppd and rhigh and an nSD (7/0) identical to pSD over rhigh,
so both are copied from the pSD of each generated resistor cell. Draw the
resistors with guard 0: a guard ring's pSD would be copied too.

Usage: python3 layout/resistor_layers.py FILE.gds [FILE.gds ...]
"""

import sys

import klayout.db as db

PSD = (14, 0)
ADDED = {
    "rhigh": [(7, 0), (111, 0)],
    "rppd":  [(111, 0)],
}


def mend(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    for cell in layout.each_cell():
        layers = ADDED.get(cell.name.split("_")[0])
        if not layers or psd is None:
            continue
        implant = db.Region(cell.shapes(psd)).merged()
        for layer in layers:
            shapes = cell.shapes(layout.layer(*layer))
            shapes.clear()
            shapes.insert(implant)
    layout.write(path)


if __name__ == "__main__":
    for path in sys.argv[1:]:
        mend(path)
