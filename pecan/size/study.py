import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

from pecan import rules
from pecan.params import ARRANGEMENTS
from pecan.size.benches import BitcellRun
from pecan.size.rows import HARDEST, search_rows
from pecan.size.search import BUDGET, Search
from pecan.size.space import (DIMENSIONS, MAX_L, area, bitcell, bitcell_space, bitcell_start, doubled, hand_start,
                              levels, profiles, smallest)

ROOT = Path(__file__).resolve().parent.parent.parent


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
    parser = argparse.ArgumentParser(prog="python -m pecan.size")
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
