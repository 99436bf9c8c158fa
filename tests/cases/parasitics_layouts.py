# Layouts for the parasitics tests, drawn into the folder given as argument
#
# The channels are those of parasitics_pair.ext: 2 um by 10 um, lower left
# corners at x = 0, 3, 6, 9 um on rows y = 0 and 12 um. Device A sits at
# (3, 0) and (6, 12), device B at (6, 0) and (3, 12).
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
TOPMETAL2 = (134, 0)

CHANNELS = [(x, y) for y in (0, 12) for x in (0, 3, 6, 9)]
UNITS_A = [(3, 0), (6, 12)]
UNITS_B = [(6, 0), (3, 12)]


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def gates(layout, cell, shift=0.0):
    for x, y in CHANNELS:
        draw(layout, cell, GATPOLY, x + shift, y - 0.2, x + 2 + shift, y + 10.2)


# Same metal over every channel, clipped at the channel edges
def equal_metal(layout, cell):
    for y in (0, 12):
        draw(layout, cell, METAL1, -1, y + 1, 12, y + 1.5)
    for x, y in CHANNELS:
        draw(layout, cell, METAL2, x + 0.5, y + 2, x + 1.5, y + 4)
    draw(layout, cell, METAL2, 8, 0, 8.9, 10)
    draw(layout, cell, TOPMETAL2, -2, -2, 13, 24)


# Metal3 sliver of 1 nm by height um inside each listed channel
def slivers(layout, cell, units, height):
    for x, y in units:
        draw(layout, cell, METAL3, x + 1, y + 5, x + 1.001, y + 5 + height)


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)

    def write(layout, cell):
        layout.write(str(folder / f"{cell.name}.gds"))

    layout, cell = new_cell("parasitics_pair")
    gates(layout, cell)
    write(layout, cell)

    # GatPoly half a micron off the channels of the .ext
    layout, cell = new_cell("parasitics_shifted")
    gates(layout, cell, shift=0.5)
    write(layout, cell)

    metal_cases = {
        "parasitics_metal_equal": ([], 0),
        "parasitics_metal_under": (UNITS_B, 0.9),
        "parasitics_metal_under_swapped": (UNITS_A, 0.9),
        "parasitics_metal_over": (UNITS_B, 1.1),
        "parasitics_metal_over_swapped": (UNITS_A, 1.1),
    }
    for name, (units, height) in metal_cases.items():
        layout, cell = new_cell(name)
        gates(layout, cell)
        equal_metal(layout, cell)
        slivers(layout, cell, units, height)
        write(layout, cell)

    # Lone Metal3 track, 30 um by 0.42 um, labelled track
    layout, cell = new_cell("parasitics_track")
    draw(layout, cell, METAL3, 0, 0, 30, 0.42)
    cell.shapes(layout.layer(*METAL3_TEXT)).insert(db.DText("track", db.DTrans(db.DVector(15, 0.21))))
    write(layout, cell)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: parasitics_layouts.py FOLDER")
    main(Path(sys.argv[1]))
