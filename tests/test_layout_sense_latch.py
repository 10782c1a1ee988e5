import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from pecan import netlist, params, rules
from pecan.__main__ import build
from pecan.layout import sense_latch, strip as strips, thin
from pecan.layout.bitcell import CONTACTED
from pecan.layout.drawing import LayoutError
from pecan.params import SizingError

from drawn import boundary_box, gates as _gates, layer as _layer

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = [ROOT / "sizing", ROOT / "tests" / "cases" / "sizing_second"]
IDS = ["committed", "second"]
PORTS = ("RBL", "VREF", "SAE", "DOUT", "VDD", "VSS")
DEVICE = re.compile(r"X\w+ \w+ \w+ \w+ \w+ sg13_lv_(nmos|pmos) w=(\d+\.\d+)u l=(\d+\.\d+)u ng=1")


def _load(folder):
    return params.load(params.SenseLatch, folder / "sense_latch.toml")


def _strip(folder):
    return strips.strip(thin.Plan(params.load_bitcell(folder / "bitcell_8t.toml")).frame)


def _draw(folder, cell=None):
    return sense_latch.draw(cell or _load(folder), _strip(folder)).cell


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def _schematic(cell):
    """(kind, W, L) and count of every device line of the subcircuit, finger by finger."""
    found = Counter()
    for line in netlist.subcircuit(cell).splitlines()[1:-1]:
        match = DEVICE.fullmatch(line)
        assert match, line
        found[(match[1], float(match[2]), float(match[3]))] += 1
    return found


def _pins(cell):
    """Label name to the list of (metal, pin box) it stands on."""
    texts = {text: (metal, pin) for metal, (_, pin, text) in rules.METALS.items()}
    pins = {}
    for label in cell.labels:
        metal, pin = texts[(label.layer, label.texttype)]
        under = [_box(p) for p in _layer(cell, pin) if p.contain(label.origin)]
        assert len(under) == 1, label.text
        pins.setdefault(label.text, []).append((metal, under[0]))
    return pins


# HEIGHT

@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_built_height_equals_bitcell(folder, tmp_path):
    build(folder, tmp_path)
    heights = {}
    for name in ("bitcell_8t", "sense_latch"):
        library = gdstk.read_gds(tmp_path / "gds" / f"{name}.gds")
        cell = [top for top in library.top_level() if top.name == name][0]
        heights[name] = boundary_box(cell)[3]
    assert heights["sense_latch"] == heights["bitcell_8t"] == _strip(folder).height


# DEVICES

@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_drawn_gates_equal_schematic(folder):
    cell = _load(folder)
    drawn = _gates(_draw(folder))
    assert drawn == _schematic(cell)
    assert drawn[("nmos", params.finger(cell, "sa_in"), cell.sa_in_l)] == 2 * cell.sa_in_fingers


def test_two_sizings_differ():
    first, second = (_schematic(_load(folder)) for folder in FOLDERS)
    assert first != second


def test_template_repeats_fingers():
    cell = _load(FOLDERS[0])
    text = netlist.subcircuit(cell)
    assert "m=" not in text.lower()
    for device, field in (("XMIN1", "sa_in"), ("XMIN2", "sa_in"), ("XMTAIL", "sa_tail"), ("XMLN1", "sa_n"),
                          ("XMLP2", "sa_p")):
        names = re.findall(rf"^{device}_(\d+) .* w=(\S+) ", text, re.MULTILINE)
        count = getattr(cell, f"{field}_fingers")
        assert [int(index) for index, _ in names] == list(range(count))
        assert {width for _, width in names} == {f"{params.finger(cell, field):.3f}u"}


# MATCHING

@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_core_halves_mirror(folder):
    cell = _load(folder)
    plan = sense_latch.Plan(cell, _strip(folder))
    drawing = _draw(folder)
    reach = plan.u_end + CONTACTED / 2
    left, right = round(plan.centre - reach, 4), round(plan.centre + reach, 4)
    core_devices = Counter({("nmos", params.finger(cell, "sa_in"), cell.sa_in_l): 2 * cell.sa_in_fingers,
                            ("nmos", params.finger(cell, "sa_tail"), cell.sa_tail_l): cell.sa_tail_fingers,
                            ("nmos", params.finger(cell, "sa_n"), cell.sa_n_l): 2 * cell.sa_n_fingers,
                            ("pmos", params.finger(cell, "sa_p"), cell.sa_p_l): 2 * cell.sa_p_fingers,
                            ("pmos", cell.sa_rst_w, cell.sa_rst_l): 4})
    window = gdstk.rectangle((left, 0), (right, plan.height))
    for layer in (rules.ACTIV, rules.PSD):
        shapes = gdstk.boolean(_layer(drawing, layer), window, "and")
        mirrored = [shape.copy().mirror((plan.centre, 0), (plan.centre, 1)) for shape in shapes]
        assert sum(s.area() for s in gdstk.boolean(shapes, mirrored, "xor")) < 1e-6, layer

    # every gate of the StrongARM lies in the window and has its mirror image there
    gates = gdstk.boolean(_layer(drawing, rules.GATPOLY), _layer(drawing, rules.ACTIV), "and")
    gates = gdstk.boolean(gates, window, "and")
    mirrored = [gate.copy().mirror((plan.centre, 0), (plan.centre, 1)) for gate in gates]
    assert sum(s.area() for s in gdstk.boolean(gates, mirrored, "xor")) < 1e-6
    cut = gdstk.Cell("window")
    cut.add(*gdstk.boolean(_layer(drawing, rules.GATPOLY), window, "and", layer=rules.GATPOLY[0],
                           datatype=rules.GATPOLY[1]))
    cut.add(*[p.copy() for p in _layer(drawing, rules.ACTIV) + _layer(drawing, rules.PSD)])
    assert _gates(cut) == core_devices


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_outputs_and_drains_have_equal_wires(folder):
    plan = sense_latch.Plan(_load(folder), _strip(folder))
    drawing = _draw(folder)
    metal2 = [_box(p) for p in _layer(drawing, rules.METAL2)]

    def runs(y):
        return sorted((x0, x1) for x0, y0, x1, y1 in metal2 if y0 < y < y1 and y1 - y0 < 0.25)

    assert runs(plan.g2) == runs(plan.g3)  # OUTM and OUTP
    drains = runs(plan.y_d)  # DP and DN
    assert len(drains) == 2
    (a0, a1), (b0, b1) = drains
    assert round(plan.centre - a1, 4) == round(b0 - plan.centre, 4) and round(a1 - a0, 4) == round(b1 - b0, 4)


# STRIP CONVENTIONS

@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_bounding_box_is_boundary(folder):
    strip = _strip(folder)
    plan = sense_latch.Plan(_load(folder), strip)
    assert boundary_box(_draw(folder)) == (0, 0, plan.width, strip.height)


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_every_coordinate_on_grid(folder):
    drawing = _draw(folder)
    for polygon in drawing.polygons:
        for x, y in polygon.points:
            assert rules.on_grid(x) and rules.on_grid(y), (polygon.layer, polygon.datatype, x, y)
    for label in drawing.labels:
        assert rules.on_grid(label.origin[0]) and rules.on_grid(label.origin[1]), label.text


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_every_pin_labelled_once(folder):
    drawing = _draw(folder)
    assert Counter(label.text for label in drawing.labels) == Counter(PORTS + ("VSS", "VSS"))
    labelled = [box for shapes in _pins(drawing).values() for _, box in shapes]
    every_pin = [_box(p) for _, pin, _ in rules.METALS.values() for p in _layer(drawing, pin)]
    assert sorted(labelled) == sorted(every_pin) and len(set(labelled)) == len(labelled)


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_strip_pins(folder):
    strip = _strip(folder)
    drawing = _draw(folder)
    width, height = boundary_box(drawing)[2:]
    pins = _pins(drawing)
    half = rules.MN_W / 2

    # rails over the full width
    assert ("Metal1", (0, strip.vss_rail[0], width, strip.vss_rail[1])) in pins["VSS"]
    assert pins["VDD"] == [("Metal1", (0, strip.vdd_rail[0], width, strip.vdd_rail[1]))]

    # RBL at the row's height from the left side, DOUT to the right side
    (metal, (x0, y0, _, y1)), = pins["RBL"]
    y = strip.bitlines["RBL"]
    assert (metal, x0, y0, y1) == ("Metal2", 0, round(y - half, 4), round(y + half, 4))
    (metal, (_, _, x1, _)), = pins["DOUT"]
    assert (metal, x1) == ("Metal2", width)

    # SAE, VREF and VREF's two VSS shields from edge to edge on Metal3
    lines = {}
    for name in ("SAE", "VREF", "VSS"):
        for metal, (x0, y0, x1, y1) in pins[name]:
            if metal == "Metal3":
                assert (y0, y1, round(x1 - x0, 4)) == (0, height, rules.MN_W), name
                lines.setdefault(name, []).append(round((x0 + x1) / 2, 4))
    (vref,), (sae,) = lines["VREF"], lines["SAE"]
    pitch = rules.MN_W + rules.MN_SPACE
    assert sorted(lines["VSS"]) == [round(vref - pitch, 4), round(vref + pitch, 4)]
    assert abs(sae - vref) >= 2 * pitch - 1e-9


@pytest.mark.parametrize("folder", FOLDERS, ids=IDS)
def test_shapes_keep_half_spacing_from_the_edges(folder):
    strip = _strip(folder)
    drawing = _draw(folder)
    width, height = boundary_box(drawing)[2:]
    pin_boxes = {_box(p) for _, pin, _ in rules.METALS.values() for p in _layer(drawing, pin)}
    for layer, space in ((rules.ACTIV, rules.ACT_SPACE), (rules.GATPOLY, rules.POLY_SPACE),
                         (rules.CONT, rules.CONT_SPACE), (rules.VIA1, rules.VIA_SPACE), (rules.VIA2, rules.VIA_SPACE),
                         (rules.METAL2, rules.MN_SPACE)):
        for polygon in _layer(drawing, layer):
            box = _box(polygon)
            if box in pin_boxes:
                continue
            x0, y0, x1, y1 = box
            assert min(x0, y0, width - x1, height - y1) >= space / 2 - 1e-9, (layer, box)

    # Metal1 away from the sides except the rails, and at the edges only where it joins a rail
    for polygon in _layer(drawing, rules.METAL1):
        x0, y0, x1, y1 = _box(polygon)
        rail = y1 <= strip.vss_rail[1] + 1e-9 or y0 >= strip.vdd_rail[0] - 1e-9
        assert rail or min(x0, width - x1) >= rules.M1_SPACE / 2 - 1e-9, (x0, y0, x1, y1)
        assert y0 >= rules.M1_SPACE / 2 - 1e-9 or y0 <= strip.vss_rail[1], (x0, y0, x1, y1)
        assert height - y1 >= rules.M1_SPACE / 2 - 1e-9 or y1 >= strip.vdd_rail[0], (x0, y0, x1, y1)

    # n-well in the upper part, across the top edge, half of NW.b from the sides
    (x0, y0, x1, y1), = (_box(p) for p in _layer(drawing, rules.NWELL))
    assert (x0, x1, y1) == (rules.NWELL_SPACE / 2, round(width - rules.NWELL_SPACE / 2, 4), height)
    assert y0 > height / 2


def test_rails_and_ties_are_the_cells_own():
    drawing = _draw(FOLDERS[0])
    width = boundary_box(drawing)[2]
    nwell = _layer(drawing, rules.NWELL)[0]
    psd = _layer(drawing, rules.PSD)
    ties = {"substrate": 0, "well": 0}
    for activ in _layer(drawing, rules.ACTIV):
        x0, y0, x1, y1 = _box(activ)
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        if x1 < 1.0 or x0 > width - 1.0:
            in_well = nwell.contain(centre)
            in_psd = any(p.contain(centre) for p in psd)
            assert in_well != in_psd, (x0, y0)
            ties["well" if in_well else "substrate"] += 1
    assert ties == {"substrate": 2, "well": 2}


# REFUSALS

def test_finger_too_tall_for_the_strip_is_refused():
    cell = replace(_load(FOLDERS[0]), sa_in_fingers=2)
    with pytest.raises(LayoutError, match=r"^sa_in finger of 3\.0 um does not fit the NMOS row"):
        sense_latch.Plan(cell, _strip(FOLDERS[0]))
    cell = replace(_load(FOLDERS[0]), sa_p_w=4.0)
    with pytest.raises(LayoutError, match=r"^sa_p finger of 2\.0 um does not fit the PMOS row"):
        sense_latch.Plan(cell, _strip(FOLDERS[0]))


def test_second_strip_takes_a_taller_finger():
    # the 4.915 um strip holds an input finger that the 4.48 um one refuses
    cell = replace(_load(FOLDERS[0]), sa_in_w=7.2, sa_in_fingers=4)
    with pytest.raises(LayoutError, match="sa_in finger of 1.8 um"):
        sense_latch.Plan(cell, _strip(FOLDERS[0]))
    assert sense_latch.Plan(cell, _strip(FOLDERS[1])).height == _strip(FOLDERS[1]).height


def test_finger_count_off_the_grid_is_refused():
    with pytest.raises(SizingError, match="sa_in_fingers = 7 does not divide sa_in_w"):
        params.load(params.SenseLatch, ROOT / "tests" / "cases" / "sizing_latch_fingers.toml")
    cell = _load(FOLDERS[0])
    with pytest.raises(ValueError, match="sa_tail_fingers = 3 does not divide"):
        replace(cell, sa_tail_fingers=3)


def test_finger_counts_the_drawing_cannot_split_are_refused():
    cell = _load(FOLDERS[0])
    with pytest.raises(LayoutError, match="sa_tail_fingers = 3 does not split"):
        sense_latch.Plan(replace(cell, sa_tail_w=1.5, sa_tail_fingers=3), _strip(FOLDERS[0]))
    with pytest.raises(LayoutError, match="sa_n_fingers = 2 and sa_p_fingers = 3"):
        sense_latch.Plan(replace(cell, sa_p_fingers=3), _strip(FOLDERS[0]))


def test_input_fingers_past_latchup_limit_are_refused():
    cell = _load(FOLDERS[0])
    with pytest.raises(LayoutError, match="LU.b"):
        sense_latch.Plan(replace(cell, sa_in_fingers=40), _strip(FOLDERS[0]))


def test_wrong_instance_type_is_refused():
    with pytest.raises(TypeError):
        sense_latch.draw(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"), _strip(FOLDERS[0]))
    with pytest.raises(TypeError):
        sense_latch.draw(_load(FOLDERS[0]), None)


def test_build_writes_block_views(tmp_path):
    build(ROOT / "sizing", tmp_path)
    assert (tmp_path / "gds" / "sense_latch.gds").stat().st_size > 0
    text = (tmp_path / "lef" / "sense_latch.lef").read_text()
    assert "  CLASS BLOCK ;" in text
    for port in PORTS:
        assert f"  PIN {port}" in text
