from pecan.layout import bitcell, thin

DRAWERS = {"rows": bitcell, "thin": thin}

# nets that run along a row of the array, and along a column
ROW_NETS = {"rows": ("WWL", "RWL"), "thin": ("WBL", "WBLB", "RBL")}
COLUMN_NETS = {"rows": ("WBL", "WBLB", "RBL"), "thin": ("WWL", "RWL")}


def plan(cell):
    return DRAWERS[cell.arrangement].Plan(cell)


def draw(cell):
    return DRAWERS[cell.arrangement].draw(cell)
