import math

import gdstk

from pecan import rules


class LayoutError(ValueError):
    pass


def up(value, step=rules.GRID):
    return round(math.ceil(value / step - 1e-6) * step, 4)


def down(value, step=rules.GRID):
    return round(math.floor(value / step + 1e-6) * step, 4)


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
