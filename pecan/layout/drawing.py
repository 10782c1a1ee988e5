import math

import gdstk

from pecan import rules


CONTACTED = round(rules.CONT_W + 2 * rules.CONT_ACT_ENC, 4)  # Activ height under one contact
HALF = rules.CONT_W / 2
PAD = rules.CONT_W / 2 + rules.CONT_POLY_ENC  # half side of a poly contact pad


class LayoutError(ValueError):
    pass


def up(value, step=rules.GRID):
    return round(math.ceil(value / step - 1e-6) * step, 4)


def down(value, step=rules.GRID):
    return round(math.floor(value / step + 1e-6) * step, 4)


def gap(gate_w, region_h):
    # A narrow gate keeps its width for POLY_ACT_SPACE beyond the poly before the
    # Activ steps up to the contacted height, so that the step clears the gate.
    if gate_w < region_h - 1e-9:
        return rules.POLY_ACT_SPACE + rules.CONT_ACT_ENC
    return rules.CONT_GATE_SPACE


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (rules.snap(value) for value in (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.cell.name}: empty shape on layer {layer} at ({x0}, {y0})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        x, y = rules.snap(x), rules.snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, metal, name, x0, y0, x1, y1):
        drawing, pin, text = rules.METALS[metal]
        self.rect(drawing, x0, y0, x1, y1)
        self.rect(pin, x0, y0, x1, y1)
        x, y = rules.snap((x0 + x1) / 2), rules.snap((y0 + y1) / 2)
        self.cell.add(gdstk.Label(name, (x, y), layer=text[0], texttype=text[1]))

    def contact(self, x, y):
        self.box(rules.CONT, x, y, rules.CONT_W, rules.CONT_W)

    def poly_contact(self, x, y):
        side = rules.CONT_W + 2 * rules.CONT_POLY_ENC
        self.box(rules.GATPOLY, x, y, side, side)
        self.contact(x, y)

    def via(self, layer, x, y):
        self.box(layer, x, y, rules.VIA_W, rules.VIA_W)

    def boundary(self, width, height):
        self.rect(rules.BOUNDARY, 0, 0, width, height)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(path)
        return path


def strip(drawing, bottom, items):
    """Draw one diffusion strip. items run left to right: ("contact", x, height)
    or ("gate", left edge, w, l) or ("node", height) for an uncontacted shared node."""
    edges = {}  # item index: Activ x extent of that gate
    for index, item in enumerate(items):
        if item[0] == "gate":
            _, x, w, length = item
            step_left = rules.POLY_ACT_SPACE if w < items[index - 1][-1] - 1e-9 else 0.0
            step_right = rules.POLY_ACT_SPACE if w < items[index + 1][-1] - 1e-9 else 0.0
            x0, x1 = x - step_left, x + length + step_right
            drawing.rect(rules.ACTIV, x0, bottom, x1, bottom + w)
            edges[index] = (x0, x1)
    for index, item in enumerate(items):
        if item[0] == "gate":
            continue
        x0 = edges[index - 1][1] if index - 1 in edges else item[1] - CONTACTED / 2
        x1 = edges[index + 1][0] if index + 1 in edges else item[1] + CONTACTED / 2
        drawing.rect(rules.ACTIV, x0, bottom, x1, bottom + item[-1])
        if item[0] == "contact":
            drawing.contact(item[1], bottom + CONTACTED / 2)
