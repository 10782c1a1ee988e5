import heapq
import math
from dataclasses import dataclass, field, fields, replace

from pecan import devices, equations, limits, rules
from pecan.layout import arrangement as layout
from pecan.layout.bitcell import CONTACTED
from pecan.layout.drawing import LayoutError
from pecan.params import ARRANGEMENTS, Bitcell8T
from pecan.size import SizeError

MAX_W = 0.60  # um
MAX_L = 0.26  # um
SAME = 1e-6  # um2, areas closer than this are one level


# SEARCH SPACE

def _steps(low, high):
    count = round((high - low) / rules.GRID)
    return tuple(round(low + index * rules.GRID, 4) for index in range(count + 1))


WIDTHS = _steps(rules.MIN_W, MAX_W)
LENGTHS = _steps(rules.MIN_L, MAX_L)
DIMENSIONS = tuple(f.name for f in fields(Bitcell8T) if f.name != "arrangement")


@dataclass(frozen=True)
class Space:
    names: tuple
    grids: tuple  # allowed values of each dimension, ascending
    area: object  # point (tuple of values) to area, None where it cannot be drawn

    def values(self, indices):
        return tuple(grid[int(index)] for grid, index in zip(self.grids, indices))


def area(cell):
    """Drawn area in um2 of the cell's bounding box, from its layout plan; None where the plan cannot draw it."""
    try:
        plan = layout.plan(cell)
    except LayoutError:
        return None
    return round(plan.width * plan.height, 6)


def bitcell_space(arrangement):
    if arrangement not in ARRANGEMENTS:
        raise SizeError(f"arrangement = {arrangement!r} is none of {', '.join(ARRANGEMENTS)}")

    def drawn_area(point):
        return area(bitcell(point, arrangement))

    grids = tuple(WIDTHS if name.endswith("_w") else LENGTHS for name in DIMENSIONS)
    return Space(DIMENSIONS, grids, drawn_area)


def bitcell(point, arrangement):
    return Bitcell8T(**dict(zip(DIMENSIONS, point)), arrangement=arrangement)


def doubled(cell):
    """The baseline of every width doubled, lengths kept."""
    return replace(cell, **{name: round(2 * getattr(cell, name), 4) for name in DIMENSIONS if name.endswith("_w")})


# AREA LEVELS

@dataclass
class Level:
    area: float
    points: list = field(default_factory=list)  # grid indices of the members found
    box: list = field(default_factory=list)  # lowest and highest grid index of each dimension over its members


def _segments(space, base, dimension):
    """Runs of equal area along one dimension with the others held at base: (first, last, area) in grid indices."""
    runs = []
    for index in range(len(space.grids[dimension])):
        point = list(base)
        point[dimension] = index
        value = space.area(space.values(point))
        if runs and (value is None) == (runs[-1][2] is None) and (
                value is None or abs(value - runs[-1][2]) < SAME):
            runs[-1][1] = index
        else:
            runs.append([index, index, value])
    return [tuple(run) for run in runs]


def profiles(space, base):
    return [_segments(space, base, dimension) for dimension in range(len(space.names))]


def smallest(space, start):
    """Grid indices of the least area reached from start by moving one dimension at a time."""
    point = list(start)
    while True:
        moved = False
        for dimension in range(len(point)):
            runs = [run for run in _segments(space, point, dimension) if run[2] is not None]
            if not runs:
                continue  # no value of this dimension draws with the others where they are
            best = min(runs, key=lambda run: run[2])
            here = space.area(space.values(point))
            if here is None or best[2] < here - SAME:
                point[dimension] = best[0]
                moved = True
        if not moved:
            return tuple(point)


def least(space, starts):
    """The least-area point reached from any of the starts (grid indices) by moving one dimension at a time.

    One start alone can stall: from the hand equations' widths of 0.15 um no single width reaches 0.30 um
    with less area, because the contacted Activ sets the cell's size only when every width there does."""
    reached = [smallest(space, start) for start in starts]
    drawn = [(space.area(space.values(point)), index) for index, point in enumerate(reached)
             if space.area(space.values(point)) is not None]
    if not drawn:
        raise SizeError("no start reaches a sizing that the plan can draw")
    return reached[min(drawn)[1]]


def levels(space, start, count=8, visits=4000, others=()):
    """The smallest area levels, in increasing order.

    The runs of equal area along each dimension at the least-area point are ranked by their area, and the
    lattice of those ranks is walked best first. A member stands for its whole run in each dimension, so the
    level's box can hold points of other areas, and the search checks every point it takes from a box.
    """
    base = least(space, (start, *others))
    ranked = [sorted((run for run in runs if run[2] is not None), key=lambda run: run[2])
              for runs in profiles(space, base)]

    def representative(ranks):
        return tuple(runs[rank][0] for runs, rank in zip(ranked, ranks))

    found = {}
    first = (0,) * len(ranked)
    heap = [(space.area(space.values(representative(first))), first)]
    seen = {first}
    while heap and visits > 0:
        value, ranks = heapq.heappop(heap)
        visits -= 1
        if value is not None:
            key = round(value, 4)
            level = found.setdefault(key, Level(value))
            point = representative(ranks)
            level.points.append(point)
            spans = [(runs[rank][0], runs[rank][1]) for runs, rank in zip(ranked, ranks)]
            level.box = spans if not level.box else [
                (min(a[0], b[0]), max(a[1], b[1])) for a, b in zip(level.box, spans)]
            if len(found) > count and key >= max(found):
                break
        for dimension in range(len(ranks)):
            if ranks[dimension] + 1 < len(ranked[dimension]):
                step = list(ranks)
                step[dimension] += 1
                step = tuple(step)
                if step not in seen:
                    seen.add(step)
                    measured = space.area(space.values(representative(step)))
                    heapq.heappush(heap, (math.inf if measured is None else measured, step))
    return [found[key] for key in sorted(found)][:count]


def bitcell_start():
    # every width at the contacted Activ height and every length at the minimum, the least area in both plans
    return tuple(WIDTHS.index(round(CONTACTED, 4)) if name.endswith("_w") else 0 for name in DIMENSIONS)


def indices(space, point):
    """Grid indices of a point of values; a value off the grid fails."""
    try:
        return tuple(grid.index(round(value, 4)) for grid, value in zip(space.grids, point))
    except ValueError:
        raise SizeError(f"{point} is not on the search grid") from None


def hand_start(arrangement, table=None, corners=None):
    """Grid indices of the hand equations' start sizing (pecan.equations.start_bitcell)."""
    table = devices.load() if table is None else table
    corners = limits.corners() if corners is None else corners
    cell = equations.start_bitcell(table, corners, arrangement=arrangement)
    return indices(bitcell_space(arrangement), tuple(getattr(cell, name) for name in DIMENSIONS))

