import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pecan.params import ARRANGEMENTS
from pecan.size import SizeError
from pecan.size.benches import BitcellRun
from pecan.size.mismatch import MISMATCH_CORNER, RIVALS, choose, mismatch_rows, rivals, spreads
from pecan.size.rows import HARDEST, guarded, search_rows
from pecan.size.search import BUDGET, SEED, Search
from pecan.size.space import DIMENSIONS, SAME, area, bitcell, bitcell_space, bitcell_start, doubled, hand_start, levels

ROOT = Path(__file__).resolve().parent.parent.parent
SIZING = ROOT / "sizing"
RUNS = ROOT / "runs"


# CHOICES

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
        raise SizeError(f"a budget of {budget} runs leaves nothing for the search after {reserve}")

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


def write(outcome, sizing=SIZING, runs=RUNS):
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
