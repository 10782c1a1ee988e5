import subprocess
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from pecan import netlist, params, rules
from pecan.layout import sleep_header
from pecan.layout.drawing import LayoutError
from drawn import boundary_box, gates as _gates, layer as _layer

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = [ROOT / "sizing" / "sleep_header.toml", ROOT / "tests" / "cases" / "sizing_second" / "sleep_header.toml"]
TEXT_LAYERS = {text: metal for metal, (_, _, text) in rules.METALS.items()}


def _committed():
    return params.load(params.SleepHeader, SIZINGS[0])




def _expected(header):
    expected = Counter({("pmos", header.hdr_w, header.hdr_l): header.hdr_fingers})
    if header.clamp:
        expected[("pmos", header.clamp_w, header.clamp_l)] += 1
    return expected


def _ports(header):
    line = next(line for line in netlist.subcircuit(header).splitlines() if line.startswith(".subckt"))
    return set(line.split()[2:])


# GATES

@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_drawn_gates_equal_fields(sizing):
    header = params.load(params.SleepHeader, sizing)
    assert _gates(sleep_header.draw(header).cell) == _expected(header)


def test_clamp_drawn_only_when_asked():
    header = replace(_committed(), clamp_w=0.70, clamp_l=0.20)
    with_clamp = _gates(sleep_header.draw(header).cell)
    without = _gates(sleep_header.draw(replace(header, clamp=False)).cell)
    assert with_clamp[("pmos", 0.70, 0.20)] == 1
    assert ("pmos", 0.70, 0.20) not in without
    assert sum(with_clamp.values()) == sum(without.values()) + 1


@pytest.mark.parametrize("fingers", [1, 5, 64, 400])
def test_finger_count_follows_sizing(fingers):
    header = replace(_committed(), hdr_fingers=fingers)
    assert _gates(sleep_header.draw(header).cell) == _expected(header)


@pytest.mark.parametrize("clamp", [False, True])
def test_fingers_share_one_diffusion(clamp):
    header = replace(_committed(), hdr_fingers=7, clamp=clamp)
    cell = sleep_header.draw(header).cell
    device = gdstk.boolean(_layer(cell, rules.ACTIV), _layer(cell, rules.NWELL), "and")
    device = gdstk.boolean(device, _layer(cell, rules.PSD), "and")
    assert len(device) == 1 + clamp


# GEOMETRY

@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_every_coordinate_on_grid(sizing):
    cell = sleep_header.draw(params.load(params.SleepHeader, sizing)).cell
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, x, y)
    for label in cell.labels:
        assert rules.on_grid(label.origin[0]) and rules.on_grid(label.origin[1]), label.text


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_bounding_box_is_boundary(sizing):
    cell = sleep_header.draw(params.load(params.SleepHeader, sizing)).cell
    boundary_box(cell)


@pytest.mark.parametrize("sizing", SIZINGS, ids=["committed", "second"])
def test_every_port_labelled_on_its_pin(sizing):
    header = params.load(params.SleepHeader, sizing)
    cell = sleep_header.draw(header).cell
    labelled = set()
    for label in cell.labels:
        metal = TEXT_LAYERS.get((label.layer, label.texttype))
        assert metal is not None, f"label {label.text} is not on a metal text layer"
        pins = _layer(cell, rules.METALS[metal][1])
        assert any(pin.contain(label.origin) for pin in pins), f"label {label.text} lies on no {metal} pin"
        labelled.add(label.text)
    assert labelled == _ports(header) == {"SLEEP", "VDD", "VVDD", "VSS"}


# REFUSED SIZINGS

def test_narrow_finger_is_refused():
    with pytest.raises(LayoutError, match="hdr_w = 0.295"):
        sleep_header.draw(replace(_committed(), hdr_w=0.295))
    header = replace(_committed(), hdr_w=0.30, hdr_fingers=1, clamp=False)
    assert _gates(sleep_header.draw(header).cell) == _expected(header)


def test_narrow_clamp_is_refused_only_when_drawn():
    with pytest.raises(LayoutError, match="clamp_w = 0.295"):
        sleep_header.draw(replace(_committed(), clamp_w=0.295))
    header = replace(_committed(), clamp=False, clamp_w=0.15)
    assert _gates(sleep_header.draw(header).cell) == _expected(header)


def test_finger_past_latchup_reach_is_refused():
    with pytest.raises(LayoutError, match="LU.a"):
        sleep_header.draw(replace(_committed(), hdr_w=19.675))
    with pytest.raises(LayoutError, match="LU.a"):
        sleep_header.draw(replace(_committed(), clamp_w=19.675))
    header = replace(_committed(), hdr_w=19.67)
    assert _gates(sleep_header.draw(header).cell) == _expected(header)


def test_wrong_instance_type_is_refused():
    with pytest.raises(TypeError):
        sleep_header.draw(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"))


# BUILD

def test_build_writes_block_views(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pecan", "build", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gds" / "sleep_header.gds").stat().st_size > 0
    lef = (tmp_path / "lef" / "sleep_header.lef").read_text()
    assert "CLASS BLOCK ;" in lef and "  SITE " not in lef
