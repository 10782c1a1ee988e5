from collections import Counter
from pathlib import Path

import pytest

from pecan import netlist, params, rules
from pecan.layout import bitcell, tap, tiling

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZINGS = [CASES / "sizing_thin", CASES / "sizing_thin_second", ROOT / "sizing", CASES / "sizing_second"]
IDS = ["thin", "thin_second", "rows", "rows_second"]


def _tile(folder):
    cell = params.load_bitcell(folder / "bitcell_8t.toml")
    drawing, plan = bitcell.draw(cell)
    tap_drawing, tap_width = tap.draw(params.load_tap(folder / "bitcell_tap.toml"), plan.frame)
    return tiling.tile(cell, drawing, tap_drawing, tap_width), plan, tap_width


@pytest.mark.parametrize("folder", SIZINGS, ids=IDS)
def test_tile_labels_every_port_in_its_top_cell(folder):
    drawing, plan, tap_width = _tile(folder)
    names = {label.text for label in drawing.cell.labels}
    assert names == set(tiling.tile_ports())
    # the taps take the thin cell's overhang on the sides; the word-line stacks stay on the top and bottom
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(x1 - x0, 4), round(y1 - y0, 4)) == (round(2 * tap_width + 2 * plan.width, 4),
                                                        round(2 * plan.height + 2 * plan.overhang[1], 4))


@pytest.mark.parametrize("folder", [SIZINGS[0], SIZINGS[2]], ids=["thin", "rows"])
def test_tile_pins_lie_on_their_row_or_column(folder):
    # word lines follow the array's rows and bitlines its columns; the thin cell stands turned
    drawing, plan, tap_width = _tile(folder)
    turned = plan.cell.arrangement == "thin"
    word_metal, bit_metal = ("Metal3", "Metal2") if turned else ("Metal2", "Metal3")
    texts = {text: metal for metal, (_, _, text) in rules.METALS.items()}
    seen = set()
    for label in drawing.cell.labels:
        x, y = label.origin
        row, column = int(y // plan.height), int((x - tap_width) // plan.width)
        if turned:
            row, column = column, row
        if label.text[:-1] in tiling.ROW_NETS:
            assert int(label.text[-1]) == row
            assert texts[(label.layer, label.texttype)] == word_metal
        elif label.text[:-1] in tiling.COLUMN_NETS:
            assert int(label.text[-1]) == column
            assert texts[(label.layer, label.texttype)] == bit_metal
        seen.add(label.text)
    assert seen == set(tiling.tile_ports())


def test_tile_netlist_repeats_instances():
    text = netlist.tile(tiling.tile_ports(), 2, 2)
    lines = text.splitlines()
    assert lines[0].split()[1:] == ["bitcell_tile", *tiling.tile_ports()]
    assert lines[-1] == ".ends"
    assert Counter(line.split()[-1] for line in lines[1:-1]) == {"bitcell_8t": 4, "bitcell_tap": 4}
    assert "XR1C0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS bitcell_8t" in lines
    assert "m=" not in text.lower()
