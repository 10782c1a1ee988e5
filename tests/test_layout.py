from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from pecan import lef, params, rules
from pecan.layout import bitcell, tap, thin, tiling
from pecan.layout.drawing import LayoutError
from drawn import gates as _gates, layer as _layer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
THIN = [CASES / "sizing_thin" / "bitcell_8t.toml", CASES / "sizing_thin_second" / "bitcell_8t.toml"]
ROWS = [ROOT / "sizing" / "bitcell_8t.toml", CASES / "sizing_second" / "bitcell_8t.toml"]
SIZINGS = THIN + ROWS
IDS = ["thin", "thin_second", "rows", "rows_second"]
TAPS = [ROOT / "sizing" / "bitcell_tap.toml", CASES / "sizing_second" / "bitcell_tap.toml"]


def _expected(cell):
    nmos = [("pd", 2), ("ax", 2), ("rd", 1), ("ra", 1)]
    expected = Counter()
    for prefix, count in nmos:
        expected[("nmos", getattr(cell, f"{prefix}_w"), getattr(cell, f"{prefix}_l"))] += count
    expected[("pmos", cell.pu_w, cell.pu_l)] += 2
    return expected


def test_sizings_are_in_their_arrangement():
    assert [params.load_bitcell(path).arrangement for path in SIZINGS] == ["thin", "thin", "rows", "rows"]


@pytest.mark.parametrize("sizing", SIZINGS, ids=IDS)
def test_drawn_gates_equal_fields(sizing):
    cell = params.load_bitcell(sizing)
    drawing, _ = bitcell.draw(cell)
    assert _gates(drawing.cell) == _expected(cell)


@pytest.mark.parametrize("pair", [THIN, ROWS], ids=["thin", "rows"])
def test_two_sizings_differ(pair):
    # the second sizing must exercise other widths and lengths than the committed one
    first, second = (_expected(params.load_bitcell(path)) for path in pair)
    assert first != second


@pytest.mark.parametrize("sizing", TAPS, ids=["committed", "second"])
@pytest.mark.parametrize("cell", [THIN[0], ROWS[0]], ids=["thin", "rows"])
def test_tap_gate_equals_fields(sizing, cell):
    cap = params.load_tap(sizing)
    _, plan = bitcell.draw(params.load_bitcell(cell))
    drawing, _ = tap.draw(cap, plan.frame)
    assert _gates(drawing.cell) == Counter({("nmos", cap.cap_w, cap.cap_l): 1})


@pytest.mark.parametrize("sizing", SIZINGS, ids=IDS)
def test_tiling_pitch_is_lef_size(sizing):
    cell = params.load_bitcell(sizing)
    drawing, plan = bitcell.draw(cell)
    size, _, _ = lef.abstract(drawing.cell)
    assert size == tiling.pitch(cell) == (plan.width, plan.height)


@pytest.mark.parametrize("sizing", SIZINGS, ids=IDS)
def test_bounding_box_is_pitch_and_overhang(sizing):
    # the thin cell draws its shared edge shapes whole, so they reach past the pitch by the overhang
    cell = params.load_bitcell(sizing)
    drawing, plan = bitcell.draw(cell)
    width, height = tiling.pitch(cell)
    across, along = (thin.OVERHANG_X, thin.OVERHANG_Y) if cell.arrangement == "thin" else (0, 0)
    assert plan.overhang == (across, along)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)) == \
        (-across, -along, round(width + across, 4), round(height + along, 4))


@pytest.mark.parametrize("sizing", THIN, ids=IDS[:2])
def test_thin_edge_shapes_are_centred_on_the_edge(sizing):
    # every contact and via that crosses a side of the pitch is cut in half by it
    drawing, plan = bitcell.draw(params.load_bitcell(sizing))
    crossing = 0
    for number in (rules.CONT, rules.VIA1, rules.VIA2, rules.GATPOLY, rules.ACTIV):
        for polygon in _layer(drawing.cell, number):
            (a, b), (c, d) = polygon.bounding_box()
            for edge, low, high in ((0.0, a, c), (plan.width, a, c), (0.0, b, d), (plan.height, b, d)):
                if low < edge - 1e-9 and high > edge + 1e-9:
                    crossing += 1
                    if number in (rules.CONT, rules.VIA1, rules.VIA2):
                        assert round(low + high - 2 * edge, 4) == 0, (number, polygon.bounding_box())
    assert crossing > 0


def test_thin_site_divides_cell_and_tap():
    for sizing, cap in zip(THIN, TAPS):
        _, plan = bitcell.draw(params.load_bitcell(sizing))
        _, width = tap.draw(params.load_tap(cap), plan.frame)
        for size in (plan.width, width):
            assert abs(size / plan.site - round(size / plan.site)) < 1e-6
        assert rules.on_grid(plan.site) and plan.site <= thin.SITE_LIMIT
    assert thin.site_width(1.02) == 0.085
    assert thin.site_width(1.16) == 0.04


def test_thin_tap_keeps_clear_of_the_cell_overhang():
    _, plan = bitcell.draw(params.load_bitcell(THIN[0]))
    drawing, width = tap.draw(params.load_tap(TAPS[0]), plan.frame)
    strip = thin.CONTACTED / 2 + rules.ACT_SPACE
    for polygon in _layer(drawing.cell, rules.ACTIV):
        (a, _), (c, _) = polygon.bounding_box()
        assert a >= strip - 1e-9 and c <= width - strip + 1e-9


def test_tiling_abuts_without_gap_or_overlap():
    cell = params.load_bitcell(SIZINGS[0])
    width, height = tiling.pitch(cell)
    boxes = []
    for _, _, x, y, mirror_x, mirror_y in tiling.place(cell, 2, 3):
        x0 = x - width if mirror_x else x
        y0 = y - height if mirror_y else y
        boxes.append((round(x0, 4), round(y0, 4)))
    assert sorted(boxes) == sorted((round(c * width, 4), round(r * height, 4)) for r in range(2) for c in range(3))


@pytest.mark.parametrize("sizing", [THIN[0], ROWS[0]], ids=["thin", "rows"])
def test_tap_shares_rails_and_height(sizing):
    _, plan = bitcell.draw(params.load_bitcell(sizing))
    drawing, width = tap.draw(params.load_tap(TAPS[0]), plan.frame)
    (_, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(y0, 4), round(y1, 4), round(x1, 4)) == (0, plan.height, width)
    assert round(width / plan.site, 6) == round(width / plan.site)


def test_every_coordinate_on_grid():
    for sizing in SIZINGS:
        drawing, _ = bitcell.draw(params.load_bitcell(sizing))
        for polygon in drawing.cell.polygons:
            for x, y in polygon.points:
                assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, x, y)


def test_unreachable_read_stack_is_refused():
    cell = params.load_bitcell(ROWS[0])
    with pytest.raises(LayoutError, match="read stack"):
        bitcell.draw(replace(cell, ra_l=0.60))


@pytest.mark.parametrize("changes, rule", [
    (dict(ra_l=0.60), "Gat.b"),
    (dict(ra_l=0.33, ra_w=0.45), "Act.c"),
])
def test_thin_refuses_with_the_rule(changes, rule):
    cell = params.load_bitcell(THIN[0])
    with pytest.raises(LayoutError, match=rule.replace(".", r"\.")):
        bitcell.draw(replace(cell, **changes))


def test_thin_tap_too_tall_is_refused():
    _, plan = bitcell.draw(params.load_bitcell(THIN[0]))
    with pytest.raises(LayoutError, match="Gat.c"):
        tap.draw(params.BitcellTap(cap_w=1.50, cap_l=0.30), plan.frame)


def test_each_plan_refuses_the_other_arrangement():
    cell = params.load_bitcell(THIN[0])
    with pytest.raises(LayoutError, match="rows plan"):
        bitcell.Plan(cell)
    with pytest.raises(LayoutError, match="thin plan"):
        thin.Plan(replace(cell, arrangement="rows"))


def test_wrong_instance_type_is_refused():
    for plan in (bitcell.Plan, thin.Plan):
        with pytest.raises(TypeError):
            plan(params.load_tap(TAPS[0]))


@pytest.mark.parametrize("sizing", [THIN[0], ROWS[0]], ids=["thin", "rows"])
def test_narrow_tap_capacitor_is_refused(sizing):
    _, plan = bitcell.draw(params.load_bitcell(sizing))
    with pytest.raises(LayoutError, match="cap_w = 0.295"):
        tap.draw(params.BitcellTap(cap_w=0.295, cap_l=0.30), plan.frame)
    drawing, _ = tap.draw(params.BitcellTap(cap_w=0.30, cap_l=0.30), plan.frame)
    assert _gates(drawing.cell) == Counter({("nmos", 0.30, 0.30): 1})
