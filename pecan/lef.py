import argparse
import re
import sys
from pathlib import Path

import gdstk

from pecan import rules

SITE = "pecan_site"
GENERATED = "# Written by pecan.lef from the cell's GDS (python -m pecan build). Do not edit."
SITE_WIDTH = 0.05
POWER = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"WWL": "INPUT", "RWL": "INPUT"}
TOLERANCE = 1e-6


class LefError(ValueError):
    pass


# GDS SIDE

def _layer_names():
    names = {}
    for metal, (drawing, pin, text) in rules.METALS.items():
        names[drawing] = (metal, "drawing")
        names[pin] = (metal, "pin")
        names[text] = (metal, "text")
    return names


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if len(polygon.points) != 4:
        raise LefError(f"layer {polygon.layer}/{polygon.datatype}: only rectangles are written to LEF")
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def _inside(point, box):
    x, y = point
    return box[0] - TOLERANCE <= x <= box[2] + TOLERANCE and box[1] - TOLERANCE <= y <= box[3] + TOLERANCE


def read_gds(path, name):
    """Size, labelled pin boxes and other metal of one cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: GDS file not found")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LefError(f"{path}: no cell {name}")
    cell = cells[name]
    names = _layer_names()

    boundary = [p for p in cell.polygons if (p.layer, p.datatype) == rules.BOUNDARY]
    if len(boundary) != 1:
        raise LefError(f"{path}: {name} needs exactly one boundary shape on {rules.BOUNDARY}")
    x0, y0, x1, y1 = _box(boundary[0])
    if (x0, y0) != (0, 0):
        raise LefError(f"{path}: {name} boundary does not start at the origin")

    pins, metal = {}, []
    pin_boxes = [(names[(p.layer, p.datatype)][0], _box(p)) for p in cell.polygons
                 if names.get((p.layer, p.datatype), ("", ""))[1] == "pin"]
    for label in cell.labels:
        kind = names.get((label.layer, label.texttype))
        if kind is None or kind[1] != "text":
            continue
        found = [box for layer, box in pin_boxes if layer == kind[0] and _inside(label.origin, box)]
        if not found:
            raise LefError(f"{path}: label {label.text} on {kind[0]} lies on no pin shape")
        pins.setdefault(label.text, []).extend((kind[0], box) for box in found)
    labelled = {entry for entries in pins.values() for entry in entries}
    for layer, box in pin_boxes:
        if (layer, box) not in labelled:
            raise LefError(f"{path}: pin shape {box} on {layer} carries no label")
    for polygon in cell.polygons:
        kind = names.get((polygon.layer, polygon.datatype))
        if kind and kind[1] == "drawing":
            metal.append((kind[0], _box(polygon)))
    return (x1, y1), pins, metal


# WRITING

def _rect(box):
    return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def macro(name, size, pins, metal, cell_class="CORE"):
    width, height = size
    if abs(width / SITE_WIDTH - round(width / SITE_WIDTH)) > 1e-6:
        raise LefError(f"{name}: width {width} is not a whole number of {SITE_WIDTH} um sites")
    lines = [
        GENERATED,
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        f"  CLASS {cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    pinned = set()
    for pin in sorted(pins):
        lines += [f"  PIN {pin}", f"    DIRECTION {DIRECTIONS.get(pin, 'INOUT')} ;",
                  f"    USE {POWER.get(pin, 'SIGNAL')} ;"]
        if pin in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        layer = None
        for metal_name, box in sorted(pins[pin]):
            if metal_name != layer:
                lines.append(f"      LAYER {metal_name} ;")
                layer = metal_name
            lines.append(f"        {_rect(box)}")
            pinned.add((metal_name, box))
        lines += ["    END", f"  END {pin}"]
    obstruction = sorted(set(entry for entry in metal if entry not in pinned))
    if obstruction:
        lines.append("  OBS")
        layer = None
        for metal_name, box in obstruction:
            if metal_name != layer:
                lines.append(f"    LAYER {metal_name} ;")
                layer = metal_name
            lines.append(f"      {_rect(box)}")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site(height):
    return "\n".join([
        "# Written by pecan.lef at the bitcell's height (python -m pecan build). Do not edit.",
        "VERSION 5.8 ;",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {SITE_WIDTH:.3f} BY {height:.3f} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        "",
    ])


def write(gds, name, folder, cell_class="CORE"):
    size, pins, metal = read_gds(gds, name)
    path = Path(folder) / f"{name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(macro(name, size, pins, metal, cell_class))
    return path


# PIN CHECK

_RECT = re.compile(r"^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$")


def read_lef_pins(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: LEF file not found")
    pins, pin, layer, in_obs, macros = {}, None, None, False, 0
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("#"):
            continue
        head = words[0]
        if head == "MACRO":
            macros += 1
        elif head == "PIN" and len(words) == 2:
            pin, layer = words[1], None
            pins.setdefault(pin, [])
        elif head == "OBS":
            in_obs, layer = True, None
        elif head == "LAYER" and len(words) == 3 and words[2] == ";":
            layer = words[1]
        elif head == "RECT":
            match = _RECT.match(line)
            if not match:
                raise LefError(f"{path}:{number}: unreadable RECT line")
            try:
                box = tuple(round(float(value), 4) for value in match.groups())
            except ValueError:
                raise LefError(f"{path}:{number}: unreadable RECT line") from None
            if in_obs:
                continue
            if pin is None or layer is None:
                raise LefError(f"{path}:{number}: RECT outside a pin layer")
            pins[pin].append((layer, box))
        elif head == "END" and len(words) == 2 and words[1] == pin:
            pin = None
        elif head == "END" and len(words) == 1:
            in_obs = False
        elif head in {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "CLASS", "ORIGIN", "FOREIGN", "SIZE",
                      "SYMMETRY", "SITE", "DIRECTION", "USE", "SHAPE", "PORT", "END"}:
            continue
        else:
            raise LefError(f"{path}:{number}: unparsed line {line!r}")
    if macros != 1:
        raise LefError(f"{path}: expected one MACRO, found {macros}")
    return pins


def check_pins(lef, gds, name):
    """Problems between LEF pin boxes and GDS labels, both ways; empty when they agree."""
    lef_pins = read_lef_pins(lef)
    _, gds_pins, _ = read_gds(gds, name)
    problems = []
    for pin, boxes in sorted(lef_pins.items()):
        if not boxes:
            problems.append(f"LEF pin {pin} has no shape")
        for layer, box in boxes:
            if (layer, box) not in gds_pins.get(pin, []):
                problems.append(f"LEF pin {pin} {layer} {box} lies on no GDS label {pin} of that metal")
    for pin, boxes in sorted(gds_pins.items()):
        for layer, box in boxes:
            if (layer, box) not in lef_pins.get(pin, []):
                problems.append(f"GDS label {pin} {layer} {box} has no LEF pin box")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.lef", description="compare LEF pins with GDS labels")
    parser.add_argument("lef")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        problems = check_pins(arguments.lef, arguments.gds, arguments.cell)
    except LefError as error:
        print(f"FAIL {error}")
        return 1
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        return 1
    print(f"PASS {arguments.cell}: every LEF pin box lies on its GDS label and the reverse")
    return 0


if __name__ == "__main__":
    sys.exit(main())
