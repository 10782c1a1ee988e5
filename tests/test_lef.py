import gdstk
import pytest

from pecan import lef, params, rules
from pecan.layout import bitcell, tap

START = {name: 0.30 if name.endswith("_w") else 0.13 for name in
         ("pd_w", "pd_l", "pu_w", "pu_l", "ax_w", "ax_l", "rd_w", "rd_l", "ra_w", "ra_l")}


def _toy(label_pin=True, stray_label=False, boundary=True):
    cell = gdstk.Cell("toy")
    if boundary:
        cell.add(gdstk.rectangle((0, 0), (1, 2), layer=rules.BOUNDARY[0], datatype=rules.BOUNDARY[1]))
    for metal, name, box in (("Metal2", "A", ((0.2, 0.5), (0.4, 1.5))), ("Metal1", "VDD", ((0, 1.8), (1, 2)))):
        drawing, pin, text = rules.METALS[metal]
        cell.add(gdstk.rectangle(*box, layer=drawing[0], datatype=drawing[1]))
        cell.add(gdstk.rectangle(*box, layer=pin[0], datatype=pin[1]))
        if label_pin or name != "A":
            centre = ((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2)
            cell.add(gdstk.Label(name, centre, layer=text[0], texttype=text[1]))
    cell.add(gdstk.rectangle((0.5, 0.2), (0.8, 0.5), layer=rules.METAL1[0], datatype=rules.METAL1[1]))
    if stray_label:
        text = rules.METAL1_TEXT
        cell.add(gdstk.Label("B", (0.65, 0.35), layer=text[0], texttype=text[1]))
    return cell


def _blocks(text):
    """PIN name: [(layer, rect line)], and the OBS list under the key None."""
    blocks, current, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            current = words[1]
            blocks[current] = []
        elif words[0] == "OBS":
            current = None
            blocks[None] = []
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            blocks[current].append((layer, " ".join(words[1:5])))
    return blocks


def test_toy_macro_size_site_pins_and_layers(tmp_path):
    text = lef.write(_toy(), tmp_path).read_text()
    lines = [line.strip() for line in text.splitlines()]
    assert lines[0] == lef.GENERATED
    assert "MACRO toy" in lines and "SIZE 1.000 BY 2.000 ;" in lines and "SITE pecan_site ;" in lines
    assert _blocks(text) == {
        "A": [("Metal2", "0.200 0.500 0.400 1.500")],
        "VDD": [("Metal1", "0.000 1.800 1.000 2.000")],
        None: [("Metal1", "0.500 0.200 0.800 0.500")],
    }
    vdd = text.split("PIN VDD")[1].split("END VDD")[0]
    assert "USE POWER ;" in vdd and "SHAPE ABUTMENT ;" in vdd


def test_label_off_its_pin_fails():
    with pytest.raises(lef.LefError, match="lies on no pin shape"):
        lef.abstract(_toy(stray_label=True))


def test_missing_boundary_fails():
    with pytest.raises(lef.LefError, match="boundary"):
        lef.abstract(_toy(boundary=False))


def test_width_off_site_is_refused():
    with pytest.raises(lef.LefError, match="whole number"):
        lef.macro("odd", (1.02, 2.0), {}, [])


def test_bitcell_pins_and_size(tmp_path):
    cell = params.Bitcell8T(**START, arrangement="rows")
    drawing, plan = bitcell.draw(cell)
    text = lef.write(drawing.cell, tmp_path).read_text()
    assert f"SIZE {plan.width:.3f} BY {plan.height:.3f} ;" in text
    layers = {pin: {layer for layer, _ in boxes} for pin, boxes in _blocks(text).items() if pin}
    assert layers == {"VDD": {"Metal1"}, "VSS": {"Metal1"}, "WWL": {"Metal2"}, "RWL": {"Metal2"},
                      "WBL": {"Metal3"}, "WBLB": {"Metal3"}, "RBL": {"Metal3"}}

    tap_drawing, width = tap.draw(params.BitcellTap(cap_w=0.30, cap_l=0.30), plan.frame)
    text = lef.write(tap_drawing.cell, tmp_path, "CORE WELLTAP").read_text()
    assert "CLASS CORE WELLTAP ;" in text and f"SIZE {width:.3f} BY {plan.height:.3f} ;" in text
    assert set(_blocks(text)) == {"VDD", "VSS", None}


def test_thin_bitcell_pins_site_and_overhang(tmp_path):
    cell = params.Bitcell8T(**START, arrangement="thin")
    drawing, plan = bitcell.draw(cell)
    text = lef.write(drawing.cell, tmp_path, site_width=plan.site).read_text()
    assert f"SIZE {plan.width:.3f} BY {plan.height:.3f} ;" in text
    blocks = _blocks(text)
    layers = {pin: {layer for layer, _ in boxes} for pin, boxes in blocks.items() if pin}
    assert layers == {"VDD": {"Metal2"}, "VSS": {"Metal2"}, "WWL": {"Metal3"}, "RWL": {"Metal3"},
                      "WBL": {"Metal2"}, "WBLB": {"Metal2"}, "RBL": {"Metal2"}}
    # the bitline and rail pins run past the side that holds their via
    lefts = [float(box.split()[0]) for pin in ("WBL", "RBL", "VSS", "VDD") for _, box in blocks[pin]]
    assert min(lefts) < 0
    site = lef.site(plan.height, plan.site)
    assert f"SIZE {plan.site:.3f} BY {plan.height:.3f} ;" in site
    with pytest.raises(lef.LefError, match="whole number"):
        lef.macro("thin", (plan.width, plan.height), {}, [], site_width=lef.SITE_WIDTH)
