from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from pecan import netlist, params, rules
from pecan.layout import write_driver
from pecan.layout.bitcell import CONTACTED
from pecan.layout.drawing import LayoutError, down
from drawn import boundary_box, gates as _gates, layer as _layer

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = [ROOT / "sizing" / "write_driver.toml", ROOT / "tests" / "cases" / "sizing_second" / "write_driver.toml"]
METAL_OF = {"DIN": "Metal2", "WE": "Metal2", "PREB": "Metal2", "SLEEP": "Metal2",
            "WBL": "Metal3", "WBLB": "Metal3", "RBL": "Metal3", "VDD": "Metal1", "VSS": "Metal1"}


def _load(sizing):
    return params.load(params.WriteDriver, sizing)




def _expected(cell):
    return Counter({
        ("nmos", cell.inv_n_w, cell.inv_l): 1,
        ("pmos", cell.inv_p_w, cell.inv_l): 1,
        ("nmos", cell.wd_w, cell.wd_l): 4,
        ("pmos", cell.wpu_w, cell.wpu_l): 4,
        ("pmos", cell.pre_w, cell.pre_l): 2,
    })


def _ports(cell):
    header = netlist.subcircuit(cell).splitlines()[0].split()
    assert header[:2] == [".subckt", "write_driver"]
    return header[2:]


def _pins(cell):
    """Label name to (metal, pin box) for every label in the top cell."""
    texts = {text: (metal, pin) for metal, (_, pin, text) in rules.METALS.items()}
    pins = {}
    for label in cell.labels:
        metal, pin = texts[(label.layer, label.texttype)]
        boxes = [p.bounding_box() for p in _layer(cell, pin) if p.contain(label.origin)]
        assert len(boxes) == 1, f"label {label.text} lies on {len(boxes)} pin shapes"
        (x0, y0), (x1, y1) = boxes[0]
        pins[label.text] = (metal, (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return pins


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_drawn_gates_equal_fields(sizing):
    cell = _load(sizing)
    assert _gates(write_driver.draw(cell).cell) == _expected(cell)


def test_two_sizings_differ():
    first, second = (_expected(_load(path)) for path in SIZINGS)
    assert first != second


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_every_coordinate_on_grid(sizing):
    cell = write_driver.draw(_load(sizing)).cell
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, x, y)
    for label in cell.labels:
        assert all(rules.on_grid(value) for value in label.origin), label.text


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_bounding_box_is_the_boundary(sizing):
    plan = write_driver.Plan(_load(sizing))
    cell = write_driver.draw(plan.cell).cell
    assert boundary_box(cell) == (0, 0, plan.width, plan.height)


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_every_port_is_labelled_on_its_metal(sizing):
    cell = _load(sizing)
    pins = _pins(write_driver.draw(cell).cell)
    assert sorted(pins) == sorted(_ports(cell))
    assert {name: metal for name, (metal, _) in pins.items()} == METAL_OF


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_bitline_pins_run_up_to_the_top_edge(sizing):
    plan = write_driver.Plan(_load(sizing))
    pins = _pins(write_driver.draw(plan.cell).cell)
    for name in ("WBL", "WBLB", "RBL"):
        metal, (x0, y0, x1, y1) = pins[name]
        assert metal == "Metal3"
        assert y1 == plan.height and y1 - y0 > x1 - x0, name
    for name in ("VDD", "VSS"):
        _, (x0, _, x1, _) = pins[name]
        assert (x0, x1) == (0, plan.width)


def test_pmos_past_the_latchup_distance_is_refused():
    cell = _load(SIZINGS[0])
    plan = write_driver.Plan(cell)
    reach = plan.top("invp") - (plan.ntie + CONTACTED)
    limit = round(cell.pre_w + rules.LATCHUP_TIE_UM - reach, 4)
    assert _gates(write_driver.draw(replace(cell, pre_w=limit)).cell)[("pmos", limit, cell.pre_l)] == 2
    with pytest.raises(LayoutError, match="LU.a"):
        write_driver.draw(replace(cell, pre_w=round(limit + rules.GRID, 4)))


def test_nmos_past_the_latchup_distance_is_refused():
    cell = _load(SIZINGS[0])
    plan = write_driver.Plan(cell)
    reach = plan.ptie - plan.top("invn")
    # both pull-down strips grow, so the distance moves twice as fast as wd_w
    limit = round(cell.wd_w + down((rules.LATCHUP_TIE_UM - reach) / 2), 4)
    write_driver.draw(replace(cell, wd_w=limit))
    with pytest.raises(LayoutError, match="LU.b"):
        write_driver.draw(replace(cell, wd_w=round(limit + rules.GRID, 4)))


def test_wrong_instance_type_is_refused():
    with pytest.raises(TypeError):
        write_driver.draw(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"))
