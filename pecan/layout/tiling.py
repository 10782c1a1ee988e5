import math

import gdstk

from pecan.layout.bitcell import Plan


def pitch(cell):
    plan = Plan(cell)
    return plan.width, plan.height


def place(cell, rows, columns):
    """Origin and mirroring of every bitcell, row by row from the bottom left.
    Odd columns are mirrored about y and odd rows about x, so rails, wells and
    bitlines of neighbours coincide."""
    width, height = pitch(cell)
    placements = []
    for row in range(rows):
        for column in range(columns):
            mirror_x = column % 2 == 1
            mirror_y = row % 2 == 1
            x = (column + (1 if mirror_x else 0)) * width
            y = (row + (1 if mirror_y else 0)) * height
            placements.append((row, column, round(x, 4), round(y, 4), mirror_x, mirror_y))
    return placements


def block(cell, bitcell_cell, tap_cell, tap_width, rows, columns, name="block"):
    """A rows by columns tile of bitcells with a tap column at each side, as a gdstk cell."""
    width, height = pitch(cell)
    top = gdstk.Cell(name)

    def put(target, x, y, mirror_x, mirror_y):
        rotation, reflect = 0.0, False
        if mirror_x and mirror_y:
            rotation = math.pi
        elif mirror_x:
            rotation, reflect = math.pi, True
        elif mirror_y:
            reflect = True
        top.add(gdstk.Reference(target, (x, y), rotation=rotation, x_reflection=reflect))

    for row, column, x, y, mirror_x, mirror_y in place(cell, rows, columns):
        put(bitcell_cell, round(tap_width + x, 4), y, mirror_x, mirror_y)
    right = round(tap_width + columns * width, 4)
    for row in range(rows):
        mirror_y = row % 2 == 1
        y = round((row + (1 if mirror_y else 0)) * height, 4)
        put(tap_cell, 0.0, y, False, mirror_y)
        put(tap_cell, right, y, False, mirror_y)
    return top
