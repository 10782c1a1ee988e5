from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from pecan import limits
from pecan.limits import CONFIG, LIMITS
from pecan.size import SizeError
from pecan.size.benches import READERS
from pecan.size.rows import Row, sound
from pecan.size.search import better, leximin
from pecan.size.space import SAME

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
        for spec in limits.document(path).get("spec", []):
            if not isinstance(spec, dict) or spec.get("cell") != cell or "samples" not in spec:
                continue
            name = spec.get("name")
            sense, limit = limits.sense(spec, name, path)
            samples = spec["samples"]
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                raise SizeError(f"{path}: row {name} needs a whole number of at least 2 samples")
            if spec.get("statistic") != "3sigma" or spec["figure"] not in READERS:
                raise SizeError(f"{path}: row {name} is not a three-sigma row of a bench the search runs")
            found.append(Spread(name, spec["figure"], sense, limit, samples))
    if not found:
        raise SizeError(f"no mismatch rows of {cell} in {', '.join(str(path) for path in paths)}")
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
