import math
from pathlib import Path

import gdstk

from pecan import rules

SITE = "pecan_site"
GENERATED = "# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit."
SITE_WIDTH = 0.05
POWER = {"VDD": "POWER", "VVDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {name: "INPUT" for name in ("WWL", "RWL", "SLEEP", "SEL", "EN", "IN", "DIN", "WE", "PREB", "SAE", "VREF")}
DIRECTIONS.update({name: "OUTPUT" for name in ("DOUT", "WL", "OUT")})
TOLERANCE = 1e-6


class LefError(ValueError):
    pass


# DRAWN CELL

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


def abstract(cell):
    """Size, pin boxes by label and other metal of one drawn gdstk cell."""
    name = cell.name
    names = _layer_names()

    boundary = [p for p in cell.polygons if (p.layer, p.datatype) == rules.BOUNDARY]
    if len(boundary) != 1:
        raise LefError(f"{name} needs exactly one boundary shape on {rules.BOUNDARY}")
    x0, y0, x1, y1 = _box(boundary[0])
    if (x0, y0) != (0, 0):
        raise LefError(f"{name} boundary does not start at the origin")

    pins, metal = {}, []
    pin_boxes = [(names[(p.layer, p.datatype)][0], _box(p)) for p in cell.polygons
                 if names.get((p.layer, p.datatype), ("", ""))[1] == "pin"]
    for label in cell.labels:
        kind = names.get((label.layer, label.texttype))
        if kind is None or kind[1] != "text":
            continue
        found = [box for layer, box in pin_boxes if layer == kind[0] and _inside(label.origin, box)]
        if not found:
            raise LefError(f"{name}: label {label.text} on {kind[0]} lies on no pin shape")
        pins.setdefault(label.text, []).extend((kind[0], box) for box in found)
    for polygon in cell.polygons:
        kind = names.get((polygon.layer, polygon.datatype))
        if kind and kind[1] == "drawing":
            metal.append((kind[0], _box(polygon)))
    return (x1, y1), pins, metal


def flattened(cell):
    """A block's shapes with its subcells' in place, under its own labels and boundary only, so that the
    subcells' metal goes to OBS and their pins are not taken for the block's."""
    flat = gdstk.Cell(cell.name)
    flat.add(*[polygon.copy() for polygon in cell.polygons], *[label.copy() for label in cell.labels])
    for reference in cell.references:
        flat.add(*[polygon for polygon in reference.get_polygons()
                   if (polygon.layer, polygon.datatype) != rules.BOUNDARY])
    return flat


# WRITING

def _rect(box):
    return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def common_site(*widths):
    """The widest site on the grid that divides every width exactly."""
    steps = [round(width / rules.GRID) for width in widths]
    if any(abs(step * rules.GRID - width) > 1e-6 for step, width in zip(steps, widths)):
        raise LefError(f"a width of {', '.join(f'{width:g}' for width in widths)} um is off the grid")
    return round(math.gcd(*steps) * rules.GRID, 4)


def macro(name, size, pins, metal, cell_class="CORE", site_width=SITE_WIDTH, directions=None, cover=False):
    width, height = size
    directions = {**DIRECTIONS, **(directions or {})}
    block = cell_class == "BLOCK"
    if not block and abs(width / site_width - round(width / site_width)) > 1e-6:
        raise LefError(f"{name}: width {width} is not a whole number of {site_width:g} um sites")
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
    ]
    if not block:
        lines.append(f"  SITE {SITE} ;")
    pinned = set()
    for pin in sorted(pins):
        lines += [f"  PIN {pin}", f"    DIRECTION {directions.get(pin, 'INOUT')} ;",
                  f"    USE {POWER.get(pin, 'SIGNAL')} ;"]
        if pin in POWER and not block:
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
    if cover:
        # one rectangle a layer over all its metal, as a large block is abstracted
        boxes = {}
        for metal_name, (x0, y0, x1, y1) in obstruction:
            old = boxes.get(metal_name, (x0, y0, x1, y1))
            boxes[metal_name] = (min(old[0], x0), min(old[1], y0), max(old[2], x1), max(old[3], y1))
        obstruction = sorted(boxes.items())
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


def site(height, width=SITE_WIDTH):
    return "\n".join([
        "# Written by pecan.lef at the bitcell's height (python -m pecan build). Do not edit.",
        "VERSION 5.8 ;",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        "",
    ])


def write(cell, folder, cell_class="CORE", site_width=SITE_WIDTH, directions=None, cover=False):
    size, pins, metal = abstract(cell)
    path = Path(folder) / f"{cell.name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(macro(cell.name, size, pins, metal, cell_class, site_width, directions, cover))
    return path
