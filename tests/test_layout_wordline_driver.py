from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from pecan import lef, params, rules
from pecan.__main__ import build
from pecan.layout import strip, thin, wordline_driver
from pecan.layout.drawing import LayoutError
from pecan.params import SizingError

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = {"committed": ROOT / "sizing", "second": ROOT / "tests" / "cases" / "sizing_second"}


def _load(sizing):
    return params.load(params.WordlineDriver, FOLDERS[sizing] / "wordline_driver.toml")


def _frame(sizing):
    return thin.Plan(params.load_bitcell(FOLDERS[sizing] / "bitcell_8t.toml")).frame


@pytest.fixture(scope="module", params=list(FOLDERS))
def built(request, tmp_path_factory):
    """Top cells of the bitcell and the word-line driver as one build of a sizing wrote them."""
    out = tmp_path_factory.mktemp(request.param)
    build(FOLDERS[request.param], out)
    cells = {}
    for name in ("bitcell_8t", "wordline_driver"):
        library = gdstk.read_gds(out / "gds" / f"{name}.gds")
        cells[name] = library.top_level()[0]
    return request.param, cells


def _width(cell):
    (x0, _), (x1, _) = cell.bounding_box()
    return round(x1 - x0, 4)


# WIDTH

def test_built_width_is_tiers_bitcell_widths(built):
    sizing, cells = built
    assert _width(cells["wordline_driver"]) == round(_load(sizing).tiers * _width(cells["bitcell_8t"]), 4)


def test_no_metal3(built):
    _, cells = built
    assert not [p for p in cells["wordline_driver"].polygons if p.layer == rules.METAL3[0]]


@pytest.mark.parametrize("sizing", FOLDERS)
def test_fewer_tiers_are_refused(sizing):
    driver = _load(sizing)
    assert driver.tiers > 1
    with pytest.raises(LayoutError, match="XM"):
        wordline_driver.draw(replace(driver, tiers=driver.tiers - 1), _frame(sizing))


def test_too_wide_device_is_refused_by_name():
    driver = _load("committed")
    wordline_driver.draw(replace(driver, wl_l=0.30), _frame("committed"))
    with pytest.raises(LayoutError, match=r"XMIN and XMIP .*past the cell width of 3\.06 um"):
        wordline_driver.draw(replace(driver, wl_l=0.35), _frame("committed"))
    with pytest.raises(LayoutError, match=r"XMN2 and XMP2 .*past the cell width of 1\.53 um"):
        wordline_driver.draw(replace(driver, tiers=1), _frame("committed"))


@pytest.mark.parametrize("tiers", [0, 5])
def test_tiers_out_of_range_is_refused(tiers, tmp_path):
    with pytest.raises(ValueError, match=rf"tiers = {tiers} is"):
        replace(_load("committed"), tiers=tiers)
    text = (FOLDERS["committed"] / "wordline_driver.toml").read_text().replace("tiers = 2", f"tiers = {tiers}")
    path = tmp_path / "wordline_driver.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="tiers"):
        params.load(params.WordlineDriver, path)


def test_strip_is_refused():
    frame = _frame("committed")
    with pytest.raises(LayoutError, match="thin cell's pitch"):
        wordline_driver.draw(_load("committed"), strip.strip(frame))


# PINS

@pytest.mark.parametrize("sizing", FOLDERS)
def test_bars_and_rails_span_the_cell(sizing):
    cell = wordline_driver.draw(_load(sizing), _frame(sizing)).cell
    (width, height), pins, _ = lef.abstract(cell)
    inset = rules.MN_SPACE / 2
    for name in ("SEL", "WL"):
        assert [(metal, box[0], box[2]) for metal, box in pins[name]] == [("Metal2", inset, round(width - inset, 4))]
    assert [(metal, box[0], box[2]) for metal, box in pins["EN"]] == [("Metal2", 0, width)]
    (_, vss), (_, vdd) = pins["VSS"][0], pins["VDD"][0]
    assert pins["VSS"][0][0] == pins["VDD"][0][0] == "Metal1"
    assert (vss[0], vss[1], vss[2]) == (0, 0, width) and (vdd[0], vdd[2], vdd[3]) == (0, width, height)

