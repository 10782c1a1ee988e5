import math

import gdstk

from pecan import rules
from pecan.layout import bitcell
from pecan.layout.drawing import Drawing

TILE = "bitcell_tile"
TILE_ROWS = 2
TILE_COLUMNS = 2
ROW_NETS = ("WWL", "RWL")
COLUMN_NETS = ("WBL", "WBLB", "RBL")


def pitch(cell):
    plan = bitcell.plan(cell)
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


def net_name(label, row, column, arrangement="rows"):
    # a thin cell stands turned in signoff's row: its bitlines run along the row and its word lines across
    if arrangement == "thin":
        row, column = column, row
    if label in ROW_NETS:
        return f"{label}{row}"
    if label in COLUMN_NETS:
        return f"{label}{column}"
    return label


def tile(cell, bitcell_drawing, tap_drawing, tap_width, rows=TILE_ROWS, columns=TILE_COLUMNS):
    """The signed-off tile: a block whose ports are labelled in its top cell.
    Every bitcell pin is repeated in the top cell on its own metal, named by row or column."""
    width, height = pitch(cell)
    drawing = Drawing(TILE)
    parts = (cell, bitcell_drawing.cell, tap_drawing.cell, tap_width, rows, columns)
    drawing.cell.add(*block(*parts, name=TILE).references)
    flat = block(*parts, name=f"{TILE}_flat").flatten()
    texts = {text: (metal, pin) for metal, (_, pin, text) in rules.METALS.items()}

    seen = set()
    for label in flat.labels:
        metal, pin = texts[(label.layer, label.texttype)]
        x, y = label.origin
        row = min(int((y + 1e-6) // height), rows - 1)
        column = min(max(int((x - tap_width + 1e-6) // width), 0), columns - 1)
        name = net_name(label.text, row, column, cell.arrangement)
        for polygon in flat.polygons:
            if (polygon.layer, polygon.datatype) != pin or not polygon.contain(label.origin):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            key = (name, metal, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))
            if key not in seen:
                seen.add(key)
                drawing.pin(metal, name, *key[2:])
    drawing.boundary(round(2 * tap_width + columns * width, 4), round(rows * height, 4))
    return drawing


def tile_ports(rows=TILE_ROWS, columns=TILE_COLUMNS):
    ports = [f"{net}{row}" for row in range(rows) for net in ROW_NETS]
    ports += [f"{net}{column}" for column in range(columns) for net in COLUMN_NETS]
    return ports + ["VDD", "VSS"]
