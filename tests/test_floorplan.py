from collections import Counter
from pathlib import Path

import gdstk
import pytest

from pecan import lef, params
from pecan.__main__ import PITCHED, build
from pecan.layout import floorplan
from pecan.layout.drawing import LayoutError

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = {"committed": ROOT / "sizing", "second": ROOT / "tests" / "cases" / "sizing_second"}


@pytest.fixture(scope="module", params=list(SIZINGS))
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(request.param)
    _, plan = build(SIZINGS[request.param], out)
    return out, plan, SIZINGS[request.param]


def _cell(out, name):
    return gdstk.read_gds(out / "gds" / f"{name}.gds").top_level()[0]


def test_every_port_labelled_in_the_top_cell(built):
    out, _, _ = built
    top = _cell(out, floorplan.SLICE)
    _, pins, _ = lef.abstract(top)
    assert set(floorplan.slice_ports()) <= set(pins)
    # the write bitlines are inner nets of the slice
    assert not {"WBL0", "WBLB0", "WBL1", "WBLB1"} & set(pins)


def test_schematic_holds_every_cell(built):
    out, _, _ = built
    text = (out / "spice" / f"{floorplan.SLICE}.spice").read_text()
    cells = Counter(line.split()[-1] for line in text.splitlines() if line.startswith("X"))
    assert cells == {"bitcell_8t": 8, "bitcell_tap": 4, "write_driver": 2, "sense_latch": 2, "wordline_driver": 8}
    assert text.splitlines()[0].split()[2:] == floorplan.slice_ports()


def test_periphery_on_the_rows_pitch(built):
    out, plan, sizing = built
    for name in ("write_driver", "sense_latch"):
        (x0, y0), (x1, y1) = _cell(out, name).bounding_box()
        assert round(y1 - y0, 4) == plan.height
    tiers = params.load(params.WordlineDriver, sizing / "wordline_driver.toml").tiers
    (x0, _), (x1, _) = _cell(out, "wordline_driver").bounding_box()
    assert round(x1 - x0, 4) == round(tiers * plan.width, 4)


def test_virtual_supply_stops_at_the_taps(built):
    # VVDD is labelled only on the cells, the taps and the spines over the tap columns, and the periphery
    # beyond the right tap carries the true VDD
    out, plan, sizing = built
    top = _cell(out, floorplan.SLICE)
    _, pins, _ = lef.abstract(top)
    tap_width = _cell(out, "bitcell_tap").bounding_box()[1][0]
    right = tap_width * 2 + 4 * plan.width
    assert all(box[2] <= right + 1e-6 for _, box in pins["VVDD"])
    assert any(box[0] >= right - 1e-6 for _, box in pins["VDD"])


def test_rows_and_tiers_that_cannot_pair_are_refused(built):
    out, plan, sizing = built
    cell = params.load_bitcell(sizing / "bitcell_8t.toml")
    drawings = {}
    with pytest.raises(LayoutError, match="mirrored in pairs"):
        floorplan.Floorplan(cell, plan, drawings, 1.2, 2, rows=3)


def test_driver_not_a_whole_number_of_cells_refused(built):
    out, plan, sizing = built
    cell = params.load_bitcell(sizing / "bitcell_8t.toml")
    driver = params.load(params.WordlineDriver, sizing / "wordline_driver.toml")
    drawing = PITCHED["wordline_driver"](driver, plan.frame)
    with pytest.raises(LayoutError, match="not 3 cell widths"):
        floorplan.Floorplan(cell, plan, {"wordline_driver": drawing}, 1.2, 3)
