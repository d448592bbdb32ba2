#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

UNIT = 7.0            # capm of one unit, as in spice/cap_array.py
HALF = 3.425          # capm height of the bias capacitor
PITCH_X = 8.5         # 7 + 1.5: plates 1.22 apart, 1.2 needed (capm.2b)
PITCH_Y = 9.0         # 7 + 2.0: the strap tab needs 0.6 of it, and 1.34 from the next capm (capm.11 in Magic)
GRID = 16

SURROUND = 0.14       # met3 around capm (capm.3)
TAB = 0.6             # met3 below capm for the via2 strap
VIA = 0.2
VIA_PITCH = 0.4
TOP_BAR = 1.2         # met4 pad, 0.1 enclosure of the 3 x 3 via3
TOP_COLUMN = 0.6      # met4 along each column, kept off the tracks in the row gaps
TRACK = 0.4           # met2 under the plates
SLOTS = [-3.0, -2.3, -1.6, -0.9, 0.9, 1.6, 2.3, 3.0]   # track of bit j from the column's centre
BUS = 0.6
BUS_PITCH = 1.0

LAYERS = {
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
    "met3.label": (70, 5), "met3.pin": (70, 16), "met4.label": (71, 5), "met4.pin": (71, 16),
}
BIAS = 8              # bit index of bb in the map and the slots


# CENTROID MAP
def bit_at(row, column):
    """Bit of a grid slot (0 to 7, BIAS for bb): one quadrant's pattern mirrored about both centre lines."""
    a = 7 - row if row < 8 else row - 8
    b = 7 - column if column < 8 else column - 8
    if (a + b) % 2:
        return 7
    if a % 2:
        return 6
    a, b = a // 2, b // 2
    if (a + b) % 2:
        return 5
    if a % 2:
        return 4
    a, b = a // 2, b // 2
    if (a + b) % 2:
        return 3
    if a:
        return 2
    if row == column:
        return 0 if row == 7 else BIAS
    return 1


def centre(row, column):
    return (column - (GRID - 1) / 2) * PITCH_X, (row - (GRID - 1) / 2) * PITCH_Y


def slot(bit):
    """bb shares the track of b0: they sit in the two middle columns, never in the same one."""
    return SLOTS[0 if bit == BIAS else bit]


def snap(value):
    return round(value / 0.005) * 0.005


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def vias(self, cell, layer, x, y, columns, rows):
        for i in range(columns):
            for j in range(rows):
                cx = x + (i - (columns - 1) / 2) * VIA_PITCH
                cy = y + (j - (rows - 1) / 2) * VIA_PITCH
                self.box(cell, layer, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)

    def label(self, cell, layer, name, left, bottom, right, top):
        self.box(cell, f"{layer}.pin", left, bottom, right, top)
        text = db.DText(name, db.DTrans(db.DVector(snap((left + right) / 2), snap((bottom + top) / 2))))
        cell.shapes(self.index[f"{layer}.label"]).insert(text)

    def capacitor(self, name, height):
        """One MIM: capm centred on the origin, its plate with the strap tab below, via3 to met4 in the middle."""
        cell = self.layout.create_cell(name)
        low, high = snap(-height / 2), snap(-height / 2) + height
        self.box(cell, "capm", -UNIT / 2, low, UNIT / 2, high)
        self.box(cell, "met3", -UNIT / 2 - SURROUND, low - TAB, UNIT / 2 + SURROUND, high + SURROUND)
        self.vias(cell, "via3", 0, 0, 3, 3)
        self.box(cell, "met4", -TOP_BAR / 2, -TOP_BAR / 2, TOP_BAR / 2, TOP_BAR / 2)
        return cell, low

    def dummy(self):
        """A unit whose top plate is strapped in met4 to a via3 on its own tab, so both plates are vss."""
        cell, low = self.capacitor("cap_dummy", UNIT)
        tab_via = low - SURROUND - VIA / 2         # 0.14 from capm (capm.5)
        self.vias(cell, "via3", 0, tab_via, 3, 1)
        self.box(cell, "met4", -TOP_BAR / 2, tab_via - VIA / 2 - 0.1, TOP_BAR / 2, TOP_BAR / 2)
        return cell


def draw():
    drawing = Drawing()
    layout = drawing.layout
    top = layout.create_cell("cap_array")
    unit, unit_low = drawing.capacitor("cap_unit", UNIT)
    half, half_low = drawing.capacitor("cap_half", HALF)
    dummy = drawing.dummy()

    # UNITS AND STRAPS
    reach = {}
    for row in range(GRID):
        for column in range(GRID):
            bit = bit_at(row, column)
            x, y = centre(row, column)
            cell, low = (half, half_low) if bit == BIAS else (unit, unit_low)
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
            track = x + slot(bit)
            via = y + low - TAB / 2 - 0.1
            drawing.box(top, "via2", track - VIA / 2, via - VIA / 2, track + VIA / 2, via + VIA / 2)
            reach[column, bit] = max(reach.get((column, bit), via), via)
    assert (GRID // 2 - 1, 0) in reach and (GRID // 2 - 1, BIAS) not in reach

    # DUMMY RING
    ring = [(row, column) for row in range(-1, GRID + 1) for column in range(-1, GRID + 1)
            if row in (-1, GRID) or column in (-1, GRID)]
    for row, column in ring:
        x, y = centre(row, column)
        top.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(db.DVector(x, y))))
    plate_half = UNIT / 2 + SURROUND
    for row, column in ring:
        x, y = centre(row, column)
        # The top pin's line leaves between the two middle dummies of the north row, so no bridge there.
        if (row in (-1, GRID) and column < GRID) and not (row == GRID and column == GRID // 2 - 1):
            drawing.box(top, "met3", x + plate_half, y - 0.5, x + PITCH_X - plate_half, y + 0.5)
        if column in (-1, GRID) and row < GRID:
            drawing.box(top, "met3", x - 0.5, y + UNIT / 2, x + 0.5, y + PITCH_Y + unit_low - TAB)

    # BOTTOM-PLATE BUSES
    ring_left = centre(0, -1)[0] - plate_half
    bus_top = centre(-1, 0)[1] + unit_low - SURROUND - 1.34
    order = [7, 6, 5, 4, 3, 2, 1, 0, BIAS]
    for rank, bit in enumerate(order):
        high = bus_top - rank * BUS_PITCH
        low = high - BUS
        columns = [column for column, kind in reach if kind == bit]
        right = max(centre(0, column)[0] + slot(bit) for column in columns) + TRACK / 2 + 0.2
        drawing.box(top, "met3", ring_left, low, right, high)
        name = "bb" if bit == BIAS else f"b{bit}"
        drawing.label(top, "met3", name, ring_left, low, ring_left + BUS, high)
        for column in columns:
            track = centre(0, column)[0] + slot(bit)
            via = low + BUS / 2
            drawing.box(top, "via2", track - VIA / 2, via - VIA / 2, track + VIA / 2, via + VIA / 2)
            drawing.box(top, "met2", track - TRACK / 2, via - VIA / 2 - 0.1,
                        track + TRACK / 2, reach[column, bit] + VIA / 2 + 0.1)

    # TOP PLATE
    # A met4 line runs along every column, and only the north row joins them:
    # a line along every row would add its fringe over 240 more gaps to the
    # substrate. No line reaches over a dummy.
    left, bottom = centre(0, 0)
    right, upper = centre(GRID - 1, GRID - 1)
    for column in range(GRID):
        x = centre(0, column)[0]
        drawing.box(top, "met4", x - TOP_COLUMN / 2, bottom, x + TOP_COLUMN / 2, upper)
    drawing.box(top, "met4", left - UNIT / 2, upper - TOP_BAR / 2, right + UNIT / 2, upper + TOP_BAR / 2)
    north = centre(GRID, 0)[1] + UNIT / 2 + SURROUND
    drawing.box(top, "met4", -TOP_COLUMN / 2, upper, TOP_COLUMN / 2, north)
    drawing.label(top, "met4", "top", -TOP_COLUMN / 2, north - 2 * TOP_COLUMN, TOP_COLUMN / 2, north)

    # VSS
    x, y = centre(-1, -1)
    drawing.label(top, "met3", "vss", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    return layout


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cap_array.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw().write(str(target))
