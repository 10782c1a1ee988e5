import math

import pytest

from pecan.size import mismatch
from pecan.size.search import TIE, Search, better, leximin
from pecan.size.space import Level

from toy import GAIN, LEAK, TOY, brute_force, toy_levels, toy_run


# TOY PROBLEM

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


# TIES AND FLAT DIMENSIONS

def test_leximin_breaks_ties_by_next_row():
    # equal smallest margins (write): the stronger column read decides, in both orders
    short = {("write", "sf"): 0.3, ("write", "tt"): 0.5, ("column", "ss"): 5.0}
    long = {("write", "sf"): 0.3, ("write", "tt"): 0.4, ("column", "ss"): 9.0}
    assert leximin(long) > leximin(short)
    assert mismatch.choose([short, long]) == 1
    assert mismatch.choose([long, short]) == 0
    assert leximin({("write", "sf"): -0.01, ("column", "ss"): 9.0}) == ()
    assert leximin({("write", "sf"): None, ("column", "ss"): 9.0}) == ()


def test_flat_dimension_set_by_its_own_row():
    # c moves neither area nor the binding gain row, only the loose leak row: the search takes the c that
    # gives leak the most room
    def run(point, row, corner):
        a, b, c = point
        if row.name == "gain":
            return 7.5
        return 2.0 + 0.5 * c

    level = Level(1, [(0, 0, 5)], [(0, 0), (0, 0), (0, 10)])
    result = Search(TOY, [GAIN, LEAK], run, polish=100).solve([level])
    assert result.point == (0, 0, 0)


def test_flat_dimension_at_its_end_after_small_budget():
    # with a margin search of a few runs only, the pass over the range ends still finds c at its low end
    def run(point, row, corner):
        return 7.5 if row.name == "gain" else 2.0 + 0.5 * point[2]

    level = Level(1, [(0, 0, 5)], [(0, 0), (0, 0), (0, 10)])
    result = Search(TOY, [GAIN, LEAK], run, polish=4).solve([level])
    assert result.point == (0, 0, 0)


def test_margins_within_tie_count_equal():
    # a write margin lower by bench noise does not outweigh a larger column read, in both orders
    noisy = {("write", "sf"): 0.33790, ("column", "ss"): 11.5}
    strong = {("write", "sf"): 0.33785, ("column", "ss"): 11.9}
    assert mismatch.choose([noisy, strong]) == 1
    assert mismatch.choose([strong, noisy]) == 0
    # past the tie the smaller margin loses, whatever the next row gives
    weaker = {("write", "sf"): 0.33790 - 2 * TIE, ("column", "ss"): 20.0}
    assert mismatch.choose([weaker, noisy]) == 1
    assert mismatch.choose([noisy, weaker]) == 0
    assert not better((), (0.1,)) and better((0.1,), ())
