from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from pecan import lef, netlist, params, rules
from pecan.layout import sae_delay, wordline_driver
from pecan.layout.drawing import LayoutError
from drawn import boundary_box, gates as _gates, layer as _layer

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = {"committed": ROOT / "sizing", "second": ROOT / "tests" / "cases" / "sizing_second"}
DRAWERS = {params.WordlineDriver: wordline_driver, params.SaeDelay: sae_delay}
CASES = [(cls, sizing) for cls in DRAWERS for sizing in FOLDERS]
IDS = [f"{cls.cell}-{sizing}" for cls, sizing in CASES]


def _load(cls, sizing):
    return params.load(cls, FOLDERS[sizing] / f"{cls.cell}.toml")




def _expected(instance):
    """(kind, W, L) of every device in the instance's netlist."""
    found = []
    for line in netlist.subcircuit(instance).splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            values = dict(word.split("=") for word in words[6:])
            kind = "pmos" if words[5] == "sg13_lv_pmos" else "nmos"
            found.append((kind, round(float(values["w"].rstrip("u")), 4), round(float(values["l"].rstrip("u")), 4)))
    return Counter(found)


def _ports(instance):
    return netlist.subcircuit(instance).splitlines()[0].split()[2:]


@pytest.mark.parametrize("cls, sizing", CASES, ids=IDS)
def test_drawn_gates_equal_fields(cls, sizing):
    instance = _load(cls, sizing)
    drawing = DRAWERS[cls].draw(instance)
    assert _gates(drawing.cell) == _expected(instance)
    assert sum(_expected(instance).values()) == {params.WordlineDriver: 6, params.SaeDelay: 4}[cls]


@pytest.mark.parametrize("cls", DRAWERS, ids=[cls.cell for cls in DRAWERS])
def test_two_sizings_differ(cls):
    assert _expected(_load(cls, "committed")) != _expected(_load(cls, "second"))


@pytest.mark.parametrize("cls, sizing", CASES, ids=IDS)
def test_every_coordinate_on_grid(cls, sizing):
    cell = DRAWERS[cls].draw(_load(cls, sizing)).cell
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, x, y)
    for label in cell.labels:
        assert rules.on_grid(label.origin[0]) and rules.on_grid(label.origin[1]), label.text


@pytest.mark.parametrize("cls, sizing", CASES, ids=IDS)
def test_bounding_box_is_boundary(cls, sizing):
    cell = DRAWERS[cls].draw(_load(cls, sizing)).cell
    boundary_box(cell)


@pytest.mark.parametrize("cls, sizing", CASES, ids=IDS)
def test_every_port_labelled_on_its_pin(cls, sizing):
    instance = _load(cls, sizing)
    _, pins, _ = lef.abstract(DRAWERS[cls].draw(instance).cell)
    assert sorted(pins) == sorted(_ports(instance))


def test_word_line_leaves_on_metal2_at_the_right_side():
    cell = wordline_driver.draw(_load(params.WordlineDriver, "committed")).cell
    (width, _), pins, _ = lef.abstract(cell)
    assert [(metal, box[2]) for metal, box in pins["WL"]] == [("Metal2", width)]
    for rail, metal in (("VDD", "Metal1"), ("VSS", "Metal1")):
        assert [(layer, box[0], box[2]) for layer, box in pins[rail]] == [(metal, 0, width)]


@pytest.mark.parametrize("cls", DRAWERS, ids=[cls.cell for cls in DRAWERS])
def test_ties_on_both_rails(cls):
    cell = DRAWERS[cls].draw(_load(cls, "committed")).cell
    activ = gdstk.boolean(_layer(cell, rules.ACTIV), [], "or")
    gates = _layer(cell, rules.GATPOLY)
    ties = [p for p in activ if not gdstk.boolean([p], gates, "and")]
    psd, nwell = _layer(cell, rules.PSD), _layer(cell, rules.NWELL)

    def inside(polygon, regions):
        return bool(gdstk.boolean([polygon], regions, "and"))

    kinds = sorted((inside(tie, psd), inside(tie, nwell)) for tie in ties)
    assert kinds == [(False, True), (True, False)]  # n+ in NWell, p+ in the substrate


def test_long_delay_stage_past_latchup_distance_is_refused():
    stage = _load(params.SaeDelay, "committed")
    sae_delay.draw(replace(stage, n_l=9.365, p_l=9.365))
    with pytest.raises(LayoutError, match="LU.b"):
        sae_delay.draw(replace(stage, n_l=9.37, p_l=9.37))


def test_long_word_line_gates_past_latchup_distance_are_refused():
    driver = _load(params.WordlineDriver, "committed")
    wordline_driver.draw(replace(driver, wl_l=6.105))
    with pytest.raises(LayoutError, match="LU.b"):
        wordline_driver.draw(replace(driver, wl_l=6.11))


def test_narrowest_devices_draw():
    stage = params.SaeDelay(n_w=rules.MIN_W, n_l=rules.MIN_L, p_w=rules.MIN_W, p_l=rules.MIN_L)
    assert _gates(sae_delay.draw(stage).cell) == _expected(stage)
    driver = params.WordlineDriver(nand_n_w=0.15, nand_p_w=0.15, inv_n_w=0.15, inv_p_w=0.15, wl_l=0.13)
    assert _gates(wordline_driver.draw(driver).cell) == _expected(driver)


@pytest.mark.parametrize("module, other", [(wordline_driver, params.SaeDelay), (sae_delay, params.WordlineDriver)],
                         ids=["wordline_driver", "sae_delay"])
def test_wrong_instance_type_is_refused(module, other):
    with pytest.raises(TypeError):
        module.draw(_load(other, "committed"))
