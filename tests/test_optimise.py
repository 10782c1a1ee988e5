import math
from dataclasses import replace
from itertools import product
from pathlib import Path

import gdstk
import pytest

from pecan import devices, optimise, params
from pecan.layout import arrangement
from pecan.optimise import Level, OptimiseError, Row, Search, Space

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FOLDERS = {
    "thin": ROOT / "sizing",
    "thin_second": CASES / "sizing_second",
    "rows": CASES / "sizing_rows",
    "rows_second": CASES / "sizing_rows_second",
}


def _cell(name):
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
    return optimise.levels(TOY, (0, 0, 0), count=4)


def test_toy_levels_in_order():
    found = toy_levels()
    assert [level.area for level in found] == [1, 2, 3, 4]
    assert found[0].box == [(0, 3), (0, 3), (0, 10)]


def test_toy_optimum_within_budget():
    area, margin, _ = brute_force(TOY, [GAIN, LEAK], toy_run)
    assert area == 2
    search = Search(TOY, [GAIN, LEAK], toy_run, budget=600, polish=400)
    result = search.solve(toy_levels())
    assert result.status == "feasible"
    assert result.area == area
    assert result.margin == pytest.approx(margin)
    assert TOY.area(result.point) == area
    assert result.evaluations <= 600
    # an exhaustive search would need four runs at each of the 1,330 drawable points
    assert result.evaluations < 4 * 1330 / 4


def test_hardest_corner_first_costs_one_run():
    search = Search(TOY, [GAIN, LEAK], toy_run)
    search.check((2, 0, 0))  # fails gain at slow, the first run
    assert search.evaluations == 1

    search = Search(TOY, [GAIN, LEAK], toy_run, hardest={"gain": "fast"})
    smallest, margins = search.check((7, 1, 0))  # gain 8 at fast, 7 at slow
    assert smallest == 0
    assert search.hardest["gain"] == "slow"


def test_fails_one_row_at_one_corner_refused():
    def run(point, row, corner):
        if row.name == "leak" and corner == "fast" and point == (1, 1, 1):
            return 10.5
        return 8.0 if row.name == "gain" else 1.0

    search = Search(TOY, [GAIN, LEAK], run)
    smallest, margins = search.check((1, 1, 1))
    assert smallest == pytest.approx(-0.05)
    assert margins[("leak", "fast")] == pytest.approx(-0.05)

    single = Level(1, [(1, 1, 1)], [(1, 1), (1, 1), (1, 1)])
    result = Search(TOY, [GAIN, LEAK], run).solve([single])
    assert result.status == "infeasible"
    assert result.point is None


@pytest.mark.parametrize("figures", [(8.4, 5.0), (7.7, 1.0)], ids=["gain_smaller", "leak_smaller"])
def test_unequal_margins_pick_smaller(figures):
    gain, leak = figures

    def run(point, row, corner):
        return gain if row.name == "gain" else leak

    smallest, _ = Search(TOY, [GAIN, LEAK], run).check((0, 0, 0))
    assert smallest == pytest.approx(min(GAIN.margin(gain), LEAK.margin(leak)))


def test_tie_in_area_goes_to_larger_smallest_margin():
    # two points of one level: the second has the larger smallest margin, though its gain margin is smaller
    def run(point, row, corner):
        if point == (0, 0, 0):
            return 14.0 if row.name == "gain" else 9.0
        return 8.4 if row.name == "gain" else 5.0

    level = Level(1, [(0, 0, 0)], [(0, 0), (0, 1), (0, 0)])
    result = Search(TOY, [GAIN, LEAK], run).solve([level])
    assert result.status == "feasible"
    assert result.point == (0, 1, 0)
    assert result.margin == pytest.approx(0.2)


def test_infeasible_ends_with_best_figure_and_no_sizing():
    def run(point, row, corner):
        return 6.0 + 0.05 * point[2] if row.name == "gain" else 1.0

    result = Search(TOY, [GAIN, LEAK], run, budget=300).solve(toy_levels())
    assert result.status == "infeasible"
    assert result.point is None
    assert result.area is None
    assert result.margin < 0
    assert result.margin == pytest.approx((6.5 - 7.0) / 7.0)
    assert result.evaluations <= 300


# FAILED EVALUATIONS

@pytest.mark.parametrize("failure", ["raise", "nan", "none", "text"])
def test_failed_run_fails_candidate(failure):
    # a figure of zero would meet the leak row, so a failure read as zero would pass
    def run(point, row, corner):
        if row.name == "leak" and corner == "fast":
            if failure == "raise":
                raise RuntimeError("ngspice exited with status 1")
            return {"nan": math.nan, "none": None, "text": "garbled"}[failure]
        return 8.0 if row.name == "gain" else 0.0

    search = Search(TOY, [GAIN, LEAK], run)
    smallest, margins = search.check((0, 0, 0))
    assert smallest is None
    assert margins[("leak", "fast")] is None
    assert search.evaluations == 4

    single = Level(1, [(0, 0, 0)], [(0, 0), (0, 0), (0, 0)])
    result = Search(TOY, [GAIN, LEAK], run).solve([single])
    assert result.status == "infeasible"
    assert result.point is None
    assert result.margin < 0


def test_cache_by_sizing():
    calls = []

    def run(point, row, corner):
        calls.append((point, row.name, corner))
        return toy_run(point, row, corner)

    search = Search(TOY, [GAIN, LEAK], run)
    search.check((4, 4, 0))
    search.check((4, 4, 0))
    assert len(calls) == search.evaluations == 4


# CONSTRAINTS

def test_constraints_from_limits():
    rows = {row.name: row for row in optimise.constraints()}
    assert set(rows) == {"hold_snm", "write_margin", "drv"}
    assert (rows["hold_snm"].sense, rows["hold_snm"].limit) == ("min", 250)
    assert (rows["write_margin"].sense, rows["write_margin"].limit) == ("min", 200)
    assert (rows["drv"].sense, rows["drv"].limit) == ("max", 0.6)
    assert all(len(row.corners) == 7 for row in rows.values())
    assert rows["drv"].margin(0.3) == pytest.approx(0.5)
    assert rows["hold_snm"].margin(300) == pytest.approx(0.2)


GARBLED = {
    "toml": '[[corner]\nname = "tt_27"\n',
    "no_corner": '[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\ncell = "bitcell_8t"\nmin = 250\n',
    "no_row": '[[corner]]\nname = "tt_27"\n',
    "text_limit": '[[corner]]\nname = "tt_27"\n[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\n'
                  'cell = "bitcell_8t"\nmin = "250"\n',
    "two_senses": '[[corner]]\nname = "tt_27"\n[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\n'
                  'cell = "bitcell_8t"\nmin = 250\nmax = 900\n',
    "unknown_corner": '[[corner]]\nname = "tt_27"\n[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\n'
                      'cell = "bitcell_8t"\nmin = 250\ncorners = ["tt_99"]\n',
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "pecan.limits.toml"
    path.write_text(text)
    with pytest.raises(OptimiseError):
        optimise.constraints(path, names=("hold_snm",))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(OptimiseError):
        optimise.constraints(tmp_path / "absent.toml")


# AREA

@pytest.mark.parametrize("name", FOLDERS)
def test_area_is_built_bounding_box(tmp_path, name):
    cell = _cell(name)
    drawing, _ = arrangement.draw(cell)
    path = drawing.write(tmp_path / "bitcell_8t.gds")
    (x0, y0), (x1, y1) = gdstk.read_gds(path).top_level()[0].bounding_box()
    assert optimise.area(cell) == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-6)


def test_committed_areas():
    assert round(optimise.area(_cell("thin")), 3) == 6.854
    assert round(optimise.area(_cell("rows")), 3) == 7.765


def test_undrawable_sizing_has_no_area():
    cell = replace(_cell("thin"), pu_w=0.15)
    assert optimise.area(cell) is None
    assert optimise.area(replace(cell, pu_w=0.30)) is not None


@pytest.mark.parametrize("name", ["thin", "rows"])
def test_smallest_level_is_committed_area(name):
    space = optimise.bitcell_space(name)
    found = optimise.levels(space, optimise.bitcell_start(), count=5)
    areas = [level.area for level in found]
    assert areas == sorted(areas) and len(set(areas)) == len(areas)
    assert areas[0] == pytest.approx(optimise.area(_cell(name)))
    for level in found:
        for point in level.points:
            assert space.area(space.values(point)) == pytest.approx(level.area)


# BASELINE

@pytest.mark.parametrize("name", ["thin", "rows"])
def test_doubled_baseline_is_larger(name):
    cell = _cell(name)
    baseline = optimise.doubled(cell)
    assert baseline.pd_w == 2 * cell.pd_w and baseline.pd_l == cell.pd_l
    assert optimise.area(cell) < optimise.area(baseline)


# BENCHES ON NGSPICE

# extracted thin cell in signoff run signoff/pecan.toml at a33f33b: hold SNM, write margin, drv
EXTRACTED = {
    "tt_27": (485.0, 345.7, 0.08), "ss_m40": (527.0, 301.9, 0.14), "ss_125": (480.0, 342.7, 0.09),
    "ff_m40": (479.0, 343.3, 0.08), "ff_125": (429.5, 384.7, 0.10), "sf_m40": (502.0, 274.3, 0.16),
    "fs_125": (445.0, 419.6, 0.11),
}


@pytest.mark.ngspice
def test_schematic_within_guard_of_extracted(tmp_path):
    rows = optimise.constraints()
    run = optimise.BitcellRun("thin", tmp_path)
    cell = _cell("thin")
    point = tuple(getattr(cell, name) for name in optimise.DIMENSIONS)
    search = Search(optimise.bitcell_space("thin"), rows, run, hardest=optimise.HARDEST, workers=6)
    smallest, margins = search.check(point)
    assert search.evaluations == 21
    assert smallest > 0
    for column, row in enumerate(rows):
        for corner in row.corners:
            figure = search.cache[(point, row.name, corner)]
            assert abs(figure - EXTRACTED[corner][column]) < optimise.EXTRACTION_GUARD[row.figure]


@pytest.mark.ngspice
def test_failed_ngspice_run_fails_evaluation(tmp_path):
    corners = {name: ("nokit", 27, 1.2) for name in devices.corners()}
    rows = optimise.constraints()
    run = optimise.BitcellRun("thin", tmp_path, corners)
    cell = _cell("thin")
    point = tuple(getattr(cell, name) for name in optimise.DIMENSIONS)
    search = Search(optimise.bitcell_space("thin"), rows, run)
    smallest, margins = search.check(point)
    assert smallest is None
    assert search.evaluations == 1
    assert list(margins.values()) == [None]


def test_garbled_bench_output_fails_evaluation(tmp_path):
    (tmp_path / "hold_q.txt").write_text("0.0 1.2\n0.005 garbled\n")
    (tmp_path / "hold_qb.txt").write_text("")
    search = Search(TOY, [GAIN, LEAK], lambda point, row, corner: optimise._hold(tmp_path))
    smallest, _ = search.check((0, 0, 0))
    assert smallest is None
    assert search.evaluations == 1


def test_guard_moves_limits_inwards():
    rows = {row.name: row for row in optimise.guarded(optimise.constraints())}
    assert rows["hold_snm"].limit == 255
    assert rows["write_margin"].limit == 205
    assert rows["drv"].limit == pytest.approx(0.59)
