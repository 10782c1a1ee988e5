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
