from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from pecan import lef, netlist, params, rules
from pecan.layout import sae_delay, sae_driver, thin, wordline_driver
from pecan.layout.drawing import LayoutError
from drawn import boundary_box, gates as _gates, layer as _layer

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = {"committed": ROOT / "sizing", "second": ROOT / "tests" / "cases" / "sizing_second"}
DRAWERS = {params.WordlineDriver: wordline_driver, params.SaeDelay: sae_delay, params.SaeDriver: sae_driver}
CASES = [(cls, sizing) for cls in DRAWERS for sizing in FOLDERS]
IDS = [f"{cls.cell}-{sizing}" for cls, sizing in CASES]
DEVICE_COUNTS = {params.WordlineDriver: 6, params.SaeDelay: 4}


def _load(cls, sizing):
    return params.load(cls, FOLDERS[sizing] / f"{cls.cell}.toml")


def _frame(sizing="committed"):
    return thin.Plan(params.load_bitcell(FOLDERS[sizing] / "bitcell_8t.toml")).frame


def _draw(instance, sizing="committed"):
    """The drawing of any logic cell; the word-line driver is drawn at its sizing's bitcell pitch."""
    module = DRAWERS[type(instance)]
    if module is wordline_driver:
        return module.draw(instance, _frame(sizing))
    return module.draw(instance)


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
    drawing = _draw(instance, sizing)
    assert _gates(drawing.cell) == _expected(instance)
    if cls in DEVICE_COUNTS:
        assert sum(_expected(instance).values()) == DEVICE_COUNTS[cls]


@pytest.mark.parametrize("cls", DRAWERS, ids=[cls.cell for cls in DRAWERS])
def test_two_sizings_differ(cls):
    assert _expected(_load(cls, "committed")) != _expected(_load(cls, "second"))


@pytest.mark.parametrize("cls, sizing", CASES, ids=IDS)
def test_every_coordinate_on_grid(cls, sizing):
    cell = _draw(_load(cls, sizing), sizing).cell
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, x, y)
    for label in cell.labels:
        assert rules.on_grid(label.origin[0]) and rules.on_grid(label.origin[1]), label.text


@pytest.mark.parametrize("cls, sizing", CASES, ids=IDS)
def test_bounding_box_is_boundary(cls, sizing):
    cell = _draw(_load(cls, sizing), sizing).cell
    boundary_box(cell)


@pytest.mark.parametrize("cls, sizing", CASES, ids=IDS)
def test_every_port_labelled_on_its_pin(cls, sizing):
    instance = _load(cls, sizing)
    _, pins, _ = lef.abstract(_draw(instance, sizing).cell)
    assert sorted(pins) == sorted(_ports(instance))


@pytest.mark.parametrize("cls", DRAWERS, ids=[cls.cell for cls in DRAWERS])
def test_ties_on_both_rails(cls):
    cell = _draw(_load(cls, "committed")).cell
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


def test_narrowest_devices_draw():
    stage = params.SaeDelay(n_w=rules.MIN_W, n_l=rules.MIN_L, p_w=rules.MIN_W, p_l=rules.MIN_L)
    assert _gates(sae_delay.draw(stage).cell) == _expected(stage)
    driver = params.WordlineDriver(nand_n_w=0.15, nand_p_w=0.15, inv_n_w=0.15, inv_p_w=0.15, wl_l=0.13, tiers=2)
    assert _gates(wordline_driver.draw(driver, _frame()).cell) == _expected(driver)
    buffer = params.SaeDriver(in_n_w=0.15, in_n_fingers=1, in_p_w=0.15, in_p_fingers=1, out_n_w=0.15,
                              out_n_fingers=1, out_p_w=0.15, out_p_fingers=1, n_l=0.13, p_l=0.13)
    assert _gates(sae_driver.draw(buffer).cell) == _expected(buffer)


@pytest.mark.parametrize("module, other", [(wordline_driver, params.SaeDelay), (sae_delay, params.WordlineDriver),
                                           (sae_driver, params.SaeDelay)],
                         ids=["wordline_driver", "sae_delay", "sae_driver"])
def test_wrong_instance_type_is_refused(module, other):
    arguments = (_frame(),) if module is wordline_driver else ()
    with pytest.raises(TypeError):
        module.draw(_load(other, "committed"), *arguments)
