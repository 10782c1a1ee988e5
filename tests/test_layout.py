from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from pecan import params, rules
from pecan.layout import bitcell, tap, tiling
from pecan.layout.drawing import LayoutError
from drawn import gates as _gates

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZINGS = [ROOT / "sizing" / "bitcell_8t.toml", CASES / "sizing_second" / "bitcell_8t.toml"]




def _expected(cell):
    nmos = [("pd", 2), ("ax", 2), ("rd", 1), ("ra", 1)]
    expected = Counter()
    for prefix, count in nmos:
        expected[("nmos", getattr(cell, f"{prefix}_w"), getattr(cell, f"{prefix}_l"))] += count
    expected[("pmos", cell.pu_w, cell.pu_l)] += 2
    return expected


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_drawn_gates_equal_fields(sizing):
    cell = params.load_bitcell(sizing)
    drawing, _ = bitcell.draw(cell)
    assert _gates(drawing.cell) == _expected(cell)


def test_two_sizings_differ():
    # the second sizing must exercise other widths and lengths than the committed one
    first, second = (_expected(params.load_bitcell(path)) for path in SIZINGS)
    assert first != second


@pytest.mark.parametrize("sizing", [ROOT / "sizing" / "bitcell_tap.toml", CASES / "sizing_second" / "bitcell_tap.toml"])
def test_tap_gate_equals_fields(sizing):
    cap = params.load_tap(sizing)
    _, plan = bitcell.draw(params.load_bitcell(SIZINGS[0]))
    drawing, _ = tap.draw(cap, plan.frame)
    assert _gates(drawing.cell) == Counter({("nmos", cap.cap_w, cap.cap_l): 1})


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_bounding_box_is_tiling_pitch(sizing):
    cell = params.load_bitcell(sizing)
    drawing, _ = bitcell.draw(cell)
    width, height = tiling.pitch(cell)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)) == (0, 0, width, height)
    for polygon in drawing.cell.polygons:
        (a, b), (c, d) = polygon.bounding_box()
        assert a >= -1e-9 and b >= -1e-9 and c <= width + 1e-9 and d <= height + 1e-9


def test_tiling_abuts_without_gap_or_overlap():
    cell = params.load_bitcell(SIZINGS[0])
    width, height = tiling.pitch(cell)
    boxes = []
    for _, _, x, y, mirror_x, mirror_y in tiling.place(cell, 2, 3):
        x0 = x - width if mirror_x else x
        y0 = y - height if mirror_y else y
        boxes.append((round(x0, 4), round(y0, 4)))
    assert sorted(boxes) == sorted((round(c * width, 4), round(r * height, 4)) for r in range(2) for c in range(3))


def test_tap_shares_rails_and_height():
    _, plan = bitcell.draw(params.load_bitcell(SIZINGS[0]))
    drawing, width = tap.draw(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"), plan.frame)
    (_, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(y0, 4), round(y1, 4), round(x1, 4)) == (0, plan.height, width)
    assert round(width / 0.05, 6) == round(width / 0.05)


def test_every_coordinate_on_grid():
    for sizing in SIZINGS:
        drawing, _ = bitcell.draw(params.load_bitcell(sizing))
        for polygon in drawing.cell.polygons:
            for x, y in polygon.points:
                assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, x, y)


def test_unreachable_read_stack_is_refused():
    cell = params.load_bitcell(SIZINGS[0])
    with pytest.raises(LayoutError, match="read stack"):
        bitcell.draw(replace(cell, ra_l=0.60))


def test_wrong_instance_type_is_refused():
    with pytest.raises(TypeError):
        bitcell.Plan(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"))


def test_narrow_tap_capacitor_is_refused():
    _, plan = bitcell.draw(params.load_bitcell(SIZINGS[0]))
    with pytest.raises(LayoutError, match="cap_w = 0.295"):
        tap.draw(params.BitcellTap(cap_w=0.295, cap_l=0.30), plan.frame)
    drawing, _ = tap.draw(params.BitcellTap(cap_w=0.30, cap_l=0.30), plan.frame)
    assert _gates(drawing.cell) == Counter({("nmos", 0.30, 0.30): 1})
