from itertools import product
from pathlib import Path

from pecan import params
from pecan.size import space
from pecan.size.rows import Row
from pecan.size.space import Space

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FOLDERS = {
    "thin": ROOT / "sizing",
    "thin_second": CASES / "sizing_second",
    "rows": CASES / "sizing_rows",
    "rows_second": CASES / "sizing_rows_second",
}


def bitcell(name):
    return params.load_bitcell(FOLDERS[name] / "bitcell_8t.toml")


# TOY PROBLEM
# Area steps every four grid steps of a and b and is flat in c. The gain row needs a + b of about 7, which the
# smallest level (a and b under 4) cannot reach at the slow corner, so the optimum lies on the second level.

TOY = Space(("a", "b", "c"), (tuple(range(11)),) * 3,
            lambda point: None if point[0] == 10 and point[1] == 10 else 1 + point[0] // 4 + point[1] // 4)
GAIN = Row("gain", "toy.gain", "min", 7.0, ("slow", "fast"))
LEAK = Row("leak", "toy.leak", "max", 10.0, ("slow", "fast"))


def toy_run(point, row, corner):
    a, b, c = point
    if row.name == "gain":
        return a + b + 0.1 * c - (1 if corner == "slow" else 0)
    return a + 0.5 * c + (2 if corner == "fast" else 0)


def brute_force(space, rows, run):
    best = None
    for point in product(*space.grids):
        value = space.area(point)
        if value is None:
            continue
        margin = min(row.margin(run(point, row, corner)) for row in rows for corner in row.corners)
        if margin >= 0 and (best is None or (value, -margin) < (best[0], -best[1])):
            best = (value, margin, point)
    return best


def toy_levels():
    return space.levels(TOY, (0, 0, 0), count=4)
