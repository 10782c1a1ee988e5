from collections import Counter
from pathlib import Path

import gdstk
import pytest

from pecan import lef, netlist, params, rules
from pecan.__main__ import build
from pecan.layout import chain, sae_delay, sae_driver
from pecan.params import SaeChain, SizingError

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = {"committed": ROOT / "sizing", "second": ROOT / "tests" / "cases" / "sizing_second"}
PORTS = ["RE", "SAE", "VDD", "VSS"]


def _load(sizing, cls=SaeChain):
    return params.load(cls, FOLDERS[sizing] / f"{cls.cell}.toml")


def _instances(cell):
    """(name, nodes, subcircuit) of every instance line of the chain."""
    lines = netlist.subcircuit(cell).splitlines()
    assert lines[0].split() == [".subckt", "sae_chain", *PORTS] and lines[-1] == ".ends"
    return [(line.split()[0], line.split()[1:-1], line.split()[-1]) for line in lines[1:-1]]


def _drawn(sizing, stages):
    delay = sae_delay.draw(_load(sizing, params.SaeDelay))
    driver = sae_driver.draw(_load(sizing, params.SaeDriver))
    return chain.draw(SaeChain(stages=stages), delay, driver)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    build(FOLDERS["committed"], out)
    return out


# SIZING

def test_committed_sizings():
    assert _load("committed").stages == 2
    assert _load("second").stages == 3


@pytest.mark.parametrize("stages", [0, 7])
def test_stage_count_outside_the_range_is_refused(stages):
    with pytest.raises(ValueError, match=rf"stages = {stages} is (under the minimum|over the maximum)"):
        SaeChain(stages=stages)
    with pytest.raises(SizingError, match=rf"stages = {stages}"):
        params.load(SaeChain, ROOT / "tests" / "cases" / f"sizing_chain_stages_{stages}.toml")


# NETLIST

@pytest.mark.parametrize("stages", [1, 6])
def test_schematic_holds_the_stages_and_one_driver(stages):
    instances = _instances(SaeChain(stages=stages))
    assert Counter(kind for *_, kind in instances) == Counter({"sae_delay": stages, "sae_driver": 1})
    assert [name for name, *_ in instances] == [f"XD{stage}" for stage in range(stages)] + ["XDRV"]
    # each output feeds the next input, from RE to SAE
    nets = [nodes[:2] for _, nodes, _ in instances]
    assert nets[0][0] == "RE" and nets[-1][1] == "SAE"
    assert all(previous[1] == following[0] for previous, following in zip(nets, nets[1:]))
    assert all(nodes[2:] == ["VDD", "VSS"] for _, nodes, _ in instances)
    assert "m=" not in netlist.subcircuit(SaeChain(stages=stages)).lower()


# LAYOUT

@pytest.mark.parametrize("sizing", FOLDERS)
@pytest.mark.parametrize("stages", [1, 6])
def test_drawn_pins_and_no_metal4(sizing, stages):
    cell = _drawn(sizing, stages).cell
    flat = lef.flattened(cell)
    size, pins, _ = lef.abstract(flat)
    assert sorted(pins) == sorted(PORTS)
    ((metal, left),), ((other, right),) = pins["RE"], pins["SAE"]
    assert metal == other == "Metal3"
    assert left[0] == pytest.approx(chain.EDGE) and right[2] == pytest.approx(size[0] - chain.EDGE)
    assert {metal for metal, _ in pins["VDD"] + pins["VSS"]} == {"Metal1"}
    layers = {(polygon.layer, polygon.datatype) for polygon in flat.polygons}
    assert not layers & {rules.METAL4, rules.METAL4_PIN, rules.VIA3}


def test_built_block_pins_and_layers(built):
    library = gdstk.read_gds(built / "gds" / "sae_chain.gds")
    (top,) = library.top_level()
    flat = top.copy("flat").flatten()
    assert not {(polygon.layer, polygon.datatype) for polygon in flat.polygons} & {rules.METAL4, rules.VIA3}
    text = (built / "lef" / "sae_chain.lef").read_text()
    for name in ("RE", "SAE"):
        pin = text.split(f"  PIN {name}\n")[1].split(f"  END {name}")[0]
        assert "LAYER Metal3 ;" in pin and "Metal1" not in pin and "Metal2" not in pin
    assert "Metal4" not in text


def test_built_references_from_left_to_right(built):
    library = gdstk.read_gds(built / "gds" / "sae_chain.gds")
    (top,) = library.top_level()
    placed = sorted(top.references, key=lambda reference: reference.origin[0])
    stages = _load("committed").stages
    assert [reference.cell.name for reference in placed] == ["sae_delay"] * stages + ["sae_driver"]
    assert all(reference.origin[1] == 0 and not reference.x_reflection for reference in placed)
    assert (built / "spice" / "sae_chain.spice").read_text() == netlist.subcircuit(_load("committed"))
