from collections import Counter
from pathlib import Path

import pytest

from pecan import netlist, params, rules
from pecan.layout import bitcell, tap, tiling

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = [ROOT / "sizing", ROOT / "tests" / "cases" / "sizing_second"]


def _tile(folder):
    cell = params.load_bitcell(folder / "bitcell_8t.toml")
    drawing, plan = bitcell.draw(cell)
    tap_drawing, tap_width = tap.draw(params.load_tap(folder / "bitcell_tap.toml"), plan.frame)
    return tiling.tile(cell, drawing, tap_drawing, tap_width), plan, tap_width


@pytest.mark.parametrize("folder", SIZINGS, ids=["committed", "second"])
def test_tile_labels_every_port_in_its_top_cell(folder):
    drawing, plan, tap_width = _tile(folder)
    names = {label.text for label in drawing.cell.labels}
    assert names == set(tiling.tile_ports())
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(x1 - x0, 4), round(y1 - y0, 4)) == (round(2 * tap_width + 2 * plan.width, 4),
                                                        round(2 * plan.height, 4))


def test_tile_pins_lie_on_their_row_or_column():
    drawing, plan, tap_width = _tile(SIZINGS[0])
    texts = {text: metal for metal, (_, _, text) in rules.METALS.items()}
    for label in drawing.cell.labels:
        x, y = label.origin
        if label.text[:-1] in tiling.ROW_NETS:
            assert int(label.text[-1]) == int(y // plan.height)
            assert texts[(label.layer, label.texttype)] == "Metal2"
        elif label.text[:-1] in tiling.COLUMN_NETS:
            assert int(label.text[-1]) == int((x - tap_width) // plan.width)
            assert texts[(label.layer, label.texttype)] == "Metal3"


def test_tile_netlist_repeats_instances():
    text = netlist.tile(tiling.tile_ports(), 2, 2)
    lines = text.splitlines()
    assert lines[0].split()[1:] == ["bitcell_tile", *tiling.tile_ports()]
    assert lines[-1] == ".ends"
    assert Counter(line.split()[-1] for line in lines[1:-1]) == {"bitcell_8t": 4, "bitcell_tap": 4}
    assert "XR1C0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS bitcell_8t" in lines
    assert "m=" not in text.lower()
