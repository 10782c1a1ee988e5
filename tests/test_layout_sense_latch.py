from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from pecan import params, rules
from pecan.__main__ import build
from pecan.layout import sense_latch
from pecan.layout.drawing import LayoutError

from drawn import boundary_box

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = [ROOT / "sizing" / "sense_latch.toml", ROOT / "tests" / "cases" / "sizing_second" / "sense_latch.toml"]
IDS = ["committed", "second"]
PORTS = ("RBL", "VREF", "SAE", "DOUT", "VDD", "VSS")


def _load(path):
    return params.load(params.SenseLatch, path)


def _layer(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def _gates(cell):
    """(kind, W, L) to the boxes of every drawn gate, W across the channel (y) and L along it (x)."""
    gates = gdstk.boolean(_layer(cell, rules.GATPOLY), _layer(cell, rules.ACTIV), "and")
    psd = _layer(cell, rules.PSD)
    found = {}
    for gate in gates:
        assert len(gate.points) == 4, "a gate that is not a rectangle"
        x0, y0, x1, y1 = _box(gate)
        kind = "pmos" if any(p.contain(((x0 + x1) / 2, (y0 + y1) / 2)) for p in psd) else "nmos"
        found.setdefault((kind, round(y1 - y0, 4), round(x1 - x0, 4)), []).append((x0, y0, x1, y1))
    return found


def _devices(c):
    """(kind, W, L) and count of the StrongARM core's gates, and of the hold stage's."""
    core = [
        (("nmos", c.sa_tail_w, c.sa_tail_l), 1),
        (("nmos", c.sa_in_w, c.sa_in_l), 2),
        (("nmos", c.sa_n_w, c.sa_n_l), 2),
        (("pmos", c.sa_p_w, c.sa_p_l), 2),
        (("pmos", c.sa_rst_w, c.sa_rst_l), 4),
    ]
    hold = [
        (("nmos", c.sr_n_w, c.sr_l), 6),
        (("pmos", c.sr_p_w, c.sr_l), 6),
    ]
    return core, hold


def _count(devices):
    counter = Counter()
    for key, count in devices:
        counter[key] += count
    return counter


def _expected(c):
    core, hold = _devices(c)
    return _count(core + hold)


@pytest.mark.parametrize("sizing", SIZINGS, ids=IDS)
def test_drawn_gates_equal_fields(sizing):
    cell = _load(sizing)
    gates = _gates(sense_latch.draw(cell).cell)
    assert Counter({key: len(boxes) for key, boxes in gates.items()}) == _expected(cell)


def test_two_sizings_differ():
    first, second = (_expected(_load(path)) for path in SIZINGS)
    assert first != second


@pytest.mark.parametrize("sizing", SIZINGS, ids=IDS)
def test_core_reflects_onto_itself(sizing):
    cell = _load(sizing)
    plan = sense_latch.Plan(cell)
    drawing = sense_latch.draw(cell).cell
    left, right = round(plan.centre - plan.core, 4), round(plan.centre + plan.core, 4)

    # the StrongARM gates lie inside the core window, the hold stage outside
    found = {True: Counter(), False: Counter()}
    for key, boxes in _gates(drawing).items():
        for x0, _, x1, _ in boxes:
            found[x0 >= left and x1 <= right][key] += 1
    core, hold = _devices(cell)
    assert found[True] == _count(core) and found[False] == _count(hold)

    window = gdstk.rectangle((left, 0), (right, plan.height))
    for layer in (rules.ACTIV, rules.GATPOLY):
        shapes = gdstk.boolean(_layer(drawing, layer), window, "and")
        mirrored = [shape.copy().mirror((plan.centre, 0), (plan.centre, 1)) for shape in shapes]
        difference = gdstk.boolean(shapes, mirrored, "xor")
        assert sum(shape.area() for shape in difference) < 1e-6, layer


@pytest.mark.parametrize("sizing", SIZINGS, ids=IDS)
def test_every_coordinate_on_grid(sizing):
    drawing = sense_latch.draw(_load(sizing)).cell
    for polygon in drawing.polygons:
        for x, y in polygon.points:
            assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, polygon.datatype, x, y)
    for label in drawing.labels:
        assert rules.on_grid(label.origin[0]) and rules.on_grid(label.origin[1]), label.text


@pytest.mark.parametrize("sizing", SIZINGS, ids=IDS)
def test_bounding_box_is_boundary(sizing):
    cell = _load(sizing)
    plan = sense_latch.Plan(cell)
    assert boundary_box(sense_latch.draw(cell).cell) == (0, 0, plan.width, plan.height)


@pytest.mark.parametrize("sizing", SIZINGS, ids=IDS)
def test_every_port_labelled_once_on_its_pin(sizing):
    drawing = sense_latch.draw(_load(sizing)).cell
    assert Counter(label.text for label in drawing.labels) == Counter(PORTS)

    pins = {}
    for metal, (_, pin, text) in rules.METALS.items():
        pins[text] = _layer(drawing, pin)
    labelled = Counter()
    for label in drawing.labels:
        under = [p for p in pins[(label.layer, label.texttype)] if p.contain(label.origin)]
        assert len(under) == 1, label.text
        labelled[_box(under[0])] += 1
    every_pin = [_box(p) for shapes in pins.values() for p in shapes]
    assert sorted(labelled) == sorted(every_pin) and set(labelled.values()) == {1}


def test_rails_are_metal1():
    drawing = sense_latch.draw(_load(SIZINGS[0])).cell
    origins = {label.text: (label.layer, label.texttype) for label in drawing.labels}
    assert origins["VDD"] == origins["VSS"] == rules.METAL1_TEXT


def test_input_width_past_latchup_limit_is_refused():
    cell = _load(SIZINGS[0])
    plan = sense_latch.Plan(cell)
    limit = round(rules.LATCHUP_TIE_UM + plan.tie[1] - plan.y_n, 4)
    sense_latch.draw(replace(cell, sa_in_w=limit))
    with pytest.raises(LayoutError, match="LU.b"):
        sense_latch.draw(replace(cell, sa_in_w=round(limit + rules.GRID, 4)))


def test_pmos_width_past_latchup_limit_is_refused():
    cell = _load(SIZINGS[0])
    plan = sense_latch.Plan(cell)
    limit = round(rules.LATCHUP_TIE_UM - (plan.ntap - plan.y_p - cell.sa_p_w), 4)
    sense_latch.draw(replace(cell, sa_p_w=limit))
    with pytest.raises(LayoutError, match="LU.a"):
        sense_latch.draw(replace(cell, sa_p_w=round(limit + rules.GRID, 4)))


def test_wrong_instance_type_is_refused():
    with pytest.raises(TypeError):
        sense_latch.draw(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"))


def test_build_writes_block_views(tmp_path):
    build(ROOT / "sizing", tmp_path)
    assert (tmp_path / "gds" / "sense_latch.gds").stat().st_size > 0
    text = (tmp_path / "lef" / "sense_latch.lef").read_text()
    assert "  CLASS BLOCK ;" in text
    for port in PORTS:
        assert f"  PIN {port}" in text
