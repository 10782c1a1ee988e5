from pecan.layout import bitcell

DRAWERS = {"rows": bitcell}


def plan(cell):
    return DRAWERS[cell.arrangement].Plan(cell)


def draw(cell):
    return DRAWERS[cell.arrangement].draw(cell)
