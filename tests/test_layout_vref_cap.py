import math
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from pecan import devices, lef, netlist, params, rules, spice
from pecan.__main__ import build
from pecan.layout import vref_cap
from pecan.layout.drawing import LayoutError
from pecan.params import SizingError, VrefCap
from drawn import boundary_box, gates as _gates, layer as _layer

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = {"committed": ROOT / "sizing", "second": ROOT / "tests" / "cases" / "sizing_second"}
PORTS = ["VREF", "VSS"]
TARGET = 240e-15  # F, sixteen bitlines less the shielded VREF line's own wiring
CORNER = "tt_27"


def _load(sizing):
    return params.load(VrefCap, FOLDERS[sizing] / "vref_cap.toml")


def _devices(cell):
    """(name, drain, gate, source, bulk, model, W, L, ng) of every device line of the subcircuit."""
    found = []
    for line in netlist.subcircuit(cell).splitlines()[1:-1]:
        name, drain, gate, source, bulk, model, *values = line.split()
        sizes = dict(value.split("=") for value in values)
        found.append((name, drain, gate, source, bulk, model, float(sizes["w"].rstrip("u")),
                      float(sizes["l"].rstrip("u")), sizes["ng"]))
    return found


def _box(polygon):
    return tuple(round(value, 4) for corner in polygon.bounding_box() for value in corner)


# NETLIST

@pytest.mark.parametrize("sizing", FOLDERS)
def test_one_device_line_per_finger(sizing):
    cell = _load(sizing)
    assert netlist.subcircuit(cell).splitlines()[0].split() == [".subckt", "vref_cap", *PORTS]
    devices_found = _devices(cell)
    assert len({device[0] for device in devices_found}) == len(devices_found) == cell.cap_fingers
    assert Counter(device[1:] for device in devices_found) == Counter({
        ("VSS", "VREF", "VSS", "VSS", "sg13_lv_nmos", params.finger(cell, "cap"), cell.cap_l, "1"): cell.cap_fingers,
    })


@pytest.mark.parametrize("sizing", FOLDERS)
def test_no_multiplier(sizing):
    assert "m=" not in netlist.subcircuit(_load(sizing)).lower()


def test_two_sizings_differ():
    committed, second = _load("committed"), _load("second")
    assert committed.cap_fingers != second.cap_fingers and committed.cap_l != second.cap_l
    assert committed.cap_w * committed.cap_l > second.cap_w * second.cap_l


# FINGERS

def test_finger_count_that_does_not_divide_the_width_is_refused(tmp_path):
    cell = _load("committed")
    with pytest.raises(ValueError, match=rf"cap_fingers = 7 does not divide cap_w = {cell.cap_w:g} um"):
        replace(cell, cap_fingers=7)
    path = tmp_path / "vref_cap.toml"
    path.write_text((FOLDERS["committed"] / "vref_cap.toml").read_text().replace(
        f"cap_fingers = {cell.cap_fingers}", "cap_fingers = 7"))
    with pytest.raises(SizingError, match="cap_fingers = 7 does not divide cap_w"):
        params.load(VrefCap, path)


def test_finger_under_the_contacted_height_is_refused():
    with pytest.raises(LayoutError, match="cap fingers of 0.25 um are under the contacted Activ height"):
        vref_cap.draw(VrefCap(cap_w=0.50, cap_l=0.13, cap_fingers=2))


# LAYOUT

@pytest.mark.parametrize("sizing", FOLDERS)
def test_drawn_gates_equal_the_devices_finger_by_finger(sizing):
    cell = _load(sizing)
    expected = Counter(("nmos", w, length) for *_, w, length, _ in _devices(cell))
    assert _gates(vref_cap.draw(cell).cell) == expected


@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_any_finger_count_draws(fingers):
    cell = VrefCap(cap_w=round(0.3 * fingers, 4), cap_l=0.13, cap_fingers=fingers)
    assert _gates(vref_cap.draw(cell).cell) == Counter({("nmos", 0.3, 0.13): fingers})


@pytest.mark.parametrize("sizing", FOLDERS)
def test_every_coordinate_on_grid(sizing):
    cell = vref_cap.draw(_load(sizing)).cell
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, x, y)
    for label in cell.labels:
        assert rules.on_grid(label.origin[0]) and rules.on_grid(label.origin[1]), label.text


@pytest.mark.parametrize("sizing", FOLDERS)
def test_vref_bar_spans_the_cell_on_metal3(sizing):
    cell = vref_cap.draw(_load(sizing)).cell
    _, _, width, height = boundary_box(cell)
    edge = rules.MN_SPACE / 2
    drawn = _layer(cell, rules.METAL3)
    assert len(drawn) == 1, "Metal3 holds the VREF bar alone"
    (x0, y0), (x1, y1) = drawn[0].bounding_box()
    assert (round(x0, 4), round(x1, 4)) == (edge, round(width - edge, 4))
    assert round(y1, 4) == round(height - edge, 4)
    assert round(y1 - y0, 4) >= rules.MN_W
    pins = _layer(cell, rules.METAL3_PIN)
    assert len(pins) == 1 and _box(pins[0]) == _box(drawn[0])
    labels = [label.text for label in cell.labels if (label.layer, label.texttype) == rules.METAL3_TEXT]
    assert labels == ["VREF"]


@pytest.mark.parametrize("sizing", FOLDERS)
def test_vss_rail_along_the_bottom(sizing):
    cell = vref_cap.draw(_load(sizing)).cell
    _, _, width, _ = boundary_box(cell)
    pins = _layer(cell, rules.METAL1_PIN)
    assert len(pins) == 1
    (x0, y0), (x1, _) = pins[0].bounding_box()
    assert (round(x0, 4), round(y0, 4), round(x1, 4)) == (0, 0, width)


@pytest.mark.parametrize("sizing", FOLDERS)
def test_every_port_labelled_on_its_pin(sizing):
    _, pins, _ = lef.abstract(vref_cap.draw(_load(sizing)).cell)
    assert sorted(pins) == PORTS


@pytest.mark.parametrize("sizing", FOLDERS)
def test_cell_is_wider_than_tall_or_low(sizing):
    _, _, width, height = boundary_box(vref_cap.draw(_load(sizing)).cell)
    assert width >= height or height <= 6.0


def test_build_writes_block_views(tmp_path):
    build(FOLDERS["committed"], tmp_path)
    assert (tmp_path / "gds" / "vref_cap.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "vref_cap.spice").read_text() == netlist.subcircuit(_load("committed"))
    text = (tmp_path / "lef" / "vref_cap.lef").read_text()
    assert "  CLASS BLOCK ;" in text
    for port in PORTS:
        assert f"  PIN {port}" in text


# CAPACITANCE

def test_hand_estimate_within_a_factor_of_two_of_the_target():
    cell = _load("committed")
    per_edge = rules.NMOS_OVERLAP_CAP + rules.NMOS_FRINGE_CAP
    estimate = cell.cap_w * cell.cap_l * rules.NMOS_OXIDE_CAP + 2 * cell.cap_w * per_edge
    assert 0.5 <= estimate / TARGET <= 2.0, f"{estimate * 1e15:.1f} fF"


@pytest.mark.ngspice
def test_schematic_capacitance_at_half_supply_within_ten_percent(tmp_path):
    process, temp, vdd = devices.corner(CORNER)
    frequency = 1e6
    deck = spice.header("vref_cap at half supply", corner=process, temp=temp, vdd=vdd) + "\n".join([
        netlist.subcircuit(_load("committed")),
        "Xcap VREF 0 vref_cap",
        f"Vref VREF 0 dc {vdd / 2} ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency} {frequency}",
        f"let c_vref = -imag(i(Vref)) / (2 * pi * {frequency})",
        'echo "c_vref = $&c_vref"',
        ".endc",
        ".end",
        "",
    ])
    value = spice.figure(spice.run(deck, tmp_path), "c_vref")
    assert math.isclose(value, TARGET, rel_tol=0.10), f"{value * 1e15:.1f} fF"
