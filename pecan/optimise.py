import argparse
import heapq
import math
import os
import shutil
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from pecan import devices, netlist, retention, rules, snm, spice, trip
from pecan.layout import arrangement as layout
from pecan.layout.bitcell import CONTACTED
from pecan.layout.drawing import LayoutError
from pecan.params import ARRANGEMENTS, Bitcell8T

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pecan.limits.toml"
ROWS = ("hold_snm", "write_margin", "drv")  # bitcell rows the search must meet
MAX_W = 0.60  # um
MAX_L = 0.26  # um
SEED = 11
BUDGET = 2000  # ngspice evaluations for the whole search
TRIES = 24  # candidates tried for feasibility in one level
POLISH = 200  # evaluations the margin search may spend in one level
RESTARTS = 4  # rounds of the margin search in one level
POPULATION = 3  # differential evolution members per free dimension
SAME = 1e-6  # um2, areas closer than this are one level
FAILED = 1e3  # objective of a failed candidate, worse than any margin


class OptimiseError(ValueError):
    pass


class BudgetSpent(Exception):
    pass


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
        raise OptimiseError(f"arrangement = {arrangement!r} is none of {', '.join(ARRANGEMENTS)}")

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
            best = min(runs, key=lambda run: run[2])
            here = space.area(space.values(point))
            if here is None or best[2] < here - SAME:
                point[dimension] = best[0]
                moved = True
        if not moved:
            return tuple(point)


def levels(space, start, count=8, visits=4000):
    """The smallest area levels, in increasing order.

    The runs of equal area along each dimension at the least-area point are ranked by their area, and the
    lattice of those ranks is walked best first. A member stands for its whole run in each dimension, so the
    level's box can hold points of other areas, and the search checks every point it takes from a box.
    """
    base = smallest(space, start)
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


# CONSTRAINTS

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str  # min or max
    limit: float
    corners: tuple

    def margin(self, value):
        """Normalised margin, positive where the figure meets the limit."""
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return None
        scale = abs(self.limit) if self.limit else 1.0
        if self.sense == "min":
            return (value - self.limit) / scale
        return (self.limit - value) / scale


def constraints(path=LIMITS, names=ROWS, cell="bitcell_8t"):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            document = tomllib.load(handle)
    except OSError as error:
        raise OptimiseError(f"{path}: cannot read the limits ({error})") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OptimiseError(f"{path}: garbled limits ({error})") from error

    corners = [entry.get("name") for entry in document.get("corner", []) if isinstance(entry, dict)]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise OptimiseError(f"{path}: no complete [[corner]] entries")

    rows = []
    for name in names:
        matches = [spec for spec in document.get("spec", []) if isinstance(spec, dict) and spec.get("name") == name]
        if len(matches) != 1:
            raise OptimiseError(f"{path}: expected one row {name}, found {len(matches)}")
        spec = matches[0]
        if spec.get("cell") != cell or spec.get("stretch") or "samples" in spec:
            raise OptimiseError(f"{path}: row {name} is not a binding row of {cell}")
        senses = [sense for sense in ("min", "max") if sense in spec]
        if len(senses) != 1:
            raise OptimiseError(f"{path}: row {name} needs exactly one of min and max")
        limit = spec[senses[0]]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise OptimiseError(f"{path}: row {name} has no numeric limit")
        if not isinstance(spec.get("figure"), str):
            raise OptimiseError(f"{path}: row {name} has no figure")
        own = spec.get("corners", corners)
        if not isinstance(own, list) or not own or any(corner not in corners for corner in own):
            raise OptimiseError(f"{path}: row {name} names corners that are not defined")
        rows.append(Row(name, spec["figure"], senses[0], float(limit), tuple(own)))
    return rows


# BENCHES ON NGSPICE

BENCHES = ROOT / "benches"


def _hold(folder):
    return 1000 * snm.snm(snm.read_curve(folder / snm.FORCED_Q), snm.read_curve(folder / snm.FORCED_QB))


def _write(folder):
    return trip.margin(folder / trip.CURVES)


def _retention(folder):
    q_steps = retention.read_steps(folder / retention.FORCED_Q)
    qb_steps = retention.read_steps(folder / retention.FORCED_QB)
    return retention.drv(retention.lobes_by_level(q_steps, qb_steps))


READERS = {"hold.snm_mv": ("hold.sp", _hold), "write.wl_margin_mv": ("write.sp", _write),
           "retention.drv_v": ("retention.sp", _retention)}


def deck(cell, figure, corner, corners):
    """The product's bench deck for one figure at one corner, on the schematic netlist of the cell."""
    name, _ = READERS[figure]
    title, body = (BENCHES / name).read_text().split("\n", 1)
    process, temp, vdd = corners[corner]
    return spice.header(f"{title} at {corner}", corner=process, temp=temp, vdd=vdd) + netlist.subcircuit(cell) + body


def measure(cell, figure, corner, folder, corners=None):
    corners = devices.corners() if corners is None else corners
    folder = Path(folder)
    spice.run(deck(cell, figure, corner, corners), folder)
    return READERS[figure][1](folder)


# The search runs on the schematic netlist, and signoff on the extracted cell. On the committed thin cell the two
# agreed exactly in hold SNM and drv and within 0.5 mV in write margin (fs_125), so the guard is ten times that
# on each margin and one 10 mV step of the retention bench on drv.
EXTRACTION_GUARD = {"hold.snm_mv": 5.0, "write.wl_margin_mv": 5.0, "retention.drv_v": 0.01}
# hardest corner of each row on the extracted thin cell, tried first
HARDEST = {"hold_snm": "ff_125", "write_margin": "sf_m40", "drv": "sf_m40"}


def guarded(rows, guard=EXTRACTION_GUARD):
    """The rows with each limit moved inwards by its guard band."""
    return [replace(row, limit=row.limit + guard[row.figure] if row.sense == "min" else row.limit - guard[row.figure])
            for row in rows]


class BitcellRun:
    """run(point, row, corner) of the search: one ngspice run of a bitcell sizing, in a folder of its own."""

    def __init__(self, arrangement, work, corners=None):
        self.arrangement = arrangement
        self.work = Path(work)
        self.corners = devices.corners() if corners is None else corners

    def __call__(self, point, row, corner):
        self.work.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{row.name}_{corner}_", dir=self.work))
        try:
            return measure(bitcell(point, self.arrangement), row.figure, corner, folder, self.corners)
        finally:
            shutil.rmtree(folder, ignore_errors=True)


# SEARCH

@dataclass
class Result:
    status: str  # feasible or infeasible
    point: tuple  # values of the chosen sizing, None when infeasible
    area: float
    margin: float  # smallest normalised margin of the sizing, or the best reached when infeasible
    margins: dict  # (row, corner) to normalised margin of the sizing
    evaluations: int
    levels: int  # levels visited


class Search:
    """Least area over a Space, subject to every row at every corner, with run(point, row, corner) giving one
    figure. A run that raises or gives no finite number fails its candidate."""

    def __init__(self, space, rows, run, budget=BUDGET, tries=TRIES, polish=POLISH, hardest=None, seed=SEED,
                 workers=1):
        self.workers = workers
        self.space = space
        self.rows = list(rows)
        self.run = run
        self.budget = budget
        self.tries = tries
        self.polish = polish
        self.seed = seed
        self.evaluations = 0
        self.cache = {}  # (point, row, corner) to figure, None for a failed run
        self.hardest = {row.name: (hardest or {}).get(row.name, row.corners[0]) for row in self.rows}
        self.best_reached = -math.inf

    # one candidate
    def order(self):
        first = [(row, self.hardest[row.name]) for row in self.rows]
        rest = [(row, corner) for row in self.rows for corner in row.corners if corner != self.hardest[row.name]]
        return first + rest

    def _attempt(self, point, row, corner):
        try:
            value = self.run(point, row, corner)
        except Exception:
            return None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return None
        return float(value)

    def figure(self, point, row, corner):
        key = (point, row.name, corner)
        if key not in self.cache:
            if self.evaluations >= self.budget:
                raise BudgetSpent
            self.evaluations += 1
            self.cache[key] = self._attempt(point, row, corner)
        return self.cache[key]

    def prefetch(self, point, jobs):
        """Runs the jobs not yet cached side by side, all of them or none within the budget."""
        missing = [(row, corner) for row, corner in jobs if (point, row.name, corner) not in self.cache]
        if self.workers < 2 or len(missing) < 2:
            return
        if self.evaluations + len(missing) > self.budget:
            raise BudgetSpent
        self.evaluations += len(missing)
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            values = list(pool.map(lambda job: self._attempt(point, *job), missing))
        for (row, corner), value in zip(missing, values):
            self.cache[(point, row.name, corner)] = value

    def check(self, point):
        """Margins of a candidate in run order, stopping at the first failure. Gives (smallest, margins)."""
        margins = {}
        order = self.order()
        for index, (row, corner) in enumerate(order):
            if index == len(self.rows):
                self.prefetch(point, order[index:])
            margin = row.margin(self.figure(point, row, corner))
            margins[(row.name, corner)] = margin
            if margin is None:
                self.best_reached = max(self.best_reached, -FAILED)
                return None, margins
            if margin < 0:
                self.best_reached = max(self.best_reached, margin)
                return margin, margins

        smallest = min(margins.values())
        self.best_reached = max(self.best_reached, smallest)
        for row in self.rows:
            own = {corner: margins[(row.name, corner)] for corner in row.corners}
            self.hardest[row.name] = min(own, key=own.get)
        return smallest, margins

    def in_level(self, indices, level):
        value = self.space.area(self.space.values(indices))
        return value is not None and abs(value - level.area) < SAME

    # one level
    def candidates(self, level):
        yield from level.points
        free = [dimension for dimension, (low, high) in enumerate(level.box) if high > low]
        if not free:
            return
        sampler = qmc.Halton(d=len(free), seed=self.seed)
        for sample in sampler.random(8 * self.tries):
            point = [low for low, _ in level.box]
            for dimension, unit in zip(free, sample):
                low, high = level.box[dimension]
                point[dimension] = low + min(int(unit * (high - low + 1)), high - low)
            point = tuple(point)
            if self.in_level(point, level):
                yield point

    def feasible(self, level):
        tried = set()
        for indices in self.candidates(level):
            if indices in tried:
                continue
            tried.add(indices)
            if len(tried) > self.tries:
                return None
            point = self.space.values(indices)
            smallest, _ = self.check(point)
            if smallest is not None and smallest >= 0:
                return indices
        return None

    def maximise(self, level, start):
        """Largest smallest margin over the level's box, points of other areas refused without a run."""
        free = [dimension for dimension, (low, high) in enumerate(level.box) if high > low]
        best = [start, self.check(self.space.values(start))[0]]
        if not free:
            return best[0]
        stop = min(self.budget, self.evaluations + self.polish)

        def indices_of(x):
            point = list(start)
            for dimension, value in zip(free, x):
                point[dimension] = int(round(value))
            return tuple(point)

        def objective(x):
            indices = indices_of(x)
            if not self.in_level(indices, level):
                return FAILED
            if self.evaluations >= stop and not self._cached(indices):
                raise BudgetSpent
            smallest, _ = self.check(self.space.values(indices))
            if smallest is None:
                return FAILED
            if smallest > best[1]:
                best[:] = [indices, smallest]
            return -smallest

        # start from points of the level only, one from each member first, because a level can be a union of
        # boxes apart from each other and a population started in one of them rarely crosses to another
        members = max(5, POPULATION * len(free), len(level.points))
        pool = [point for point in level.points if point != start]
        pool += [point for point in self.candidates(level) if point not in pool and point != start]
        bounds = [(level.box[d][0], level.box[d][1]) for d in free]

        # a converged population is started again from the best point with the next seed, until the budget
        # of the level is spent or RESTARTS rounds have run
        for attempt in range(RESTARTS):
            rng = np.random.default_rng(self.seed + attempt)
            others = [pool[i] for i in rng.permutation(len(pool))] if attempt else pool
            chosen = ([best[0]] + others)[:members]
            while len(chosen) < members:
                chosen.append(chosen[len(chosen) % len(level.points)])
            init = np.array([[point[d] for d in free] for point in chosen], dtype=float)
            try:
                differential_evolution(objective, bounds, init=init, integrality=[True] * len(free),
                                       seed=self.seed + attempt, maxiter=50, tol=0, polish=False,
                                       updating="immediate")
            except BudgetSpent:
                break
        return best[0]

    def _cached(self, indices):
        """True where checking the point needs no further run."""
        point = self.space.values(indices)
        for row, corner in self.order():
            key = (point, row.name, corner)
            if key not in self.cache:
                return False
            margin = row.margin(self.cache[key])
            if margin is None or margin < 0:
                return True
        return True

    # whole search
    def solve(self, levels):
        visited = 0
        for level in levels:
            visited += 1
            try:
                found = self.feasible(level)
                if found is None:
                    continue
                chosen = self.maximise(level, found)
            except BudgetSpent:
                break
            point = self.space.values(chosen)
            smallest, margins = self.check(point)
            return Result("feasible", point, level.area, smallest, margins, self.evaluations, visited)
        return Result("infeasible", None, None, self.best_reached, {}, self.evaluations, visited)


# REPORT

def study(arrangement, count=6):
    space = bitcell_space(arrangement)
    found = levels(space, bitcell_start(), count)
    lines = [f"{arrangement}: least area at {dict(zip(DIMENSIONS, space.values(found[0].points[0])))}"]
    for level in found:
        spans = ", ".join(f"{name} {space.grids[d][low]:g}-{space.grids[d][high]:g}"
                          for d, (name, (low, high)) in enumerate(zip(DIMENSIONS, level.box)) if high > low)
        lines.append(f"  {level.area:.4f} um2, {len(level.points)} members, box: {spans or 'one point'}")
    base = smallest(space, bitcell_start())
    for name, runs in zip(DIMENSIONS, profiles(space, base)):
        grid = space.grids[DIMENSIONS.index(name)]
        text = "; ".join(f"{grid[a]:g}-{grid[b]:g} {'none' if v is None else f'{v:.4f}'}" for a, b, v in runs[:6])
        more = f"; {len(runs) - 6} more runs" if len(runs) > 6 else ""
        lines.append(f"  {name}: {text}{more}")
    cell = bitcell(space.values(bitcell_start()), arrangement)
    lines.append(f"  doubled widths: {area(doubled(cell))} um2 against {area(cell)} um2")
    return "\n".join(lines)


def search(arrangement, work, budget=BUDGET, workers=None, count=8):
    space = bitcell_space(arrangement)
    rows = guarded(constraints())
    workers = workers or len(os.sched_getaffinity(0))
    engine = Search(space, rows, BitcellRun(arrangement, work), budget=budget, hardest=HARDEST, workers=workers)
    result = engine.solve(levels(space, bitcell_start(), count))
    figures = {}
    if result.point is not None:
        figures = {(row.name, corner): engine.cache[(result.point, row.name, corner)]
                   for row in rows for corner in row.corners}
    return result, rows, figures


def one_at_a_time(work, workers=None):
    """Smallest guarded margin and its row and corner for the minimum devices and for each width at 0.15 um and
    each length at 0.26 um alone. The schematic does not depend on the arrangement, so neither do these."""
    rows = guarded(constraints())
    workers = workers or len(os.sched_getaffinity(0))
    run = BitcellRun("thin", work)
    base = bitcell(bitcell_space("thin").values(bitcell_start()), "thin")
    changes = [("minimum devices", {})] + [
        (f"{name} = {rules.MIN_W if name.endswith('_w') else MAX_L:g}",
         {name: rules.MIN_W if name.endswith("_w") else MAX_L}) for name in DIMENSIONS]
    lines = []
    for label, change in changes:
        cell = replace(base, **change)
        point = tuple(getattr(cell, name) for name in DIMENSIONS)
        engine = Search(bitcell_space("thin"), rows, run, hardest=HARDEST, workers=workers)
        engine.prefetch(point, engine.order())
        smallest_margin, margins = engine.check(point)
        known = {key: value for key, value in margins.items() if value is not None}
        if not known:
            lines.append(f"{label}: failed run")
            continue
        row, corner = min(known, key=known.get)
        lines.append(f"{label}: smallest margin {known[(row, corner)]:.4f} at {row} {corner}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.optimise")
    commands = parser.add_subparsers(dest="command", required=True)
    study_command = commands.add_parser("study", help="area levels and flat ranges of each arrangement")
    study_command.add_argument("arrangement", nargs="*")
    search_command = commands.add_parser("search", help="least-area sizing on ngspice, printed and not written")
    search_command.add_argument("arrangement", choices=ARRANGEMENTS)
    search_command.add_argument("--budget", type=int, default=BUDGET, help="ngspice evaluations")
    search_command.add_argument("--work", type=Path, default=ROOT / "build" / "search")
    search_command.add_argument("--record", type=Path, help="CSV of the chosen sizing's figures and margins")
    bind_command = commands.add_parser("bind", help="binding row of the minimum devices and of one change each")
    bind_command.add_argument("--work", type=Path, default=ROOT / "build" / "search")
    arguments = parser.parse_args(argv)

    if arguments.command == "bind":
        print(one_at_a_time(arguments.work / "bind"))
        return 0

    if arguments.command == "study":
        for name in arguments.arrangement or ARRANGEMENTS:
            print(study(name))
        return 0

    result, rows, figures = search(arguments.arrangement, arguments.work / arguments.arrangement, arguments.budget)
    print(f"status = {result.status}")
    print(f"evaluations = {result.evaluations}")
    print(f"levels_visited = {result.levels}")
    print(f"smallest_margin = {result.margin:.4f}")
    if result.point is None:
        return 1
    print(f"area_um2 = {result.area}")
    for name, value in zip(DIMENSIONS, result.point):
        print(f"{name} = {value:g}")
    for row in rows:
        for corner in row.corners:
            print(f"margin {row.name} {corner} = {result.margins[(row.name, corner)]:.4f}")
    binding = min(result.margins, key=result.margins.get)
    print(f"binding = {binding[0]} {binding[1]}")
    if arguments.record:
        lines = ["row,corner,figure,guarded_limit,margin"]
        lines += [f"{row.name},{corner},{figures[(row.name, corner)]:g},{row.limit:g},"
                  f"{result.margins[(row.name, corner)]:.4f}" for row in rows for corner in row.corners]
        arguments.record.parent.mkdir(parents=True, exist_ok=True)
        arguments.record.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
