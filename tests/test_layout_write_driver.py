from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from pecan import netlist, params, rules
from pecan.__main__ import build
from pecan.layout import arrangement, strip as strips, write_driver
from pecan.layout.drawing import LayoutError
from pecan.layout.strip import WELL_SPACE
from drawn import boundary_box, gates as _gates, layer as _layer

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = [ROOT / "sizing", ROOT / "tests" / "cases" / "sizing_second"]
IDS = ["committed", "second"]
METAL_OF = {"DIN": {"Metal3"}, "WE": {"Metal3"}, "PREB": {"Metal3"}, "SLEEP": {"Metal3"},
            "WBL": {"Metal2"}, "WBLB": {"Metal2"}, "RBL": {"Metal2"}, "VDD": {"Metal1"}, "VSS": {"Metal1", "Metal2"}}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def _load(folder):
    return params.load(params.WriteDriver, folder / "write_driver.toml")


def _strip(folder):
    bitcell = params.load_bitcell(folder / "bitcell_8t.toml")
    return strips.strip(arrangement.draw(bitcell)[1].frame)


def _folded(cell, fingers):
    """The committed sizing with fingers pull-down fingers of the committed width each."""
    return replace(cell, wd_w=round(cell.wd_w * fingers, 4), wd_fingers=fingers)


def _schematic(cell):
    """(kind, W, L) of every device of the netlist."""
    found = Counter()
    for line in netlist.subcircuit(cell).splitlines()[1:-1]:
        fields = line.split()
        sizes = dict(field.split("=") for field in fields[6:])
        found[(KINDS[fields[5]], float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")))] += 1
    return found


def _ports(cell):
    header = netlist.subcircuit(cell).splitlines()[0].split()
    assert header[:2] == [".subckt", "write_driver"]
    return header[2:]


def _pins(cell):
    """Label name to a list of (metal, pin box) for every label in the top cell."""
    texts = {text: (metal, pin) for metal, (_, pin, text) in rules.METALS.items()}
    pins = {}
    for label in cell.labels:
        metal, pin = texts[(label.layer, label.texttype)]
        boxes = [p.bounding_box() for p in _layer(cell, pin) if p.contain(label.origin)]
        assert len(boxes) == 1, f"label {label.text} lies on {len(boxes)} pin shapes"
        (x0, y0), (x1, y1) = boxes[0]
        pins.setdefault(label.text, []).append((metal, tuple(round(value, 4) for value in (x0, y0, x1, y1))))
    return pins


def _pin(pins, name, metal):
    found = [box for found_metal, box in pins[name] if found_metal == metal]
    assert len(found) == 1, (name, metal)
    return found[0]


@pytest.fixture(scope="module", params=FOLDERS, ids=IDS)
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    build(request.param, out)
    cell = gdstk.read_gds(str(out / "gds" / "write_driver.gds")).top_level()[0]
    return request.param, cell


# STRIP

def test_built_height_is_the_bitcell_height(built):
    folder, cell = built
    bitcell = params.load_bitcell(folder / "bitcell_8t.toml")
    height = arrangement.draw(bitcell)[1].height
    x0, y0, x1, y1 = boundary_box(cell)
    assert (y0, y1) == (0, height)
    assert x1 == write_driver.Plan(_load(folder), _strip(folder)).width


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_pins_follow_the_strip(folder):
    strip = _strip(folder)
    plan = write_driver.Plan(_load(folder), strip)
    pins = _pins(write_driver.draw(plan.cell, strip).cell)
    width, height = plan.width, strip.height
    half = rules.MN_W / 2

    for name, y in strip.bitlines.items():
        x0, y0, x1, y1 = _pin(pins, name, "Metal2")
        assert (x0, y0, y1) == (0, round(y - half, 4), round(y + half, 4)), name
    assert _pin(pins, "RBL", "Metal2")[2] == width
    x0, y0, _, y1 = _pin(pins, "VSS", "Metal2")
    assert (x0, y0, y1) == (0, round(strip.vss - half, 4), round(strip.vss + half, 4))

    lines = sorted(_pin(pins, name, "Metal3") for name in ("WE", "PREB", "SLEEP"))
    for x0, y0, x1, y1 in lines:
        assert (y0, y1) == (0, height)
    for left, right in zip(lines, lines[1:]):
        assert right[0] - left[2] >= rules.MN_SPACE - 1e-9
    x0, y0, x1, y1 = _pin(pins, "DIN", "Metal3")
    assert 0 < x0 and x1 < width and 0 < y0 and y1 < height
    assert all(x1 <= line[0] - rules.MN_SPACE + 1e-9 or x0 >= line[2] + rules.MN_SPACE - 1e-9 for line in lines)

    assert _pin(pins, "VSS", "Metal1") == (0, 0, width, strips.RAIL)
    assert _pin(pins, "VDD", "Metal1") == (rules.M1_SPACE, round(height - strips.RAIL, 4), width, height)


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_left_side_holds_only_the_strip_metal2(folder):
    strip = _strip(folder)
    cell = write_driver.draw(_load(folder), strip).cell
    near = sorted(round(p.bounding_box()[0][1], 4) for p in _layer(cell, rules.METAL2)
                  if p.bounding_box()[0][0] < rules.MN_SPACE - 1e-9)
    half = rules.MN_W / 2
    assert near == sorted(round(y - half, 4) for y in [*strip.bitlines.values(), strip.vss])


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_nwell_keeps_from_the_tap_and_reaches_the_top(folder):
    strip = _strip(folder)
    cell = write_driver.draw(_load(folder), strip).cell
    wells = _layer(cell, rules.NWELL)
    assert wells
    assert min(p.bounding_box()[0][0] for p in wells) >= WELL_SPACE - 1e-9
    assert max(p.bounding_box()[1][1] for p in wells) == pytest.approx(strip.height)


# DEVICES

@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_drawn_gates_equal_schematic(folder):
    cell = _load(folder)
    assert _gates(write_driver.draw(cell, _strip(folder)).cell) == _schematic(cell)


@pytest.mark.parametrize("fingers", [2, 3])
def test_folded_gates_equal_schematic(fingers):
    cell = _folded(_load(FOLDERS[0]), fingers)
    drawn = _gates(write_driver.draw(cell, _strip(FOLDERS[0])).cell)
    assert drawn == _schematic(cell)
    assert drawn[("nmos", params.finger(cell, "wd"), cell.wd_l)] == 4 * fingers


def test_two_sizings_differ():
    first, second = (_schematic(_load(folder)) for folder in FOLDERS)
    assert first != second


def test_finger_that_does_not_fit_is_refused():
    cell, strip = _load(FOLDERS[0]), _strip(FOLDERS[0])
    wide = replace(cell, wd_w=2.0)
    with pytest.raises(LayoutError, match=r"^wd: a finger 2 um wide .*raise wd_fingers"):
        write_driver.draw(wide, strip)
    assert _gates(write_driver.draw(replace(wide, wd_fingers=2), strip).cell)[("nmos", 1.0, cell.wd_l)] == 8
    with pytest.raises(LayoutError, match=r"^pre: 2 um wide"):
        write_driver.draw(replace(cell, pre_w=2.0), strip)


def test_finger_count_that_does_not_divide_is_refused():
    path = ROOT / "tests" / "cases" / "sizing_write_driver_fingers.toml"
    with pytest.raises(params.SizingError, match="wd_fingers = 3 does not divide wd_w") as caught:
        params.load(params.WriteDriver, path)
    assert str(path) in str(caught.value)


# DRAWING

@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_every_coordinate_on_grid(folder):
    cell = write_driver.draw(_load(folder), _strip(folder)).cell
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, x, y)
    for label in cell.labels:
        assert all(rules.on_grid(value) for value in label.origin), label.text


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_bounding_box_is_the_boundary(folder):
    strip = _strip(folder)
    plan = write_driver.Plan(_load(folder), strip)
    cell = write_driver.draw(plan.cell, strip).cell
    assert boundary_box(cell) == (0, 0, plan.width, strip.height)


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_every_port_is_labelled_on_its_metal(folder):
    cell = _load(folder)
    pins = _pins(write_driver.draw(cell, _strip(folder)).cell)
    assert sorted(pins) == sorted(_ports(cell))
    assert {name: {metal for metal, _ in found} for name, found in pins.items()} == METAL_OF


def test_wrong_instance_type_is_refused():
    strip = _strip(FOLDERS[0])
    with pytest.raises(TypeError):
        write_driver.draw(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"), strip)
    with pytest.raises(TypeError):
        write_driver.draw(_load(FOLDERS[0]), arrangement.draw(params.load_bitcell(FOLDERS[0] / "bitcell_8t.toml"))[1])
