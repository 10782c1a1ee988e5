from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from pecan import netlist, params
from pecan.__main__ import build
from pecan.layout import sae_driver
from pecan.layout.drawing import LayoutError
from pecan.params import SizingError
from drawn import gates as _gates

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = {"committed": ROOT / "sizing", "second": ROOT / "tests" / "cases" / "sizing_second"}
PORTS = ["IN", "OUT", "VDD", "VSS"]


def _load(sizing):
    return params.load(params.SaeDriver, FOLDERS[sizing] / "sae_driver.toml")


def _devices(cell):
    """(name, drain, gate, source, model, W, L) of every device line of the subcircuit."""
    found = []
    for line in netlist.subcircuit(cell).splitlines()[1:-1]:
        name, drain, gate, source, bulk, model, *values = line.split()
        sizes = dict(value.split("=") for value in values)
        found.append((name, drain, gate, source, bulk, model, float(sizes["w"].rstrip("u")),
                      float(sizes["l"].rstrip("u")), sizes["ng"]))
    return found


# NETLIST

@pytest.mark.parametrize("sizing", FOLDERS)
def test_one_device_line_per_finger(sizing):
    cell = _load(sizing)
    assert netlist.subcircuit(cell).splitlines()[0].split() == [".subckt", "sae_driver", *PORTS]
    devices = _devices(cell)
    assert len({device[0] for device in devices}) == len(devices)
    stages = Counter((drain, gate, model, w, length) for _, drain, gate, _, _, model, w, length, _ in devices)
    assert stages == Counter({
        ("MID", "IN", "sg13_lv_nmos", params.finger(cell, "in_n"), cell.n_l): cell.in_n_fingers,
        ("MID", "IN", "sg13_lv_pmos", params.finger(cell, "in_p"), cell.p_l): cell.in_p_fingers,
        ("OUT", "MID", "sg13_lv_nmos", params.finger(cell, "out_n"), cell.n_l): cell.out_n_fingers,
        ("OUT", "MID", "sg13_lv_pmos", params.finger(cell, "out_p"), cell.p_l): cell.out_p_fingers,
    })
    assert all(ng == "1" for *_, ng in devices)


@pytest.mark.parametrize("sizing", FOLDERS)
def test_no_multiplier(sizing):
    assert "m=" not in netlist.subcircuit(_load(sizing)).lower()


def test_two_sizings_differ():
    assert netlist.subcircuit(_load("committed")) != netlist.subcircuit(_load("second"))


# FINGERS

def test_finger_count_that_does_not_divide_the_width_is_refused(tmp_path):
    cell = _load("committed")
    with pytest.raises(ValueError, match=rf"out_p_fingers = 3 does not divide out_p_w = {cell.out_p_w:g} um"):
        replace(cell, out_p_fingers=3)
    # a count whose fingers fall just under the minimum width
    count = round(cell.out_n_w / 0.14)
    assert abs(cell.out_n_w / count - 0.14) < 1e-9
    with pytest.raises(ValueError, match=rf"out_n_fingers = {count} makes fingers of 0\.14 um, under the minimum"):
        replace(cell, out_n_fingers=count)
    path = tmp_path / "sae_driver.toml"
    path.write_text((FOLDERS["committed"] / "sae_driver.toml").read_text().replace("in_p_fingers = 1",
                                                                                   "in_p_fingers = 3"))
    with pytest.raises(SizingError, match="in_p_fingers = 3 does not divide in_p_w"):
        params.load(params.SaeDriver, path)


def test_unequal_finger_counts_of_a_stage_are_refused():
    cell = replace(_load("committed"), out_n_fingers=2)
    with pytest.raises(LayoutError, match="out_n_fingers = 2 and out_p_fingers = 4 differ"):
        sae_driver.draw(cell)


# LAYOUT

@pytest.mark.parametrize("sizing", FOLDERS)
def test_drawn_gates_equal_the_devices_finger_by_finger(sizing):
    cell = _load(sizing)
    expected = Counter(("pmos" if model == "sg13_lv_pmos" else "nmos", w, length)
                       for *_, model, w, length, _ in _devices(cell))
    assert _gates(sae_driver.draw(cell).cell) == expected


@pytest.mark.parametrize("fingers", [(1, 1), (1, 2), (2, 3), (3, 4)], ids=lambda pair: f"{pair[0]}-{pair[1]}")
def test_any_finger_counts_draw(fingers):
    first, last = fingers
    cell = replace(_load("committed"), in_n_w=0.3 * first, in_n_fingers=first, in_p_w=0.6 * first,
                   in_p_fingers=first, out_n_w=0.6 * last, out_n_fingers=last, out_p_w=1.2 * last,
                   out_p_fingers=last)
    expected = Counter({("nmos", 0.3, 0.13): first, ("pmos", 0.6, 0.13): first,
                        ("nmos", 0.6, 0.13): last, ("pmos", 1.2, 0.13): last})
    assert _gates(sae_driver.draw(cell).cell) == expected


def test_build_writes_block_views(tmp_path):
    build(FOLDERS["committed"], tmp_path)
    assert (tmp_path / "gds" / "sae_driver.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "sae_driver.spice").read_text() == netlist.subcircuit(_load("committed"))
    text = (tmp_path / "lef" / "sae_driver.lef").read_text()
    assert "  CLASS BLOCK ;" in text
    for port in PORTS:
        assert f"  PIN {port}" in text
