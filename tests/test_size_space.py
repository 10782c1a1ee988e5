from dataclasses import replace

import gdstk
import pytest

from pecan.layout import arrangement
from pecan.size import SizeError
from pecan.size.space import area, bitcell_space, bitcell_start, doubled, hand_start, indices, levels, smallest

from toy import FOLDERS, bitcell, toy_levels


# AREA

@pytest.mark.parametrize("name", FOLDERS)
def test_area_is_built_bounding_box(tmp_path, name):
    cell = bitcell(name)
    drawing, _ = arrangement.draw(cell)
    path = drawing.write(tmp_path / "bitcell_8t.gds")
    (x0, y0), (x1, y1) = gdstk.read_gds(path).top_level()[0].bounding_box()
    assert area(cell) == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-6)


# bitcell_8t.area_um2 as signoff printed it, to five digits: the committed, second and rows sizings in the CI run of
# 11ca2a2, and rows_second in signoff run --only drc,lvs -D sizing=rows_second on the views of 5655e46
SIGNOFF_AREAS = {"thin": 6.8544, "thin_second": 8.1589, "rows": 7.7648, "rows_second": 9.6472}


@pytest.mark.parametrize("name", SIGNOFF_AREAS)
def test_area_is_signoff_figure(name):
    assert area(bitcell(name)) == pytest.approx(SIGNOFF_AREAS[name], abs=1e-4)


def test_committed_areas():
    assert round(area(bitcell("thin")), 3) == 6.854
    assert round(area(bitcell("rows")), 3) == 7.765


def test_undrawable_sizing_has_no_area():
    cell = replace(bitcell("thin"), pu_w=0.15)
    assert area(cell) is None
    assert area(replace(cell, pu_w=0.30)) is not None


@pytest.mark.parametrize("name", ["thin", "rows"])
def test_smallest_level_is_committed_area(name):
    space = bitcell_space(name)
    found = levels(space, bitcell_start(), count=5)
    areas = [level.area for level in found]
    assert areas == sorted(areas) and len(set(areas)) == len(areas)
    assert areas[0] == pytest.approx(area(bitcell(name)))
    for level in found:
        for point in level.points:
            assert space.area(space.values(point)) == pytest.approx(level.area)


# TOY LEVELS

def test_toy_levels_in_order():
    found = toy_levels()
    assert [level.area for level in found] == [1, 2, 3, 4]
    assert found[0].box == [(0, 3), (0, 3), (0, 10)]


# BASELINE

@pytest.mark.parametrize("name", ["thin", "rows"])
def test_doubled_baseline_is_larger(name):
    cell = bitcell(name)
    baseline = doubled(cell)
    assert baseline.pd_w == 2 * cell.pd_w and baseline.pd_l == cell.pd_l
    assert area(cell) < area(baseline)


# START

@pytest.mark.parametrize("name", ["thin", "rows"])
def test_search_starts_from_hand_equations(name):
    space = bitcell_space(name)
    start = hand_start(name)
    # the hand equations give every width 0.15 um at the minimum length
    assert space.values(start) == (0.15, 0.13) * 5
    # alone, moving one dimension at a time from there stalls above the least level
    assert space.area(space.values(smallest(space, start))) > area(bitcell(name)) + 0.1
    found = levels(space, start, count=2, others=(bitcell_start(),))
    assert found[0].area == pytest.approx(area(bitcell(name)) if name == "rows" else 6.8544)


def test_off_grid_start_fails():
    with pytest.raises(SizeError):
        indices(bitcell_space("thin"), (0.301, 0.13) * 5)
