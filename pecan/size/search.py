import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from pecan.size.rows import sound
from pecan.size.space import SAME

SEED = 11
BUDGET = 2000  # ngspice evaluations for the whole search
TRIES = 24  # candidates tried for feasibility in one level
POLISH = 200  # evaluations the margin search may spend in one level
RESTARTS = 4  # rounds of the margin search in one level
POPULATION = 3  # differential evolution members per free dimension
ENDS = 2  # passes over the ends of each free dimension's range after the margin search
FAILED = 1e3  # objective of a failed candidate, worse than any margin


class BudgetSpent(Exception):
    pass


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
