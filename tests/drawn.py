from collections import Counter

import gdstk

from pecan import rules


def layer(cell, number):
    return [p for p in cell.polygons if (p.layer, p.datatype) == number]


def gates(cell):
    """(kind, W, L) of every drawn gate, W across the channel (y) and L along it (x)."""
    found = []
    psd = layer(cell, rules.PSD)
    for gate in gdstk.boolean(layer(cell, rules.GATPOLY), layer(cell, rules.ACTIV), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert len(gate.points) == 4, "a gate that is not a rectangle"
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        kind = "pmos" if any(p.contain(centre) for p in psd) else "nmos"
        found.append((kind, round(y1 - y0, 4), round(x1 - x0, 4)))
    return Counter(found)


def boundary_box(cell):
    """The single boundary shape, which must start at the origin and enclose every shape of the cell."""
    boundary = layer(cell, rules.BOUNDARY)
    assert len(boundary) == 1
    box = tuple(round(value, 4) for corner in boundary[0].bounding_box() for value in corner)
    assert box[:2] == (0, 0)
    assert tuple(round(value, 4) for corner in cell.bounding_box() for value in corner) == box
    return box
