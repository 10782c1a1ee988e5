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

from pecan import devices, equations, netlist, params, retention, rules, snm, spice, trip
from pecan.layout import arrangement as layout
from pecan.layout.bitcell import CONTACTED
from pecan.layout.drawing import LayoutError
from pecan.params import ARRANGEMENTS, Bitcell8T

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pecan.limits.toml"
CONFIG = ROOT / "signoff" / "pecan.toml"
SIZING = ROOT / "sizing"
ROWS = ("hold_snm", "write_margin", "drv")  # bitcell rows of the specification the search must meet
MAX_W = 0.60  # um
MAX_L = 0.26  # um
SEED = 11
BUDGET = 2000  # ngspice evaluations for the whole search
TRIES = 24  # candidates tried for feasibility in one level
POLISH = 200  # evaluations the margin search may spend in one level
RESTARTS = 4  # rounds of the margin search in one level
POPULATION = 3  # differential evolution members per free dimension
ENDS = 2  # passes over the ends of each free dimension's range after the margin search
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
        raise OptimiseError("no start reaches a sizing that the plan can draw")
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
        raise OptimiseError(f"{point} is not on the search grid") from None


def hand_start(arrangement, table=None, corners=None):
    """Grid indices of the hand equations' start sizing (pecan.equations.start_bitcell)."""
    table = devices.load() if table is None else table
    corners = devices.corners() if corners is None else corners
    cell = equations.start_bitcell(table, corners, arrangement=arrangement)
    return indices(bitcell_space(arrangement), tuple(getattr(cell, name) for name in DIMENSIONS))


# CONSTRAINTS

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


def _document(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise OptimiseError(f"{path}: cannot read the limits ({error})") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OptimiseError(f"{path}: garbled limits ({error})") from error


def _corners(document, path):
    corners = [entry.get("name") for entry in document.get("corner", []) if isinstance(entry, dict)]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise OptimiseError(f"{path}: no complete [[corner]] entries")
    return corners


def _number(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OptimiseError(f"{path}: {what} has no numeric limit")
    return float(value)


def _one_spec(document, name, path):
    matches = [spec for spec in document.get("spec", []) if isinstance(spec, dict) and spec.get("name") == name]
    if len(matches) != 1:
        raise OptimiseError(f"{path}: expected one row {name}, found {len(matches)}")
    return matches[0]


def _sense(spec, name, path):
    senses = [sense for sense in ("min", "max") if sense in spec]
    if len(senses) != 1:
        raise OptimiseError(f"{path}: row {name} needs exactly one of min and max")
    if not isinstance(spec.get("figure"), str):
        raise OptimiseError(f"{path}: row {name} has no figure")
    return senses[0], _number(spec[senses[0]], f"row {name}", path)


def constraints(path=LIMITS, names=ROWS, cell="bitcell_8t"):
    document = _document(path)
    corners = _corners(document, path)
    rows = []
    for name in names:
        spec = _one_spec(document, name, path)
        if spec.get("cell") != cell or spec.get("stretch") or "samples" in spec:
            raise OptimiseError(f"{path}: row {name} is not a binding row of {cell}")
        sense, limit = _sense(spec, name, path)
        own = spec.get("corners", corners)
        if not isinstance(own, list) or not own or any(corner not in corners for corner in own):
            raise OptimiseError(f"{path}: row {name} names corners that are not defined")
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
# The schematic holds no drain junction or wire, so each cell adds its read access drain and RBL wire from the
# drawn plan (pecan.equations), scaled to the extraction of the first layouts' cell (every device 0.30/0.13 um):
# c_rbl_ff of the bitline bench was 17.2 fF on the extracted cells (signoff sim at d80b7e0) and 4.35 fF on the
# schematic at tt_27, and the plan gave 0.629 fF a cell, so 12.85 fF / (16 x 0.629 fF).
EXTRACTED_RBL_FF = 17.2
SCHEMATIC_RBL_FF = 4.35
PLANNED_CELL_FF = 0.6297
WIRING_SCALE = (EXTRACTED_RBL_FF - SCHEMATIC_RBL_FF) / (equations.ROWS * PLANNED_CELL_FF)
VREF_RATIO = 0.5  # start value of the reference, which here only biases the latch inputs


def column_row(path=LIMITS):
    """The 16-cell column read as a row of the search, with the time the bitline is given, in s."""
    document = _document(path)
    corners = _corners(document, path)
    goals = [goal for goal in document.get("goal", []) if isinstance(goal, dict) and goal.get("figure") == SWING_GOAL]
    if len(goals) != 1 or "min" not in goals[0]:
        raise OptimiseError(f"{path}: expected one goal {SWING_GOAL} with a min")
    ratio = _number(goals[0]["min"], f"goal {SWING_GOAL}", path)
    access = _one_spec(document, "read_access", path)
    sense, limit = _sense(access, "read_access", path)
    if sense != "max" or limit <= 0:
        raise OptimiseError(f"{path}: row read_access needs a positive max")
    return Row("column_read", "column.swing_mv", "min", ratio * OFFSET_3SIGMA_MV, tuple(corners)), \
        READ_SHARE * limit * 1e-9


def cell_load(cell, nmos):
    """Drain junction and wire of one cell on RBL, in F, from the drawn plan and scaled to extraction."""
    return WIRING_SCALE * (equations.rbl_junction(cell, nmos) + equations.rbl_wire(cell))


def search_rows(path=LIMITS):
    """Every row the search meets, with its guard band: the specification's bitcell rows and the column read."""
    column, _ = column_row(path)
    return guarded(constraints(path) + [column])


# BENCHES ON NGSPICE

BENCHES = ROOT / "benches"


def _hold(folder, log):
    return 1000 * snm.snm(snm.read_curve(folder / snm.FORCED_Q), snm.read_curve(folder / snm.FORCED_QB))


def _write(folder, log):
    return trip.margin(folder / trip.CURVES)


def _retention(folder, log):
    q_steps = retention.read_steps(folder / retention.FORCED_Q)
    qb_steps = retention.read_steps(folder / retention.FORCED_QB)
    return retention.drv(retention.lobes_by_level(q_steps, qb_steps))


def _column(folder, log):
    return spice.figure(log, "swing_mv")


READERS = {"hold.snm_mv": ("hold.sp", _hold), "write.wl_margin_mv": ("write.sp", _write),
           "retention.drv_v": ("retention.sp", _retention), "column.swing_mv": ("column.sp", _column)}


def periphery(name):
    return params.load(params.CELLS[name], SIZING / f"{name}.toml")


def deck(cell, figure, corner, corners, seed=None):
    """The product's bench deck for one figure at one corner, on the schematic netlist of the cell; a seed
    selects the kit's mismatch models."""
    name, _ = READERS[figure]
    title, body = (BENCHES / name).read_text().split("\n", 1)
    process, temp, vdd = corners[corner]
    text = spice.header(f"{title} at {corner}", corner=process, temp=temp, vdd=vdd, seed=seed)
    if figure == "column.swing_mv":
        _, read_time = column_row()
        load = cell_load(cell, devices.load()[corner]["nmos"])
        text += f".param c_cell = {load:.6e} t_read = {read_time:.6e} vref_ratio = {VREF_RATIO}\n"
        text += netlist.subcircuit(periphery("sense_latch")) + netlist.subcircuit(periphery("write_driver"))
    return text + netlist.subcircuit(cell) + body


def measure(cell, figure, corner, folder, corners=None, seed=None):
    corners = devices.corners() if corners is None else corners
    folder = Path(folder)
    log = spice.run(deck(cell, figure, corner, corners, seed), folder)
    return READERS[figure][1](folder, log)


# The search runs on the schematic netlist, and signoff on the extracted cell. On the committed thin cell the two
# agreed exactly in hold SNM and drv and within 0.5 mV in write margin (fs_125), so the guard is ten times that
# on each margin and one 10 mV step of the retention bench on drv. The column read carries its extraction in
# the cell load above and takes the same 5 mV as the other margins.
EXTRACTION_GUARD = {"hold.snm_mv": 5.0, "write.wl_margin_mv": 5.0, "retention.drv_v": 0.01, "column.swing_mv": 5.0}
# hardest corner of each row, tried first: on the extracted thin cell for the first three, and on the schematic
# column of the minimum devices for the column read
HARDEST = {"hold_snm": "ff_125", "write_margin": "sf_m40", "drv": "sf_m40", "column_read": "ss_125"}


def guarded(rows, guard=EXTRACTION_GUARD):
    """The rows (Row or Spread) with each limit moved inwards by its guard band."""
    return [replace(row, limit=row.limit + guard[row.figure] if row.sense == "min" else row.limit - guard[row.figure])
            for row in rows]


class BitcellRun:
    """run(point, row, corner) of the search: one ngspice run of a bitcell sizing, in a folder of its own. With a
    seed the run takes the kit's mismatch models."""

    def __init__(self, arrangement, work, corners=None):
        self.arrangement = arrangement
        self.work = Path(work)
        self.corners = devices.corners() if corners is None else corners

    def __call__(self, point, row, corner, seed=None):
        self.work.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{row.name}_{corner}_", dir=self.work))
        try:
            return measure(bitcell(point, self.arrangement), row.figure, corner, folder, self.corners, seed)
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


LEXIMIN_WEIGHTS = (1.0, 1e-3, 1e-6, 1e-9)  # of the rows' smallest margins, smallest first, in the objective
TIE = 1e-3  # normalised margins closer than this count equal: 0.2 mV of write margin, 0.26 mV of hold SNM


def leximin(margins):
    """Each row's smallest margin, in increasing order, for comparing sizings: () where a figure failed or the
    candidate stopped at a failing row, so any complete feasible sizing compares larger."""
    rows = {}
    for (row, _), margin in margins.items():
        if margin is None:
            return ()
        rows[row] = min(margin, rows.get(row, math.inf))
    if not rows or min(rows.values()) < 0:
        return ()
    return tuple(sorted(rows.values()))


def better(key, other, tie=TIE):
    """True where the leximin key is larger than the other, margins within tie of each other counting equal,
    so that the noise of a bench (a fraction of a mV) does not outweigh a real gain in a later row."""
    if not key:
        return False
    if not other:
        return True
    for mine, theirs in zip(key, other):
        if mine > theirs + tie:
            return True
        if mine < theirs - tie:
            return False
    return False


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
            return sound(self.run(point, row, corner))
        except Exception:
            return None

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
        """Largest smallest margin over the level's box, points of other areas refused without a run. Between
        equal smallest margins the next smallest row decides, and so on (leximin), so that a dimension that
        moves no binding row is still set where its own row gains, as the read stack for the column read."""
        free = [dimension for dimension, (low, high) in enumerate(level.box) if high > low]
        best = [start, leximin(self.check(self.space.values(start))[1])]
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
            smallest, margins = self.check(self.space.values(indices))
            if smallest is None:
                return FAILED
            key = leximin(margins)
            if better(key, best[1]):
                best[:] = [indices, key]
            # the smallest margin leads, and the next rows break its ties
            return -sum(weight * value for weight, value in zip(LEXIMIN_WEIGHTS, key))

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
        return self.ends(level, best, free)

    def ends(self, level, best, free):
        """Each free dimension tried at both ends of the level's range, the others at the best point, for
        ENDS passes. Over a flat range a margin moves one way as a device grows, so a dimension that no
        binding row depends on gains its own row most at an end, where a small population seldom lands."""
        for _ in range(ENDS):
            improved = False
            for dimension in free:
                for index in level.box[dimension]:
                    point = list(best[0])
                    point[dimension] = index
                    point = tuple(point)
                    if point == best[0] or not self.in_level(point, level):
                        continue
                    try:
                        _, margins = self.check(self.space.values(point))
                    except BudgetSpent:
                        return best[0]
                    key = leximin(margins)
                    if better(key, best[1]):
                        best[:] = [point, key]
                        improved = True
            if not improved:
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


# MISMATCH

MISMATCH_CORNER = "tt_27"  # the mismatch rows are at the typical corner
RIVALS = 2  # feasible sizings of the chosen level run in mismatch beside the search's choice


@dataclass(frozen=True)
class Spread:
    """A row over local mismatch: the mean less (min) or plus (max) three sample sigmas of its samples."""
    name: str
    figure: str
    sense: str
    limit: float
    samples: int

    def statistic(self, values):
        """None where a sample failed or a sample is missing."""
        if len(values) != self.samples or any(sound(value) is None for value in values):
            return None
        data = np.array(values, dtype=float)
        sigma = data.std(ddof=1)
        return float(data.mean() - 3 * sigma if self.sense == "min" else data.mean() + 3 * sigma)

    def row(self):
        return Row(self.name, self.figure, self.sense, self.limit, (MISMATCH_CORNER,))

    def margin(self, statistic):
        return self.row().margin(statistic)


def mismatch_rows(paths=(LIMITS, CONFIG), cell="bitcell_8t"):
    """The mismatch rows of the cell, from the specification and the project's own rows."""
    found = []
    for path in paths:
        for spec in _document(path).get("spec", []):
            if not isinstance(spec, dict) or spec.get("cell") != cell or "samples" not in spec:
                continue
            name = spec.get("name")
            sense, limit = _sense(spec, name, path)
            samples = spec["samples"]
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                raise OptimiseError(f"{path}: row {name} needs a whole number of at least 2 samples")
            if spec.get("statistic") != "3sigma" or spec["figure"] not in READERS:
                raise OptimiseError(f"{path}: row {name} is not a three-sigma row of a bench the search runs")
            found.append(Spread(name, spec["figure"], sense, limit, samples))
    if not found:
        raise OptimiseError(f"no mismatch rows of {cell} in {', '.join(str(path) for path in paths)}")
    return found


def spreads(run, points, rows, workers=1):
    """Samples of every mismatch row for every point, seeds 1 to the row's count, runs side by side: a dict of
    (point, row name) to a list with None for a failed run."""
    jobs = [(point, row, seed) for point in points for row in rows for seed in range(1, row.samples + 1)]

    def one(job):
        point, row, seed = job
        try:
            return sound(run(point, row.row(), MISMATCH_CORNER, seed))
        except Exception:
            return None

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        values = list(pool.map(one, jobs))
    samples = {}
    for (point, row, _), value in zip(jobs, values):
        samples.setdefault((point, row.name), []).append(value)
    return samples, len(jobs)


def rivals(engine, level_area, chosen, count=RIVALS):
    """The fully checked feasible sizings of the chosen level other than the choice, largest smallest margin
    first."""
    scored = []
    points = {key[0] for key in engine.cache}
    for point in sorted(points):
        value = engine.space.area(point)
        if point == chosen or value is None or abs(value - level_area) >= SAME:
            continue
        margins = []
        for row in engine.rows:
            for corner in row.corners:
                key = (point, row.name, corner)
                margins.append(row.margin(engine.cache[key]) if key in engine.cache else None)
        if all(margin is not None for margin in margins) and min(margins) >= 0:
            scored.append((-min(margins), point))
    return [point for _, point in sorted(scored)[:count]]


def choose(candidates):
    """Index of the candidate with the largest smallest margin among those whose every margin is at least 0,
    the next smallest row deciding between equals (leximin).

    candidates: list of dicts of (row, corner) to normalised margin, None for a failed figure. None where no
    candidate meets every row; the first of equal candidates wins."""
    best = None
    for index, margins in enumerate(candidates):
        key = leximin(margins)
        if key and (best is None or better(key, best[1])):
            best = (index, key)
    return None if best is None else best[0]


def least_area(results):
    """The arrangement whose feasible result has the least area, ties to the larger smallest margin; None
    where no result is feasible."""
    feasible = [(result.area, -result.margin, name) for name, result in results.items()
                if result.status == "feasible"]
    return min(feasible)[2] if feasible else None


def baseline_met(tool_area, baseline_area):
    """The tool's sizing must be smaller than the doubled baseline; an equal area is unmet (R11)."""
    if tool_area is None or baseline_area is None:
        return False
    return tool_area < baseline_area - SAME


# OUTPUT

COMMAND = "python -m pecan size"


def sizing_text(cell):
    lines = [f"# Written by `{COMMAND}` (make size): the least drawn area that meets hold_snm, write_margin,",
             "# drv and the 16-cell column read at every corner. The search record is in runs/size.txt.",
             "[bitcell_8t]", f'arrangement = "{cell.arrangement}"']
    lines += [f"{name} = {getattr(cell, name):.3f}" for name in DIMENSIONS]
    return "\n".join(lines) + "\n"


# SIZE

@dataclass
class Sizing:
    """Everything make size decides and records."""
    status: str  # feasible, or infeasible with the reason
    results: dict  # arrangement to Result of its search
    evaluations: dict  # arrangement to its search's ngspice runs, and mismatch and baseline
    rows: list  # guarded rows of the search
    spread_rows: list = field(default_factory=list)  # guarded mismatch rows
    arrangement: str = None
    candidates: list = field(default_factory=list)  # points run in mismatch, the search's choice first
    samples: dict = field(default_factory=dict)  # (point, row name) to mismatch samples
    margins: list = field(default_factory=list)  # of each candidate: (row, corner) to margin
    figures: dict = field(default_factory=dict)  # (label, row name, corner) to figure
    final: object = None  # Bitcell8T
    baseline: object = None  # Bitcell8T of the final's widths doubled
    baseline_margins: dict = field(default_factory=dict)


def _corner_figures(engine, point, rows):
    """Every row at every corner of one point, run side by side; a failed run stays None."""
    engine.prefetch(point, [(row, corner) for row in rows for corner in row.corners])
    return {(row.name, corner): engine.figure(point, row, corner) for row in rows for corner in row.corners}


def size(work, workers=None, budget=BUDGET, count=8):
    work = Path(work)
    workers = workers or len(os.sched_getaffinity(0))
    rows = search_rows()
    spread_rows = guarded(mismatch_rows())
    reserve = (1 + RIVALS) * sum(row.samples for row in spread_rows) + sum(len(row.corners) for row in rows)
    if reserve >= budget:
        raise OptimiseError(f"a budget of {budget} runs leaves nothing for the search after {reserve}")

    outcome = Sizing("infeasible", {}, {}, rows, spread_rows)
    left = budget - reserve
    engines = {}
    for name in ARRANGEMENTS:
        space = bitcell_space(name)
        engine = Search(space, rows, BitcellRun(name, work / name), budget=left, hardest=HARDEST, workers=workers)
        outcome.results[name] = engine.solve(levels(space, hand_start(name), count, others=(bitcell_start(),)))
        outcome.evaluations[name] = engine.evaluations
        engines[name] = engine
        left -= engine.evaluations

    chosen = least_area(outcome.results)
    if chosen is None:
        outcome.status = "infeasible: no arrangement holds a feasible sizing within the budget"
        return outcome
    outcome.arrangement = chosen
    engine, result = engines[chosen], outcome.results[chosen]
    for name, other in outcome.results.items():
        if other.point is not None:
            outcome.figures.update({(name, row.name, corner): engines[name].cache[(other.point, row.name, corner)]
                                    for row in rows for corner in row.corners})

    outcome.candidates = [result.point] + rivals(engine, result.area, result.point)
    outcome.samples, outcome.evaluations["mismatch"] = spreads(
        BitcellRun(chosen, work / "mismatch"), outcome.candidates, spread_rows, workers)
    for point in outcome.candidates:
        margins = {(row.name, corner): row.margin(engine.cache[(point, row.name, corner)])
                   for row in rows for corner in row.corners}
        margins.update({(row.name, MISMATCH_CORNER): row.margin(row.statistic(outcome.samples[(point, row.name)]))
                        for row in spread_rows})
        outcome.margins.append(margins)
    pick = choose(outcome.margins)
    if pick is None:
        outcome.status = "infeasible: no candidate of the least level meets the mismatch rows"
        return outcome

    outcome.final = bitcell(outcome.candidates[pick], chosen)
    outcome.figures.update({("final", row.name, corner): engine.cache[(outcome.candidates[pick], row.name, corner)]
                            for row in rows for corner in row.corners})
    outcome.baseline = doubled(outcome.final)
    base_point = tuple(getattr(outcome.baseline, name) for name in DIMENSIONS)
    base = Search(bitcell_space(chosen), rows, BitcellRun(chosen, work / "baseline"), workers=workers)
    figures = _corner_figures(base, base_point, rows)
    outcome.evaluations["baseline"] = base.evaluations
    outcome.figures.update({("baseline", *key): value for key, value in figures.items()})
    outcome.baseline_margins = {(row.name, corner): row.margin(figures[(row.name, corner)])
                                for row in rows for corner in row.corners}
    outcome.status = "feasible"
    return outcome


def _sizing_label(point):
    return " ".join(f"{name}={value:g}" for name, value in zip(DIMENSIONS, point))


def _binding(margins):
    known = {key: value for key, value in margins.items() if value is not None}
    if not known:
        return "no figure"
    key = min(known, key=known.get)
    return f"{known[key]:.4f} at {key[0]} {key[1]}"


def records(outcome):
    """The text of runs/size.txt, runs/size_corners.csv and runs/size_mismatch.csv."""
    total = sum(outcome.evaluations.values())
    lines = [f"written by {COMMAND} (make size): seed {SEED}, at most {BUDGET} ngspice runs",
             "start: the hand equations' sizing (pecan.equations.start_bitcell) and every width at the contacted"
             " Activ height; the search walks the area levels up from the least area reached from either",
             f"status: {outcome.status}"]
    for name, result in outcome.results.items():
        if result.point is None:
            lines.append(f"{name}: infeasible after {result.evaluations} runs and {result.levels} levels,"
                         f" best smallest margin {result.margin:.4f}")
            continue
        lines.append(f"{name}: {result.area:g} um2 on the first of {result.levels} levels visited that holds a"
                     f" feasible sizing, {result.evaluations} runs, {_sizing_label(result.point)},"
                     f" smallest margin {_binding(result.margins)}")
    corner_lines = ["sizing,row,corner,figure,guarded_limit,margin"]
    mismatch_lines = ["candidate,sizing,row,samples,mean,sigma,statistic,guarded_limit,margin"]
    if outcome.final is not None:
        final_point = tuple(getattr(outcome.final, name) for name in DIMENSIONS)
        pick = outcome.candidates.index(final_point)
        lines.append(f"chosen arrangement: {outcome.arrangement}")
        lines.append(f"mismatch: {len(outcome.candidates)} sizings of the least level at {MISMATCH_CORNER},"
                     f" {outcome.evaluations['mismatch']} runs, seeds 1 to the row's sample count")
        for index, (point, margins) in enumerate(zip(outcome.candidates, outcome.margins)):
            role = "final" if index == pick else "search choice" if index == 0 else "rival"
            lines.append(f"  candidate {index} ({role}): {_sizing_label(point)}, smallest margin {_binding(margins)}")
            for row in outcome.spread_rows:
                values = outcome.samples[(point, row.name)]
                statistic = row.statistic(values)
                known = [value for value in values if value is not None]
                mean = f"{np.mean(known):.6g}" if known else ""
                sigma = f"{np.std(known, ddof=1):.6g}" if len(known) > 1 else ""
                mismatch_lines.append(
                    f"{index},{_sizing_label(point)},{row.name},{row.samples},{mean},{sigma},"
                    f"{'' if statistic is None else f'{statistic:.6g}'},{row.limit:g},"
                    f"{'' if row.margin(statistic) is None else f'{row.margin(statistic):.4f}'}")
        lines.append(f"final: {outcome.arrangement} {_sizing_label(final_point)},"
                     f" {area(outcome.final):g} um2, smallest margin {_binding(outcome.margins[pick])}")
        base_area = area(outcome.baseline)
        verdict = "met" if baseline_met(area(outcome.final), base_area) else "unmet"
        failed = sum(value is None for value in outcome.baseline_margins.values())
        lines.append(f"baseline of every width doubled: {base_area} um2 against {area(outcome.final):g} um2 ({verdict}),"
                     f" smallest margin {_binding(outcome.baseline_margins)}"
                     + (f", failed runs {failed}" if failed else ""))
        labels = [(name, f"{name} search") for name in outcome.results if outcome.results[name].point is not None]
        labels += [("final", f"final {outcome.arrangement}"), ("baseline", f"baseline {outcome.arrangement}")]
        for label, text in labels:
            for row in outcome.rows:
                for corner in row.corners:
                    value = outcome.figures.get((label, row.name, corner))
                    margin = row.margin(value)
                    corner_lines.append(f"{text},{row.name},{corner},{'' if value is None else f'{value:g}'},"
                                        f"{row.limit:g},{'' if margin is None else f'{margin:.4f}'}")
    lines.append("runs: " + ", ".join(f"{key} {value}" for key, value in outcome.evaluations.items())
                 + f", {total} in all")
    return ("\n".join(lines) + "\n", "\n".join(corner_lines) + "\n", "\n".join(mismatch_lines) + "\n")


def write(outcome, sizing=SIZING, runs=ROOT / "runs"):
    """The records always, and the sizing file only for a feasible outcome; the paths written."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in zip(("size.txt", "size_corners.csv", "size_mismatch.csv"), records(outcome)):
        (runs / name).write_text(text)
        written.append(runs / name)
    if outcome.status == "feasible":
        path = Path(sizing) / "bitcell_8t.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sizing_text(outcome.final))
        written.append(path)
    return written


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
    rows = search_rows()
    workers = workers or len(os.sched_getaffinity(0))
    engine = Search(space, rows, BitcellRun(arrangement, work), budget=budget, hardest=HARDEST, workers=workers)
    result = engine.solve(levels(space, hand_start(arrangement), count, others=(bitcell_start(),)))
    figures = {}
    if result.point is not None:
        figures = {(row.name, corner): engine.cache[(result.point, row.name, corner)]
                   for row in rows for corner in row.corners}
    return result, rows, figures


def one_at_a_time(work, workers=None):
    """Smallest guarded margin and its row and corner for the minimum devices and for each width at 0.15 um and
    each length at 0.26 um alone, on the thin cell. Only the column read's load depends on the arrangement; where
    the thin plan cannot draw a change, that row has no figure and the line says so."""
    rows = search_rows()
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
        failed = sorted({name for (name, _), value in margins.items() if value is None})
        note = f" (no figure: {', '.join(failed)})" if failed else ""
        lines.append(f"{label}: smallest margin {known[(row, corner)]:.4f} at {row} {corner}{note}")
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
