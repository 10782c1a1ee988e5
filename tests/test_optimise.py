import math
from dataclasses import replace
from itertools import product
from pathlib import Path

import gdstk
import pytest

from pecan import devices, optimise, params, spice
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


# bitcell_8t.area_um2 as signoff printed it, to five digits: the committed, second and rows sizings in the CI run of
# 11ca2a2, and rows_second in signoff run --only drc,lvs -D sizing=rows_second on the views of 5655e46
SIGNOFF_AREAS = {"thin": 6.8544, "thin_second": 8.1589, "rows": 7.7648, "rows_second": 9.6472}


@pytest.mark.parametrize("name", SIGNOFF_AREAS)
def test_area_is_signoff_figure(name):
    assert optimise.area(_cell(name)) == pytest.approx(SIGNOFF_AREAS[name], abs=1e-4)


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

# hold SNM, write margin and drv of the extracted thin cell of the tool's sizing, from signoff run
# signoff/pecan.toml as the Sizing report gives them (The sizing tool)
EXTRACTED = {
    "tt_27": (486.0, 371.66, 0.08), "ss_m40": (528.0, 314.67, 0.13), "ss_125": (480.0, 367.34, 0.09),
    "ff_m40": (481.0, 373.88, 0.07), "ff_125": (429.5, 428.51, 0.09), "sf_m40": (506.0, 299.49, 0.15),
    "fs_125": (443.0, 449.5, 0.11),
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


# COLUMN READ

def _log(text):
    return f"Circuit: column\n{text}\n"


def test_column_row_from_limits():
    row, read_time = optimise.column_row()
    assert (row.name, row.figure, row.sense) == ("column_read", "column.swing_mv", "min")
    # twice the sense latch's three-sigma offset, the goal swing_to_offset
    assert row.limit == pytest.approx(2 * optimise.OFFSET_3SIGMA_MV)
    assert read_time == pytest.approx(1e-9)  # a quarter of the 4 ns access row
    assert len(row.corners) == 7
    guarded = {item.name: item for item in optimise.search_rows()}
    assert guarded["column_read"].limit == pytest.approx(2 * optimise.OFFSET_3SIGMA_MV + 5)


COLUMN_GARBLED = {
    "no_goal": '[[corner]]\nname = "tt_27"\n[[spec]]\nname = "read_access"\nfigure = "read.access_ns"\nmax = 4.0\n',
    "no_access": '[[corner]]\nname = "tt_27"\n[[goal]]\nfigure = "swing_to_offset"\nmin = 2\n',
    "min_access": '[[corner]]\nname = "tt_27"\n[[goal]]\nfigure = "swing_to_offset"\nmin = 2\n'
                  '[[spec]]\nname = "read_access"\nfigure = "read.access_ns"\nmin = 4.0\n',
    "text_goal": '[[corner]]\nname = "tt_27"\n[[goal]]\nfigure = "swing_to_offset"\nmin = "2"\n'
                 '[[spec]]\nname = "read_access"\nfigure = "read.access_ns"\nmax = 4.0\n',
}


@pytest.mark.parametrize("text", COLUMN_GARBLED.values(), ids=COLUMN_GARBLED.keys())
def test_garbled_column_limits_fail(tmp_path, text):
    path = tmp_path / "pecan.limits.toml"
    path.write_text(text)
    with pytest.raises(OptimiseError):
        optimise.column_row(path)


def test_column_swing_just_under_guarded_limit_refused():
    row = {item.name: item for item in optimise.search_rows()}["column_read"]
    assert row.margin(row.limit - 0.01) < 0
    assert row.margin(row.limit + 0.01) > 0


@pytest.mark.parametrize("text", ["swing_mv = \n", "swing_mv = nan mV\n", "", "swing_mv = 1\nswing_mv = 2\n"],
                         ids=["empty", "garbled", "missing", "twice"])
def test_garbled_column_output_fails_evaluation(tmp_path, text):
    search = Search(TOY, [GAIN, LEAK], lambda point, row, corner: optimise._column(tmp_path, _log(text)))
    smallest, _ = search.check((0, 0, 0))
    assert smallest is None


def test_column_output_read():
    assert optimise._column(Path("."), _log("rbl_low_v = 0.2\nswing_mv = 512.5\n")) == 512.5


def test_cell_load_scales_to_extraction():
    # the sixteen cells' load plus the schematic bitline give the extracted bitline of the committed cell
    table = devices.load()
    load = optimise.cell_load(_cell("thin"), table["tt_27"]["nmos"])
    total = optimise.SCHEMATIC_RBL_FF + 16 * load * 1e15
    assert total == pytest.approx(optimise.EXTRACTED_RBL_FF, rel=0.01)


COLUMN_READ_TIME = 0.2e-9


def _column_deck(cell, read_time, corner="tt_27"):
    text = optimise.deck(cell, "column.swing_mv", corner, devices.corners())
    return text.replace("t_read = 1.000000e-09", f"t_read = {read_time:.6e}")


@pytest.mark.ngspice
def test_column_swing_against_hand_calculation(tmp_path):
    # a second simulation: the read stack's current with RBL held at VDD, and the bitline's capacitance from
    # the admittance of the same column with the word line low; half of I t / C is the swing early in a read
    cell = _cell("thin")
    text = _column_deck(cell, COLUMN_READ_TIME)
    assert f"t_read = {COLUMN_READ_TIME:.6e}" in text
    swing = spice.figure(spice.run(text, tmp_path / "bench"), "swing_mv")

    head, rest = text.split(".control", 1)
    current_deck = head.replace("Vrwl RWL 0 PWL(0 0 1n 0 1.1n {vdd})", "Vrwl RWL 0 {vdd}")
    current_deck = current_deck.replace("Xdrv0 0 WE PREB", "Vhold0 RBL0 0 {vdd}\nXdrv0 0 WE PREB")
    # the operating point takes the stored states as node sets, since .ic holds only in a transient
    assert current_deck.count("\n.ic ") == 1
    current_deck = current_deck.replace("\n.ic ", "\n.nodeset ")
    current_deck += ".control\nset num_threads=1\nop\nlet current = -i(Vhold0)\nlet state = v(xc0r0.qb)\n"
    current_deck += "echo \"read_a = $&current\"\necho \"qb_v = $&state\"\n.endc\n.end\n"
    log = spice.run(current_deck, tmp_path / "current")
    current = spice.figure(log, "read_a")
    assert spice.figure(log, "qb_v") > 1.0  # the read cell holds the 0 whose read discharges RBL

    load_deck = head.replace("Vrwl RWL 0 PWL(0 0 1n 0 1.1n {vdd})", "Vrwl RWL 0 0")
    load_deck = load_deck.replace("Vpreb PREB 0 PWL(0 0 0.9n 0 0.95n {vdd})", "Vpreb PREB 0 {vdd}")
    load_deck += "Rbias0 RBL0 VDD 1G\nIprobe 0 RBL0 dc 0 ac 1\n.control\nset num_threads=1\nac lin 1 1meg 1meg\n"
    load_deck += "let farad = imag(1 / v(RBL0)) / (2 * pi * 1e6)\necho \"c_rbl_f = $&farad\"\n.endc\n.end\n"
    load = spice.figure(spice.run(load_deck, tmp_path / "load"), "c_rbl_f")

    hand = 1000 * current * COLUMN_READ_TIME / load / 2
    print(f"swing {swing:.1f} mV, hand {hand:.1f} mV, current {current * 1e6:.2f} uA, load {load * 1e15:.2f} fF")
    assert 0.05 * hand < swing
    assert swing == pytest.approx(hand, rel=0.25)


# MISMATCH

HOLD_SPREAD = optimise.Spread("hold_snm_mismatch", "hold.snm_mv", "min", 250.0, 4)
DRV_SPREAD = optimise.Spread("drv_mismatch", "retention.drv_v", "max", 0.6, 4)


def test_mismatch_rows_from_both_files():
    rows = {row.name: row for row in optimise.mismatch_rows()}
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

    samples, runs = optimise.spreads(run, [(1,), (2,)], [HOLD_SPREAD], workers=2)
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
    with pytest.raises(OptimiseError):
        optimise.mismatch_rows((path,))


def test_no_mismatch_rows_fail(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text('[[corner]]\nname = "tt_27"\n')
    with pytest.raises(OptimiseError):
        optimise.mismatch_rows((path,))


# CHOICES

@pytest.mark.parametrize("order", [0, 1])
def test_choose_larger_smallest_margin_in_both_orders(order):
    weak = {("hold", "tt"): 0.9, ("write", "sf"): 0.2}
    strong = {("hold", "tt"): 0.3, ("write", "sf"): 0.4}
    candidates = [weak, strong] if order == 0 else [strong, weak]
    assert optimise.choose(candidates) == candidates.index(strong)


def test_choose_refuses_candidate_failing_one_row():
    failing = {("hold", "tt"): 2.0, ("drv_mismatch", "tt_27"): -0.01}
    passing = {("hold", "tt"): 0.1, ("drv_mismatch", "tt_27"): 0.1}
    failed = {("hold", "tt"): 2.0, ("drv_mismatch", "tt_27"): None}
    assert optimise.choose([failing, passing]) == 1
    assert optimise.choose([failed, passing]) == 1
    assert optimise.choose([failing, failed]) is None


def _result(area, margin, status="feasible"):
    return optimise.Result(status, (0.3,) if status == "feasible" else None, area, margin, {}, 10, 1)


@pytest.mark.parametrize("order", [0, 1])
def test_least_area_in_both_orders(order):
    items = [("rows", _result(7.76475, 0.9)), ("thin", _result(6.8544, 0.1))]
    results = dict(items if order == 0 else items[::-1])
    assert optimise.least_area(results) == "thin"


def test_least_area_tie_goes_to_larger_margin_and_skips_infeasible():
    assert optimise.least_area({"rows": _result(7.0, 0.2), "thin": _result(7.0, 0.3)}) == "thin"
    assert optimise.least_area({"rows": _result(7.0, 0.3), "thin": _result(7.0, 0.2)}) == "rows"
    assert optimise.least_area({"rows": _result(None, -0.1, "infeasible"), "thin": _result(9.0, 0.1)}) == "thin"
    assert optimise.least_area({"thin": _result(None, -0.1, "infeasible")}) is None


def test_baseline_equal_area_unmet():
    assert optimise.baseline_met(6.8544, 9.14175)
    assert not optimise.baseline_met(6.8544, 6.8544)
    assert not optimise.baseline_met(9.14175, 6.8544)
    assert not optimise.baseline_met(6.8544, None)


# START AND OUTPUT

@pytest.mark.parametrize("name", ["thin", "rows"])
def test_search_starts_from_hand_equations(name):
    space = optimise.bitcell_space(name)
    start = optimise.hand_start(name)
    # the hand equations give every width 0.15 um at the minimum length
    assert space.values(start) == (0.15, 0.13) * 5
    # alone, moving one dimension at a time from there stalls above the least level
    assert space.area(space.values(optimise.smallest(space, start))) > optimise.area(_cell(name)) + 0.1
    found = optimise.levels(space, start, count=2, others=(optimise.bitcell_start(),))
    assert found[0].area == pytest.approx(optimise.area(_cell(name)) if name == "rows" else 6.8544)


def test_sizing_text_round_trip(tmp_path):
    cell = replace(_cell("thin"), pu_l=0.155, ra_l=0.17)
    (tmp_path / "bitcell_8t.toml").write_text(optimise.sizing_text(cell))
    text = (tmp_path / "bitcell_8t.toml").read_text()
    assert text.startswith("# Written by `python -m pecan size` (make size)")
    assert params.load_bitcell(tmp_path / "bitcell_8t.toml") == cell


def test_committed_sizing_written_by_tool():
    path = ROOT / "sizing" / "bitcell_8t.toml"
    assert path.read_text() == optimise.sizing_text(params.load_bitcell(path))


# THE WHOLE SIZE STEP ON MADE-UP FIGURES

NOMINAL = {"hold.snm_mv": 450.0, "write.wl_margin_mv": 300.0, "retention.drv_v": 0.15, "column.swing_mv": 500.0}


class FakeRun:
    """Figures from a formula in place of ngspice: the write margin grows with the pull-up length, so the
    search has something to maximise."""
    swing = NOMINAL["column.swing_mv"]
    calls = []

    def __init__(self, arrangement, work, corners=None):
        self.arrangement = arrangement

    def __call__(self, point, row, corner, seed=None):
        FakeRun.calls.append((self.arrangement, row.name, corner, seed))
        values = dict(zip(optimise.DIMENSIONS, point))
        if row.figure == "column.swing_mv":
            return FakeRun.swing
        if row.figure == "write.wl_margin_mv":
            return NOMINAL[row.figure] + 1000 * (values["pu_l"] - 0.13) + (seed or 0) % 3
        return NOMINAL[row.figure] + (seed or 0) % 3 * (0.01 if row.figure == "retention.drv_v" else 1)


@pytest.fixture
def fake_run(monkeypatch):
    FakeRun.calls = []
    FakeRun.swing = NOMINAL["column.swing_mv"]
    monkeypatch.setattr(optimise, "BitcellRun", FakeRun)
    return FakeRun


def test_size_writes_least_area_sizing_and_records(fake_run, tmp_path):
    outcome = optimise.size(tmp_path / "work", workers=2, count=3)
    assert outcome.status == "feasible"
    assert outcome.arrangement == "thin"
    assert optimise.area(outcome.final) == pytest.approx(6.8544)
    # the pull-up length is flat in area up to 0.155 um in the thin cell, and the made-up margin grows with it
    assert outcome.final.pu_l == pytest.approx(0.155)
    assert optimise.area(outcome.baseline) > optimise.area(outcome.final)
    assert sum(outcome.evaluations.values()) <= optimise.BUDGET
    mismatch_runs = [call for call in fake_run.calls if call[3] is not None]
    assert len(mismatch_runs) == outcome.evaluations["mismatch"] == 120 * len(outcome.candidates)
    assert {call[2] for call in mismatch_runs} == {"tt_27"}

    written = optimise.write(outcome, tmp_path / "sizing", tmp_path / "runs")
    assert tmp_path / "sizing" / "bitcell_8t.toml" in written
    assert params.load_bitcell(tmp_path / "sizing" / "bitcell_8t.toml") == outcome.final
    summary = (tmp_path / "runs" / "size.txt").read_text()
    assert "status: feasible" in summary and "(met)" in summary
    corners = (tmp_path / "runs" / "size_corners.csv").read_text().splitlines()
    assert len(corners) == 1 + 4 * 28  # both searches, the final and the baseline
    mismatch = (tmp_path / "runs" / "size_mismatch.csv").read_text().splitlines()
    assert len(mismatch) == 1 + 3 * len(outcome.candidates)


def test_size_infeasible_writes_no_sizing(fake_run, tmp_path):
    fake_run.swing = 30.0  # under twice the latch offset at every corner
    outcome = optimise.size(tmp_path / "work", workers=2, count=2)
    assert outcome.status.startswith("infeasible")
    assert outcome.final is None
    written = optimise.write(outcome, tmp_path / "sizing", tmp_path / "runs")
    assert not (tmp_path / "sizing" / "bitcell_8t.toml").exists()
    assert all(path.parent == tmp_path / "runs" for path in written)
    summary = (tmp_path / "runs" / "size.txt").read_text()
    assert "status: infeasible" in summary
    # the best figure reached: a swing of 30 mV against the guarded 45.6 mV
    assert f"best smallest margin {(30.0 - 45.6) / 45.6:.4f}" in summary


def test_leximin_breaks_ties_by_next_row():
    # equal smallest margins (write): the stronger column read decides, in both orders
    short = {("write", "sf"): 0.3, ("write", "tt"): 0.5, ("column", "ss"): 5.0}
    long = {("write", "sf"): 0.3, ("write", "tt"): 0.4, ("column", "ss"): 9.0}
    assert optimise.leximin(long) > optimise.leximin(short)
    assert optimise.choose([short, long]) == 1
    assert optimise.choose([long, short]) == 0
    assert optimise.leximin({("write", "sf"): -0.01, ("column", "ss"): 9.0}) == ()
    assert optimise.leximin({("write", "sf"): None, ("column", "ss"): 9.0}) == ()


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
    assert optimise.choose([noisy, strong]) == 1
    assert optimise.choose([strong, noisy]) == 0
    # past the tie the smaller margin loses, whatever the next row gives
    weaker = {("write", "sf"): 0.33790 - 2 * optimise.TIE, ("column", "ss"): 20.0}
    assert optimise.choose([weaker, noisy]) == 1
    assert optimise.choose([noisy, weaker]) == 0
    assert not optimise.better((), (0.1,)) and optimise.better((0.1,), ())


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
    assert optimise.rivals(search, 1, (0, 0, 0)) == [(0, 1, 0), (0, 0, 1)]
    assert optimise.rivals(search, 1, (0, 0, 0), count=1) == [(0, 1, 0)]


def test_off_grid_start_fails():
    with pytest.raises(OptimiseError):
        optimise.indices(optimise.bitcell_space("thin"), (0.301, 0.13) * 5)


def test_failed_baseline_runs_are_counted(fake_run, tmp_path):
    outcome = optimise.size(tmp_path / "work", workers=2, count=2)
    outcome.baseline_margins[("drv", "sf_m40")] = None
    summary = optimise.records(outcome)[0]
    assert "failed runs 1" in summary
