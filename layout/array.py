#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

WORDS = 16
BITS = 16

# all coordinates in nm
CELL_WIDTH = 4300
CELL_HEIGHT = 3040
TIE_HEIGHT = 1300

# a tie row sits below each of these rows; 16 is the top of the array
TIE_ROWS = (0, 8, 16)

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_text": (8, 25),
    "metal2": (10, 0),
    "metal2_text": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_OUTPUT = os.path.join(ROOT, "build", "gds", "array.gds")

# bit cell, side q on the left; the right half is its mirror image
HALF_CELL = {
    "activ": [
        (220, -150, 820, 860),  # n3, bl contact shared with the row below
        (270, 1270, 470, 2140),  # n1
        (270, 1270, 570, 1570),
        (270, 1840, 570, 2140),
        (1440, 560, 2040, 1570),  # p3
        (1440, 1570, 1590, 3190),  # p5 and p1
        (1440, 2890, 1740, 3190),
    ],
    "gatpoly": [
        (-150, 190, 150, 520),  # wl contact, shared with the next column
        (-150, 930, 150, 1230),  # nwl contact
        (90, 1640, 1260, 1770),  # n1 gate, on to p5
        (1260, 1640, 1790, 2140),  # p5
        (1260, 2320, 1790, 2820),  # p1
        (1660, 1640, 1790, 2820),
    ],
    "cont": [
        (380, -80, 540, 80),  # bl
        (-80, 290, 80, 450),  # wl
        (-80, 1000, 80, 1160),  # nwl
        (590, 630, 750, 790),  # a, n3 side
        (1510, 630, 1670, 790),  # a, p3 side
        (340, 1340, 500, 1500),  # q, n1 side
        (1510, 1340, 1670, 1500),  # q, p3 side
        (340, 1910, 500, 2070),  # vss
        (1510, 2960, 1670, 3120),  # vdd
    ],
    "metal1": [
        (245, -105, 675, 105),  # bl, wide for the Metal1 area rule
        (540, 630, 1720, 790),  # a
        (290, 1340, 1720, 1500),  # q
        (-145, 1885, 550, 2095),  # vss
    ],
    "via1": [
        (365, -95, 555, 95),  # bl
        (-95, 1895, 95, 2085),  # vss
    ],
    "metal2": [
        (-100, 0, 100, CELL_HEIGHT),  # vss
        (360, 0, 560, CELL_HEIGHT),  # bl
    ],
}

WHOLE_CELL = {
    "gatpoly": [
        (-150, 190, CELL_WIDTH + 150, 490),  # wl
        (-150, 930, CELL_WIDTH + 150, 1130),  # nwl
        (1260, 930, CELL_WIDTH - 1260, 1230),  # p3 and p4 gates
        (1710, 1670, 2010, 1970),  # qb gate contact
        (2290, 2080, 2590, 2380),  # q gate contact
    ],
    "cont": [
        (1780, 1740, 1940, 1900),
        (2360, 2150, 2520, 2310),
    ],
    "metal1": [
        (-145, 285, CELL_WIDTH + 145, 450),  # wl
        (-145, 970, CELL_WIDTH + 145, 1160),  # nwl
        (-145, 2930, CELL_WIDTH + 145, 3150),  # vdd
        # q to the gates of n2, p2 and p6
        (1440, 1340, 1600, 2310),
        (1440, 2150, 2520, 2310),
        (2360, 2100, 2520, 2360),
        # qb to the gates of n1, p1 and p5
        (1780, 1690, 1940, 1950),
        (1780, 1740, 2860, 1900),
        (2700, 1340, 2860, 1900),
    ],
    "via1": [
        (2055, 2945, 2245, 3135),  # vdd
    ],
    "metal2": [
        (2050, 0, 2250, CELL_HEIGHT),  # vdd
    ],
    "nwell": [
        (1130, 0, CELL_WIDTH - 1130, CELL_HEIGHT),
    ],
    "psd": [
        (1140, 0, CELL_WIDTH - 1140, CELL_HEIGHT),
    ],
}

# substrate tie on each column edge, well tie in the middle of the well
HALF_TIE = {
    "activ": [(-150, 440, 150, 860)],
    "psd": [(-250, 340, 250, 960)],
    "cont": [(-80, 570, 80, 730)],
    "metal1": [(-145, 440, 145, 860)],
    "via1": [(-95, 555, 95, 745)],
    "via2": [(-95, 555, 95, 745)],
    "metal2": [(-100, 0, 100, TIE_HEIGHT), (360, 0, 560, TIE_HEIGHT)],
}

WHOLE_TIE = {
    "activ": [(2000, 440, 2300, 860)],
    "cont": [(2070, 570, 2230, 730)],
    "metal1": [(2005, 440, 2295, 860)],
    "via1": [(2055, 555, 2245, 745)],
    "metal2": [(2050, 0, 2250, TIE_HEIGHT)],
    "metal3": [(-145, 540, CELL_WIDTH + 145, 760)],  # vss
    "nwell": [(1130, 0, CELL_WIDTH - 1130, TIE_HEIGHT)],
}

# label positions inside one cell, before any mirroring
BL_X = 460
WL_Y = 367
NWL_Y = 1065
TIE_LABEL_Y = 650


def mirrored(box):
    left, bottom, right, top = box
    return (CELL_WIDTH - right, bottom, CELL_WIDTH - left, top)


def draw(layout, cell, half, whole):
    for name, boxes in list(half.items()) + list(whole.items()):
        layer = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(layer).insert(db.Box(*box))
    for name, boxes in half.items():
        layer = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(layer).insert(db.Box(*mirrored(box)))


def row_origins():
    # bottom edge and mirror flag of every row, and the bottom edge of every tie row
    rows = []
    ties = []
    y = 0
    for row in range(WORDS + 1):
        if row in TIE_ROWS:
            ties.append(y)
            y += TIE_HEIGHT
        if row == WORDS:
            break
        rows.append((y, row % 2 == 1))
        y += CELL_HEIGHT
    return rows, ties, y


def column_x(column, x):
    # x inside column's cell, mirrored for odd columns
    if column % 2:
        return (column + 1) * CELL_WIDTH - x
    return column * CELL_WIDTH + x


def place(top, cell, column, y, flip_y):
    mirror_x = column % 2 == 1
    x = (column + 1) * CELL_WIDTH if mirror_x else column * CELL_WIDTH
    if mirror_x and flip_y:
        trans = db.Trans(db.Trans.R180, x, y + CELL_HEIGHT)
    elif mirror_x:
        trans = db.Trans(db.Trans.M90, x, y)
    elif flip_y:
        trans = db.Trans(db.Trans.M0, x, y + CELL_HEIGHT)
    else:
        trans = db.Trans(db.Trans.R0, x, y)
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def label(layout, top, layer_name, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer_name])).insert(db.Text(text, db.Trans(x, y)))


def build():
    layout = db.Layout()
    layout.dbu = 0.001

    bitcell = layout.create_cell("bitcell")
    draw(layout, bitcell, HALF_CELL, WHOLE_CELL)
    tie = layout.create_cell("tie")
    draw(layout, tie, HALF_TIE, WHOLE_TIE)

    top = layout.create_cell("array")
    rows, ties, _ = row_origins()
    for column in range(BITS):
        for y, flip_y in rows:
            place(top, bitcell, column, y, flip_y)
        for y in ties:
            place(top, tie, column, y, False)

    # ports: bitlines and supplies in the bottom tie row, wordlines at the left end
    bottom = ties[0] + TIE_LABEL_Y
    for column in range(BITS):
        label(layout, top, "metal2_text", f"bl{column}", column_x(column, BL_X), bottom)
        label(layout, top, "metal2_text", f"blb{column}", column_x(column, CELL_WIDTH - BL_X), bottom)
    for row, (y, flip_y) in enumerate(rows):
        wl = y + CELL_HEIGHT - WL_Y if flip_y else y + WL_Y
        nwl = y + CELL_HEIGHT - NWL_Y if flip_y else y + NWL_Y
        label(layout, top, "metal1_text", f"wl{row}", -60, wl)
        label(layout, top, "metal1_text", f"nwl{row}", -60, nwl)
    label(layout, top, "metal2_text", "vdd", CELL_WIDTH // 2, bottom)
    label(layout, top, "metal3_text", "vss", CELL_WIDTH // 2 + 600, bottom)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the 16 x 16 bit-cell array as GDS.")
    parser.add_argument("output", nargs="?", default=DEFAULT_OUTPUT)
    args = parser.parse_args(argv)

    layout = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    layout.write(args.output)

    _, _, height = row_origins()
    cell_um2 = CELL_WIDTH * CELL_HEIGHT / 1e6
    array_um2 = BITS * CELL_WIDTH * height / 1e6
    print(f"bit cell {CELL_WIDTH / 1000:.2f} x {CELL_HEIGHT / 1000:.2f} um = {cell_um2:.2f} um2")
    print(f"array {BITS * CELL_WIDTH / 1000:.2f} x {height / 1000:.2f} um = {array_um2:.0f} um2")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
