import math

import pytest

from pecan.limits import LimitsError
from pecan.size import SizeError, mismatch
from pecan.size.search import Search

from toy import GAIN, LEAK, TOY


# MISMATCH ROWS

HOLD_SPREAD = mismatch.Spread("hold_snm_mismatch", "hold.snm_mv", "min", 250.0, 4)


DRV_SPREAD = mismatch.Spread("drv_mismatch", "retention.drv_v", "max", 0.6, 4)


def test_mismatch_rows_from_both_files():
    rows = {row.name: row for row in mismatch.mismatch_rows()}
    assert set(rows) == {"hold_snm_mismatch", "write_margin_mismatch", "drv_mismatch"}
    assert (rows["drv_mismatch"].sense, rows["drv_mismatch"].limit) == ("max", 0.6)
    assert (rows["write_margin_mismatch"].sense, rows["write_margin_mismatch"].limit) == ("min", 200)
    assert all(row.samples == 40 for row in rows.values())


def test_spread_statistic_three_sigmas():
    values = [300.0, 310.0, 290.0, 300.0]
    sigma = (200 / 3) ** 0.5
    assert HOLD_SPREAD.statistic(values) == pytest.approx(300 - 3 * sigma)
    assert DRV_SPREAD.statistic([0.1, 0.2, 0.1, 0.2]) == pytest.approx(0.15 + 3 * (1 / 300) ** 0.5)


def test_spread_just_past_limit():
    # mean 260 and sigma 10/3 on four samples: mean less three sigma is 250 less a little
    spread = 10 / 3 * 1.001
    values = [260 - spread * 1.5 ** 0.5, 260 + spread * 1.5 ** 0.5, 260 - spread * 0.5 ** 0.5, 260 + spread * 0.5 ** 0.5]
    statistic = HOLD_SPREAD.statistic(values)
    assert statistic < 250
    assert HOLD_SPREAD.row().margin(statistic) < 0


@pytest.mark.parametrize("values", [[300.0, None, 290.0, 300.0], [300.0, 290.0, 300.0], [300.0, math.nan, 1.0, 2.0],
                                    [300.0, "garbled", 1.0, 2.0]], ids=["failed", "missing", "nan", "text"])
def test_spread_failed_sample_fails_row(values):
    assert HOLD_SPREAD.statistic(values) is None
    assert HOLD_SPREAD.row().margin(HOLD_SPREAD.statistic(values)) is None


def test_spreads_runs_every_seed_and_keeps_failures():
    seen = []

    def run(point, row, corner, seed):
        seen.append((point, row.name, corner, seed))
        if point == (2,) and seed == 3:
            raise RuntimeError("ngspice failed")
        return 300.0 + seed

    samples, runs = mismatch.spreads(run, [(1,), (2,)], [HOLD_SPREAD], workers=2)
    assert runs == 8 and len(seen) == 8
    assert {item[2] for item in seen} == {"tt_27"}
    assert samples[((1,), "hold_snm_mismatch")] == [301.0, 302.0, 303.0, 304.0]
    assert samples[((2,), "hold_snm_mismatch")][2] is None
    assert HOLD_SPREAD.statistic(samples[((2,), "hold_snm_mismatch")]) is None


GARBLED_SPREADS = {
    "sigma": 'samples = 40\nstatistic = "sigma"\nmin = 250\n',
    "one_sample": 'samples = 1\nstatistic = "3sigma"\nmin = 250\n',
    "text_samples": 'samples = "40"\nstatistic = "3sigma"\nmin = 250\n',
    "no_limit": 'samples = 40\nstatistic = "3sigma"\n',
}


@pytest.mark.parametrize("text", GARBLED_SPREADS.values(), ids=GARBLED_SPREADS.keys())
def test_garbled_mismatch_rows_fail(tmp_path, text):
    path = tmp_path / "own.toml"
    path.write_text(f'[[spec]]\nname = "hold_snm_mismatch"\nfigure = "hold.snm_mv"\ncell = "bitcell_8t"\n{text}')
    with pytest.raises((LimitsError, SizeError)):
        mismatch.mismatch_rows((path,))


def test_no_mismatch_rows_fail(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text('[[corner]]\nname = "tt_27"\n')
    with pytest.raises((LimitsError, SizeError)):
        mismatch.mismatch_rows((path,))


# CHOICES

@pytest.mark.parametrize("order", [0, 1])
def test_choose_larger_smallest_margin_in_both_orders(order):
    weak = {("hold", "tt"): 0.9, ("write", "sf"): 0.2}
    strong = {("hold", "tt"): 0.3, ("write", "sf"): 0.4}
    candidates = [weak, strong] if order == 0 else [strong, weak]
    assert mismatch.choose(candidates) == candidates.index(strong)


def test_choose_refuses_candidate_failing_one_row():
    failing = {("hold", "tt"): 2.0, ("drv_mismatch", "tt_27"): -0.01}
    passing = {("hold", "tt"): 0.1, ("drv_mismatch", "tt_27"): 0.1}
    failed = {("hold", "tt"): 2.0, ("drv_mismatch", "tt_27"): None}
    assert mismatch.choose([failing, passing]) == 1
    assert mismatch.choose([failed, passing]) == 1
    assert mismatch.choose([failing, failed]) is None


@pytest.mark.parametrize("order", [0, 1])
def test_rivals_best_first_in_both_orders(order):
    # on level 1 of the toy: (0, 0, 1) and (0, 1, 0) are feasible with unequal margins, (1, 1, 1) fails leak,
    # and (4, 0, 0) lies on level 2
    figures = {(0, 0, 0): (8.4, 5.0), (0, 0, 1): (7.7, 1.0), (0, 1, 0): (9.1, 1.0), (1, 1, 1): (9.0, 10.5),
               (4, 0, 0): (14.0, 1.0)}
    points = list(figures) if order == 0 else list(figures)[::-1]

    def run(point, row, corner):
        gain, leak = figures[point]
        return gain + (1 if corner == "slow" else 0) if row.name == "gain" else leak

    search = Search(TOY, [GAIN, LEAK], run)
    for point in points:
        search.check(point)
    assert mismatch.rivals(search, 1, (0, 0, 0)) == [(0, 1, 0), (0, 0, 1)]
    assert mismatch.rivals(search, 1, (0, 0, 0), count=1) == [(0, 1, 0)]
