import math
from dataclasses import dataclass, replace

from pecan import limits
from pecan.limits import LIMITS
from pecan.size import SizeError

ROWS = ("hold_snm", "write_margin", "drv")  # bitcell rows of the specification the search must meet


def sound(value):
    """The figure as a float, or None where a run gave none, a flag, text or a value that is not finite."""
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return float(value)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str  # min or max
    limit: float
    corners: tuple

    def margin(self, value):
        """Normalised margin, positive where the figure meets the limit."""
        if sound(value) is None:
            return None
        scale = abs(self.limit) if self.limit else 1.0
        if self.sense == "min":
            return (value - self.limit) / scale
        return (self.limit - value) / scale


# BITCELL ROWS

def constraints(path=LIMITS, names=ROWS, cell="bitcell_8t"):
    document = limits.document(path)
    corners = list(limits.corners(path))
    rows = []
    for name in names:
        spec = limits.spec(document, name, path)
        if spec.get("cell") != cell or spec.get("stretch") or "samples" in spec:
            raise SizeError(f"{path}: row {name} is not a binding row of {cell}")
        sense, limit = limits.sense(spec, name, path)
        own = spec.get("corners", corners)
        if not isinstance(own, list) or not own or any(corner not in corners for corner in own):
            raise SizeError(f"{path}: row {name} names corners that are not defined")
        rows.append(Row(name, spec["figure"], sense, limit, tuple(own)))
    return rows


# COLUMN READ
# The read stack of one cell discharges a read bitline loaded by sixteen cells, and the swing it reaches in a
# share of the access row must exceed the goal swing_to_offset times the sense latch's offset.

READ_SHARE = 0.25  # of the access row for the bitline; the rest is the word line, SAE chain, latch and output
# largest |mean +- 3 sigma| of the offset bench, 40 samples at five corners on the extracted latch, in
# signoff run signoff/pecan.toml at commit 19751d7 (-10.2 to 20.3 mV)
OFFSET_3SIGMA_MV = 20.3
SWING_GOAL = "swing_to_offset"


def column_row(path=LIMITS):
    """The 16-cell column read as a row of the search, with the time the bitline is given, in s."""
    document = limits.document(path)
    corners = list(limits.corners(path))
    ratio = limits.goal(document, SWING_GOAL, path)
    access = limits.spec(document, "read_access", path)
    sense, limit = limits.sense(access, "read_access", path)
    if sense != "max" or limit <= 0:
        raise SizeError(f"{path}: row read_access needs a positive max")
    return Row("column_read", "column.swing_mv", "min", ratio * OFFSET_3SIGMA_MV, tuple(corners)), \
        READ_SHARE * limit * 1e-9


# GUARD BANDS
# The search runs on the schematic netlist, and signoff on the extracted cell. On the committed thin cell the two
# agreed exactly in hold SNM and drv and within 0.5 mV in write margin (fs_125), so the guard is ten times that
# on each margin and one 10 mV step of the retention bench on drv. The column read carries its extraction in
# the cell load of pecan.size.benches and takes the same 5 mV as the other margins.
EXTRACTION_GUARD = {"hold.snm_mv": 5.0, "write.wl_margin_mv": 5.0, "retention.drv_v": 0.01, "column.swing_mv": 5.0}
# hardest corner of each row, tried first: on the extracted thin cell for the first three, and on the schematic
# column of the minimum devices for the column read
HARDEST = {"hold_snm": "ff_125", "write_margin": "sf_m40", "drv": "sf_m40", "column_read": "ss_125"}


def guarded(rows, guard=EXTRACTION_GUARD):
    """The rows (Row or Spread) with each limit moved inwards by its guard band."""
    return [replace(row, limit=row.limit + guard[row.figure] if row.sense == "min" else row.limit - guard[row.figure])
            for row in rows]


def search_rows(path=LIMITS):
    """Every row the search meets, with its guard band: the specification's bitcell rows and the column read."""
    column, _ = column_row(path)
    return guarded(constraints(path) + [column])
