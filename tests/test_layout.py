from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from pecan import lef, params, rules
from pecan.layout import arrangement, bitcell, tap, thin, tiling
from pecan.layout.drawing import LayoutError
from drawn import gates as _gates

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
THIN = [ROOT / "sizing", CASES / "sizing_second"]
ROWS = [CASES / "sizing_rows", CASES / "sizing_rows_second"]
FOLDERS = THIN + ROWS
IDS = ["thin", "thin_second", "rows", "rows_second"]


def _cell(folder):
    return params.load_bitcell(folder / "bitcell_8t.toml")


def _expected(cell):
    nmos = [("pd", 2), ("ax", 2), ("rd", 1), ("ra", 1)]
    expected = Counter()
    for prefix, count in nmos:
        expected[("nmos", getattr(cell, f"{prefix}_w"), getattr(cell, f"{prefix}_l"))] += count
    expected[("pmos", cell.pu_w, cell.pu_l)] += 2
    return expected


def _pair(folder):
    drawing, plan = arrangement.draw(_cell(folder))
    tap_drawing, tap_width = tap.draw(params.load_tap(folder / "bitcell_tap.toml"), plan.frame)
    return drawing, plan, tap_drawing, tap_width


# GATES

def test_sizing_folders_hold_their_arrangement():
    assert [_cell(folder).arrangement for folder in FOLDERS] == ["thin", "thin", "rows", "rows"]


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_drawn_gates_equal_fields(folder):
    cell = _cell(folder)
    drawing, _ = arrangement.draw(cell)
    assert _gates(drawing.cell) == _expected(cell)


# widths and lengths away from both sizings, the pull-ups of the fault pullup_3x among them
SPREAD = [dict(pu_w=0.90), dict(pd_w=0.60, rd_w=0.45), dict(pd_w=0.15, pu_w=0.15, ax_w=0.15, rd_w=0.15, ra_w=0.15),
          dict(pd_l=0.20, pu_l=0.25, ax_l=0.18, rd_l=0.30, ra_l=0.15), dict(ax_w=0.55, ra_w=0.20, rd_w=0.70)]


@pytest.mark.parametrize("change", SPREAD, ids=[",".join(change) for change in SPREAD])
def test_thin_gates_over_a_spread_of_sizings(change):
    # a gate line that strays across another strip shows up here as a gate too many
    cell = replace(_cell(THIN[0]), **change)
    drawing, plan = arrangement.draw(cell)
    assert _gates(drawing.cell) == _expected(cell)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)) == (0, 0, plan.width, plan.height)


@pytest.mark.parametrize("pair", [THIN, ROWS], ids=["thin", "rows"])
def test_two_sizings_differ(pair):
    # the second sizing must exercise other widths and lengths than the first
    first, second = (_expected(_cell(folder)) for folder in pair)
    assert first != second


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_tap_gate_equals_fields(folder):
    cap = params.load_tap(folder / "bitcell_tap.toml")
    _, _, drawing, _ = _pair(folder)
    assert _gates(drawing.cell) == Counter({("nmos", cap.cap_w, cap.cap_l): 1})


def test_each_drawer_refuses_the_other_arrangement():
    cell = _cell(THIN[0])
    with pytest.raises(LayoutError, match="arrangement = 'thin'"):
        bitcell.Plan(cell)
    with pytest.raises(LayoutError, match="arrangement = 'rows'"):
        thin.Plan(replace(cell, arrangement="rows"))


# PITCH AND TILING

@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_bounding_box_is_tiling_pitch(folder):
    # every shape lies inside the pitch, so the overhang is none in either arrangement
    cell = _cell(folder)
    drawing, _ = arrangement.draw(cell)
    width, height = tiling.pitch(cell)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)) == (0, 0, width, height)
    for polygon in drawing.cell.polygons:
        (a, b), (c, d) = polygon.bounding_box()
        assert a >= -1e-9 and b >= -1e-9 and c <= width + 1e-9 and d <= height + 1e-9


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_tiling_pitch_is_lef_size(folder, tmp_path):
    drawing, plan, _, tap_width = _pair(folder)
    site = lef.SITE_WIDTH if plan.cell.arrangement == "rows" else lef.common_site(plan.width, tap_width)
    text = lef.write(drawing.cell, tmp_path, site_width=site).read_text()
    width, height = tiling.pitch(plan.cell)
    assert f"SIZE {width:.3f} BY {height:.3f} ;" in text


@pytest.mark.parametrize("folder", [THIN[0], ROWS[0]], ids=["thin", "rows"])
def test_tiling_abuts_without_gap_or_overlap(folder):
    cell = _cell(folder)
    width, height = tiling.pitch(cell)
    boxes = []
    for _, _, x, y, mirror_x, mirror_y in tiling.place(cell, 2, 3):
        x0 = x - width if mirror_x else x
        y0 = y - height if mirror_y else y
        boxes.append((round(x0, 4), round(y0, 4)))
    assert sorted(boxes) == sorted((round(c * width, 4), round(r * height, 4)) for r in range(2) for c in range(3))


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_tap_shares_height_and_site(folder):
    _, plan, drawing, width = _pair(folder)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(x0, 4), round(y0, 4), round(y1, 4), round(x1, 4)) == (0, 0, plan.height, width)
    site = lef.SITE_WIDTH if plan.cell.arrangement == "rows" else lef.common_site(plan.width, width)
    for size in (plan.width, width):
        assert round(size / site, 6) == round(size / site)


def test_site_divides_exactly():
    assert lef.common_site(1.68, 1.20) == 0.24
    assert lef.common_site(1.53, 1.20) == 0.03
    with pytest.raises(lef.LefError, match="off the grid"):
        lef.common_site(1.5325, 1.20)


@pytest.mark.parametrize("folder", THIN, ids=IDS[:2])
def test_thin_tap_meets_the_rails_and_well(folder):
    drawing, plan, tap_drawing, _ = _pair(folder)
    frame = plan.frame

    def spans(cell, layer):
        return {(round(p.bounding_box()[0][1], 4), round(p.bounding_box()[1][1], 4))
                for p in cell.polygons if (p.layer, p.datatype) == layer}

    for layer in (rules.NWELL, rules.METAL2_PIN, rules.METAL1_PIN):
        assert spans(tap_drawing.cell, layer) <= spans(drawing.cell, layer), layer
    assert spans(tap_drawing.cell, rules.NWELL) == {frame.nwell}


# GRID AND REFUSALS

@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_every_coordinate_on_grid(folder):
    drawing, _, tap_drawing, _ = _pair(folder)
    for cell in (drawing.cell, tap_drawing.cell):
        for polygon in cell.polygons:
            for x, y in polygon.points:
                assert rules.on_grid(x) and rules.on_grid(y), (cell.name, polygon.layer, x, y)


def test_unreachable_read_stack_is_refused():
    cell = _cell(ROWS[0])
    with pytest.raises(LayoutError, match="read stack"):
        arrangement.draw(replace(cell, ra_l=0.60))


def test_thin_read_stack_too_long_names_the_rule():
    cell = _cell(THIN[0])
    with pytest.raises(LayoutError, match=r"X node .* under Gat\.b"):
        arrangement.draw(replace(cell, ra_l=0.60))
    with pytest.raises(LayoutError, match=r"X node .* under Act\.c"):
        arrangement.draw(replace(cell, ra_l=0.60, ra_w=0.40))


def test_wrong_instance_type_is_refused():
    for drawer in (bitcell.Plan, thin.Plan):
        with pytest.raises(TypeError):
            drawer(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"))


@pytest.mark.parametrize("folder", [THIN[0], ROWS[0]], ids=["thin", "rows"])
def test_narrow_tap_capacitor_is_refused(folder):
    _, plan = arrangement.draw(_cell(folder))
    with pytest.raises(LayoutError, match="cap_w = 0.295"):
        tap.draw(params.BitcellTap(cap_w=0.295, cap_l=0.30), plan.frame)
    drawing, _ = tap.draw(params.BitcellTap(cap_w=0.30, cap_l=0.30), plan.frame)
    assert _gates(drawing.cell) == Counter({("nmos", 0.30, 0.30): 1})
