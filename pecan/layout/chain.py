import math
from dataclasses import dataclass

import gdstk

from pecan import lef, rules
from pecan.layout.drawing import Drawing, LayoutError, up
from pecan.params import SaeChain

CHAIN = "sae_chain"
DIRECTIONS = {"RE": "INPUT", "SAE": "OUTPUT"}
RAIL = rules.M1_W
HALF_WIRE = rules.MN_W / 2
VIA_REACH = rules.VIA_W / 2 + rules.MN_ENDCAP  # wire end beyond a via centre, along the wire
LANDING_SIDE = rules.VIA_W + 2 * rules.M1_VIA_ENC  # Metal1 under a Via1, across and along
LANDING_LENGTH = rules.VIA_W + 2 * rules.MN_ENDCAP
PAD = 0.40  # Metal3 side of the RE and SAE pads, room for a Via3 from above
EDGE = rules.MN_SPACE / 2
# The delay cells and the driver end their n-wells at different heights, so the driver stands a well
# spacing apart from the last delay, and the rails cross the gap.
GAP = rules.NWELL_SPACE


@dataclass(frozen=True)
class Part:
    name: str
    cell: object  # gdstk.Cell
    x: float
    size: tuple
    pins: dict  # name: [(metal, box)] in the subcell's coordinates
    metal: list

    def box(self, local):
        x0, y0, x1, y1 = local
        return round(self.x + x0, 4), y0, round(self.x + x1, 4), y1

    def pin(self, name):
        found = [box for metal, box in self.pins.get(name, ()) if metal == "Metal1"]
        if not found:
            raise LayoutError(f"{CHAIN}: {self.name} has no {name} pin on Metal1")
        return found[0]

    def wiring(self):
        return [box for metal, box in self.metal if metal == "Metal1"]


def _distance(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def _touches(a, b):
    return _distance(a, b) < 1e-9


def _clear(box, pin, shapes, space=rules.M1_SPACE):
    """True where box keeps its spacing from every other shape. A shape on the pin's own net may also
    meet it, since a short gap between the two would be a notch."""
    for shape in shapes:
        if shape == pin or (_touches(shape, pin) and _touches(shape, box)):
            continue
        if _distance(box, shape) < space - 1e-9:
            return False
    return True


def _steps(low, high, target):
    """Grid points from low to high, nearest the target first."""
    count = int(round((high - low) / rules.GRID))
    points = [round(low + step * rules.GRID, 4) for step in range(count + 1)]
    return sorted(points, key=lambda point: (abs(point - target), point))


def _input_landing(part, shapes):
    """A Via1 landing on a flat Metal1 input pin, grown up or down from it, and its via centre."""
    pin = part.pin("IN")
    x0, y0, x1, y1 = pin
    half = LANDING_LENGTH / 2
    # the landing may run past either end of the pin, as long as it overlaps it
    for x in _steps(up(x0 - half + rules.GRID), round(x1 + half - rules.GRID, 4), (x0 + x1) / 2):
        for bottom in (y0, round(y1 - LANDING_SIDE, 4)):
            box = (round(x - half, 4), bottom, round(x + half, 4), round(bottom + LANDING_SIDE, 4))
            if _clear(box, pin, shapes):
                return box, (x, round(bottom + LANDING_SIDE / 2, 4))
    raise LayoutError(f"{CHAIN}: no room for a Via1 on the IN pin of {part.name}")


def _output_landing(part, shapes, target):
    """A Via1 landing on the upright Metal1 output strap, nearest the height target."""
    pin = part.pin("OUT")
    x0, y0, x1, y1 = pin
    x, half = round((x0 + x1) / 2, 4), LANDING_LENGTH / 2
    for y in _steps(up(y0 + half), round(y1 - half, 4), target):
        box = (round(x - LANDING_SIDE / 2, 4), round(y - half, 4), round(x + LANDING_SIDE / 2, 4), round(y + half, 4))
        if _clear(box, pin, shapes):
            return box, (x, y)
    raise LayoutError(f"{CHAIN}: no room for a Via1 on the OUT strap of {part.name}")


def _route(start, end):
    """Metal2 along at the start's height, then up or down to the end, each end over a via."""
    (x0, y0), (x1, y1) = start, end
    if abs(y1 - y0) < 1e-9:
        return [(min(x0, x1) - VIA_REACH, y0 - HALF_WIRE, max(x0, x1) + VIA_REACH, y0 + HALF_WIRE)]
    along = (min(x0 - VIA_REACH, x1 - HALF_WIRE), y0 - HALF_WIRE, max(x0 + VIA_REACH, x1 + HALF_WIRE), y0 + HALF_WIRE)
    upright = (x1 - HALF_WIRE, min(y0 - HALF_WIRE, y1 - VIA_REACH), x1 + HALF_WIRE, max(y0 + HALF_WIRE, y1 + VIA_REACH))
    return [along, upright]


class Chain:
    """stages sae_delay cells in a row from the left, then sae_driver, on one VSS edge."""

    def __init__(self, chain, delay, driver):
        if not isinstance(chain, SaeChain):
            raise TypeError(f"expected SaeChain, got {type(chain).__name__}")
        self.stages = chain.stages
        self.parts = []
        x = 0.0
        for stage in range(self.stages):
            self.parts.append(self._part(f"XD{stage}", delay.cell, x))
            x = round(x + self.parts[-1].size[0], 4)
        self.delay_width = x
        self.parts.append(self._part("XDRV", driver.cell, round(x + GAP, 4)))
        last = self.parts[-1]
        self.width = round(last.x + last.size[0], 4)
        self.height = max(part.size[1] for part in self.parts)

    @staticmethod
    def _part(name, cell, x):
        size, pins, metal = lef.abstract(cell)
        return Part(name, cell, x, size, pins, metal)

    # VIAS ON THE CELLS' PINS
    def _vias(self):
        """Input and output via centres of every part, in the block."""
        found = []
        for part in self.parts:
            shapes = part.wiring()
            in_box, (x_in, y_in) = _input_landing(part, shapes)
            out_box, (x_out, y_out) = _output_landing(part, shapes + [in_box], y_in)
            found.append({"landings": [in_box, out_box],
                          "IN": (round(part.x + x_in, 4), y_in), "OUT": (round(part.x + x_out, 4), y_out)})
        return found

    def draw(self):
        d = Drawing(CHAIN)
        for part in self.parts:
            d.cell.add(gdstk.Reference(part.cell, (part.x, 0)))

        # landings and Via1 on every IN and OUT
        vias = self._vias()
        for part, found in zip(self.parts, vias):
            for box in found["landings"]:
                d.rect(rules.METAL1, *part.box(box))
            for name in ("IN", "OUT"):
                d.via(rules.VIA1, *found[name])

        # RE and SAE pads at the ends
        re_y, sae_y = vias[0]["IN"][1], vias[-1]["OUT"][1]
        pads = {"RE": (round(EDGE + PAD / 2, 4), re_y), "SAE": (round(self.width - EDGE - PAD / 2, 4), sae_y)}
        for name, (x, y) in pads.items():
            d.via(rules.VIA2, x, y)
            d.pin("Metal3", name, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

        # Metal2 from each output to the next input
        nets = [("RE", pads["RE"], vias[0]["IN"])]
        for index in range(len(self.parts) - 1):
            nets.append((f"D{index + 1}", vias[index]["OUT"], vias[index + 1]["IN"]))
        nets.append(("SAE", vias[-1]["OUT"], pads["SAE"]))
        wires = [(net, box) for net, start, end in nets for box in _route(start, end)]
        for net, box in wires:
            for other, shape in wires:
                if other != net and _distance(box, shape) < rules.MN_SPACE - 1e-9:
                    raise LayoutError(f"{CHAIN}: the Metal2 of {net} and {other} come closer than "
                                      f"{rules.MN_SPACE:g} um")
            d.rect(rules.METAL2, *box)

        self._supplies(d)
        d.boundary(self.width, self.height)
        return d

    def _supplies(self, d):
        # VSS along the bottom edge and VDD along the top, each over the cells' own rails; a cell lower
        # than the block reaches the top rail with a strap from its VDD rail
        w, h = self.width, self.height
        d.pin("Metal1", "VSS", 0, 0, w, RAIL)
        d.pin("Metal1", "VDD", 0, h - RAIL, w, h)
        delays, driver = self.parts[:-1], self.parts[-1]
        if delays[0].size[1] < h:
            x = self.delay_width
            d.rect(rules.METAL1, x - RAIL, delays[0].size[1] - RAIL, x, h)
        if driver.size[1] < h:
            d.rect(rules.METAL1, driver.x, driver.size[1] - RAIL, driver.x + RAIL, h)


def draw(chain, delay, driver):
    """The block from the drawn sae_delay and sae_driver."""
    return Chain(chain, delay, driver).draw()
