from collections import Counter
from pathlib import Path

import pytest

from pecan import netlist, params, rules
from pecan.layout import arrangement, tap, tiling

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZINGS = [ROOT / "sizing", CASES / "sizing_second", CASES / "sizing_rows", CASES / "sizing_rows_second"]
IDS = ["thin", "thin_second", "rows", "rows_second"]


def _tile(folder):
    cell = params.load_bitcell(folder / "bitcell_8t.toml")
    drawing, plan = arrangement.draw(cell)
    tap_drawing, tap_width = tap.draw(params.load_tap(folder / "bitcell_tap.toml"), plan.frame)
    return tiling.tile(cell, drawing, tap_drawing, tap_width), plan, tap_width


@pytest.mark.parametrize("folder", SIZINGS, ids=IDS)
def test_tile_labels_every_port_in_its_top_cell(folder):
    drawing, plan, tap_width = _tile(folder)
    names = {label.text for label in drawing.cell.labels}
    assert names == set(tiling.tile_ports(kind=plan.cell.arrangement))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert (round(x1 - x0, 4), round(y1 - y0, 4)) == (round(2 * tap_width + 2 * plan.width, 4),
                                                        round(2 * plan.height, 4))


@pytest.mark.parametrize("folder", [SIZINGS[0], SIZINGS[2]], ids=["thin", "rows"])
def test_tile_pins_lie_on_their_row_or_column(folder):
    drawing, plan, tap_width = _tile(folder)
    kind = plan.cell.arrangement
    texts = {text: metal for metal, (_, _, text) in rules.METALS.items()}
    word, bit = ("Metal2", "Metal3") if kind == "rows" else ("Metal3", "Metal2")
    checked = Counter()
    for label in drawing.cell.labels:
        x, y = label.origin
        net, index = label.text[:-1], label.text[-1:]
        if net in arrangement.ROW_NETS[kind]:
            assert int(index) == int(y // plan.height)
        elif net in arrangement.COLUMN_NETS[kind]:
            assert int(index) == int((x - tap_width) // plan.width)
        else:
            continue
        assert texts[(label.layer, label.texttype)] == (word if net in tiling.WORD_LINES else bit)
        checked[net] += 1
    assert set(checked) == set(tiling.WORD_LINES + tiling.BITLINES)


@pytest.mark.parametrize("kind", ["rows", "thin"])
def test_tile_netlist_repeats_instances(kind):
    text = netlist.tile(tiling.tile_ports(kind=kind), 2, 2, kind)
    lines = text.splitlines()
    assert lines[0].split()[1:] == ["bitcell_tile", *tiling.tile_ports(kind=kind)]
    assert lines[-1] == ".ends"
    assert Counter(line.split()[-1] for line in lines[1:-1]) == {"bitcell_8t": 4, "bitcell_tap": 4}
    # row 1, column 0: word lines follow the rows in the row cell and the columns in the thin cell
    expected = {"rows": "XR1C0 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS bitcell_8t",
                "thin": "XR1C0 WWL0 RWL0 WBL1 WBLB1 RBL1 VDD VSS bitcell_8t"}
    assert expected[kind] in lines
    assert "m=" not in text.lower()


def test_thin_tile_ports_follow_its_columns():
    assert tiling.tile_ports(1, 3, "thin")[:6] == ["WWL0", "RWL0", "WWL1", "RWL1", "WWL2", "RWL2"]
    assert tiling.tile_ports(1, 3, "rows")[:2] == ["WWL0", "RWL0"]
