from dataclasses import dataclass

import gdstk

from pecan import lef, rules
from pecan.layout import tiling
from pecan.layout.drawing import Drawing, LayoutError

SLICE = "array_slice"
SLICE_ROWS = 2
SLICE_WORDS = 4
HALF_WIRE = rules.MN_W / 2
VIA_REACH = rules.VIA_W / 2 + rules.MN_ENDCAP  # wire end beyond a via centre, along the wire
TRACK = rules.MN_W + rules.MN_SPACE


def slice_ports(rows=SLICE_ROWS, words=SLICE_WORDS):
    """Selects, data, controls, then the probes (word lines and read bitlines) and the supplies."""
    ports = [f"WWL_SEL{word}" for word in range(words)] + [f"RWL_SEL{word}" for word in range(words)]
    ports += [f"DIN{bit}" for bit in range(rows)] + [f"DOUT{bit}" for bit in range(rows)]
    ports += ["WE", "RE", "PREB", "SLEEP", "SAE", "VREF"]
    ports += [f"WWL{word}" for word in range(words)] + [f"RWL{word}" for word in range(words)]
    ports += [f"RBL{bit}" for bit in range(rows)]
    return ports + ["VDD", "VVDD", "VSS"]


@dataclass(frozen=True)
class Part:
    """One placed subcell: its origin, whether it is mirrored about x, and its pins by name."""
    name: str
    cell: object  # gdstk.Cell
    x: float
    y: float
    mirrored: bool
    size: tuple
    pins: dict  # name: [(metal, (x0, y0, x1, y1))] in the subcell's own coordinates

    def box(self, local):
        x0, y0, x1, y1 = local
        if self.mirrored:
            y0, y1 = self.y - y1, self.y - y0
        else:
            y0, y1 = self.y + y0, self.y + y1
        return round(self.x + x0, 4), round(y0, 4), round(self.x + x1, 4), round(y1, 4)

    def pin(self, name, metal=None):
        found = [(layer, self.box(box)) for layer, box in self.pins.get(name, ()) if metal in (None, layer)]
        if not found:
            raise LayoutError(f"floorplan: {self.name} has no {name} pin" + (f" on {metal}" if metal else ""))
        return found

    def reference(self):
        return gdstk.Reference(self.cell, (self.x, self.y), x_reflection=self.mirrored)


def _part(name, drawing, x, y, mirrored):
    size, pins, _ = lef.abstract(drawing.cell)
    return Part(name, drawing.cell, round(x, 4), round(y, 4), mirrored, size, pins)


def _centre(box):
    return round((box[0] + box[2]) / 2, 4), round((box[1] + box[3]) / 2, 4)


def _widest(boxes):
    return max(boxes, key=lambda item: item[1][2] - item[1][0])[1]


class Floorplan:
    """Two bits (rows) of four words (cells) with their taps, the column periphery of each bit beyond the
    right tap, and the word-line drivers of the four words above (WWL) and below (RWL) in staggered tiers.
    Rows and tiers alternate in mirror so that rails and wells of neighbours coincide."""

    def __init__(self, cell, plan, drawings, tap_width, tiers, rows=SLICE_ROWS, words=SLICE_WORDS, name=SLICE):
        self.name = name
        if rows < 2 or rows % 2 or words < 1 or tiers < 1:
            raise LayoutError(f"{name}: {rows} rows, {words} words and {tiers} tiers cannot be mirrored in pairs")
        self.cell, self.plan = cell, plan
        self.rows, self.words, self.tiers = rows, words, tiers
        self.drawings = drawings
        self.width, self.height = plan.width, plan.height
        self.tap_width = tap_width
        frame = plan.frame
        self.frame = frame
        self.word_x = dict(frame.word_lines)

        driver = lef.abstract(drawings["wordline_driver"].cell)[0]
        self.driver_width, self.driver_height = driver
        if abs(self.driver_width - tiers * self.width) > 1e-6:
            raise LayoutError(f"{name}: wordline_driver is {self.driver_width:g} um wide, not {tiers} cell widths")
        self.below = tiers * self.driver_height  # RWL drivers under the array
        self.array_top = self.below + rows * self.height
        self.right_tap = round(tap_width + words * self.width, 4)
        self.periphery = round(self.right_tap + tap_width, 4)
        self._place()

    # PLACEMENT
    def row_origin(self, row):
        mirrored = row % 2 == 1
        return round(self.below + (row + (1 if mirrored else 0)) * self.height, 4), mirrored

    def column_x(self, column, line):
        """Centre of a word line of one column, in the slice."""
        x = self.word_x[line]
        if column % 2 == 1:
            x = self.width - x
        return round(self.tap_width + column * self.width + x, 4)

    def _place(self):
        d = self.drawings
        write_width = lef.abstract(d["write_driver"].cell)[0][0]
        self.latch_x = round(self.periphery + write_width, 4)
        self.writers, self.latches = [], []
        for row in range(self.rows):
            y, mirrored = self.row_origin(row)
            self.writers.append(_part(f"write_driver {row}", d["write_driver"], self.periphery, y, mirrored))
            self.latches.append(_part(f"sense_latch {row}", d["sense_latch"], self.latch_x, y, mirrored))
        self.total_width = round(self.latch_x + self.latches[0].size[0], 4)
        self.total_height = round(self.array_top + self.tiers * self.driver_height, 4)

        # word-line drivers: tier 0 abuts the array with its VSS edge, and the tiers alternate in mirror
        self.upper, self.lower = {}, {}
        for word in range(self.words):
            tier = word % self.tiers
            x = self.tap_width + (word // self.tiers) * self.tiers * self.width
            mirrored = tier % 2 == 1
            y = self.array_top + (tier + (1 if mirrored else 0)) * self.driver_height
            self.upper[word] = _part(f"WWL driver {word}", d["wordline_driver"], x, y, mirrored)
            mirrored = tier % 2 == 0
            y = self.below - (tier + (0 if mirrored else 1)) * self.driver_height
            self.lower[word] = _part(f"RWL driver {word}", d["wordline_driver"], x, y, mirrored)

    # DRAWING
    def draw(self):
        d = Drawing(self.name)
        block = tiling.block(self.cell, self.drawings["bitcell_8t"].cell, self.drawings["bitcell_tap"].cell,
                             self.tap_width, self.rows, self.words, name=f"{self.name}_cells")
        d.cell.add(gdstk.Reference(block, (0, self.below)))
        for part in self.writers + self.latches + list(self.upper.values()) + list(self.lower.values()):
            d.cell.add(part.reference())

        self._bitlines(d)
        self._virtual_supply(d)
        self.select_pins = {}
        for side in ("upper", "lower"):
            self._word_lines(d, side)
        self._enables(d)
        self._data(d)
        self.extras(d)
        self._labels(d, block)
        d.boundary(self.total_width, self.total_height)
        return d

    def extras(self, d):
        """Blocks beyond the slice's, drawn by the array."""

    def _bitlines(self, d):
        # WBLB, WBL and RBL cross the right tap on Metal2 to the write driver
        for row in range(self.rows):
            y0, mirrored = self.row_origin(row)
            for name, y in self.frame.bitlines:
                centre = y0 - y if mirrored else y0 + y
                d.rect(rules.METAL2, self.right_tap, centre - HALF_WIRE, self.periphery, centre + HALF_WIRE)

    def _virtual_supply(self, d):
        # a Metal3 spine over each tap column joins the rows' VVDD rails; it stays clear of the enable
        # lines that run over the right tap above and below the array
        self.spines = []
        for left in (0.0, self.right_tap):
            x = round(left + self.tap_width / 2 - TRACK / 2, 4)
            bottom, top = self.below + rules.MN_SPACE / 2, self.array_top - rules.MN_SPACE / 2
            d.rect(rules.METAL3, x - HALF_WIRE, bottom, x + HALF_WIRE, top)
            for row in range(self.rows):
                y0, mirrored = self.row_origin(row)
                for y in self.frame.vdd:
                    d.via(rules.VIA2, x, y0 - y if mirrored else y0 + y)
            self.spines.append((x - HALF_WIRE, bottom, x + HALF_WIRE, top))

    def _word_lines(self, d, side):
        # WWL runs up from the array and RWL down to its driver's WL bar, and each select comes in from the
        # slice's edge on the other word line's track, which is free beyond the array
        upper = side == "upper"
        drivers = self.upper if upper else self.lower
        line, select = ("WWL", "RWL") if upper else ("RWL", "WWL")
        edge = self.total_height if upper else 0.0
        start = self.array_top if upper else self.below
        for word, part in drivers.items():
            x = self.column_x(word, line)
            bar = _widest(part.pin("WL", "Metal2"))
            y = _centre(bar)[1]
            low, high = sorted((start, y + (VIA_REACH if upper else -VIA_REACH)))
            d.rect(rules.METAL3, x - HALF_WIRE, low, x + HALF_WIRE, high)
            d.via(rules.VIA2, x, y)

            x = self.column_x(word, select)
            bar = _widest(part.pin("SEL", "Metal2"))
            y = _centre(bar)[1]
            low, high = sorted((edge, y - (VIA_REACH if upper else -VIA_REACH)))
            d.rect(rules.METAL3, x - HALF_WIRE, low, x + HALF_WIRE, high)
            d.via(rules.VIA2, x, y)
            name = f"{'WWL' if upper else 'RWL'}_SEL{word}"
            self.select_pins[name] = (x - HALF_WIRE, low, x + HALF_WIRE, high)

    def _enables(self, d):
        # each side's EN bars meet a Metal3 line over the right tap; above the array it turns along to the
        # write driver's WE line, and below it is the RE port
        x = round(self.right_tap + self.tap_width / 2 + TRACK / 2, 4)
        self.enable_pins = {}
        for side, drivers in (("upper", self.upper), ("lower", self.lower)):
            ends = {}
            for part in drivers.values():
                bar = _widest(part.pin("EN", "Metal2"))
                key = _centre(bar)[1]
                ends[key] = max(ends.get(key, bar[2]), bar[2])
            for y, right in ends.items():
                d.rect(rules.METAL2, right - VIA_REACH, y - HALF_WIRE, x + VIA_REACH, y + HALF_WIRE)
                d.via(rules.VIA2, x, y)
            levels = sorted(ends)
            if side == "upper":
                # the turn clears the periphery's other lines, which end at the array's top edge
                we = _widest(self.writers[-1].pin("WE", "Metal3"))
                x_we = _centre(we)[0]
                y = max(levels[0], round(self.array_top + rules.MN_SPACE + HALF_WIRE, 4))
                box = (x - HALF_WIRE, min(levels[0] - VIA_REACH, y - HALF_WIRE),
                       x + HALF_WIRE, max(levels[-1] + VIA_REACH, y + HALF_WIRE))
                d.rect(rules.METAL3, *box)
                d.rect(rules.METAL3, x - HALF_WIRE, y - HALF_WIRE, x_we + HALF_WIRE, y + HALF_WIRE)
                d.rect(rules.METAL3, x_we - HALF_WIRE, self.array_top - HALF_WIRE, x_we + HALF_WIRE, y + HALF_WIRE)
                self.enable_pins["WE"] = box
            else:
                d.rect(rules.METAL3, x - HALF_WIRE, 0.0, x + HALF_WIRE, levels[-1] + VIA_REACH)
                self.enable_pins["RE"] = (x - HALF_WIRE, 0.0, x + HALF_WIRE, levels[-1] + VIA_REACH)

    def _data(self, d):
        # DIN reaches its write driver on Metal4 over the sense latch, from the slice's right side
        self.data_pins = {}
        for row, writer in enumerate(self.writers):
            pad = _widest(writer.pin("DIN", "Metal3"))
            x, y = _centre(pad)
            d.via(rules.VIA3, x, y)
            box = (x - VIA_REACH, y - HALF_WIRE, self.total_width, y + HALF_WIRE)
            d.rect(rules.METAL4, *box)
            self.data_pins[f"DIN{row}"] = ("Metal4", box)

    # PORTS
    def _labels(self, d, block):
        seen = set()

        def pin(metal, name, box):
            key = (name, metal, *box)
            if key not in seen:
                seen.add(key)
                d.pin(metal, name, *box)

        # the array's pins, by row and column, with the cells' VDD taken as VVDD
        flat = gdstk.Cell("flat")
        flat.add(gdstk.Reference(block, (0, self.below)))
        flat = flat.flatten()
        texts = {text: (metal, pin_layer) for metal, (_, pin_layer, text) in rules.METALS.items()}
        for label in flat.labels:
            metal, pin_layer = texts[(label.layer, label.texttype)]
            x, y = label.origin
            row = min(max(int((y - self.below + 1e-6) // self.height), 0), self.rows - 1)
            column = min(max(int((x - self.tap_width + 1e-6) // self.width), 0), self.words - 1)
            name = tiling.net_name(label.text, row, column, self.cell.arrangement)
            if label.text == "VDD":
                name = "VVDD"
            if name.startswith(("WBL", "WBLB")):
                continue  # inner nets of the slice
            for polygon in flat.polygons:
                if (polygon.layer, polygon.datatype) == pin_layer and polygon.contain(label.origin):
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    pin(metal, name, (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))

        # the periphery's pins: per bit, or shared by every bit
        shared = ("WE", "PREB", "SLEEP", "SAE", "VREF", "VDD", "VSS")
        for row, part in enumerate(self.writers + self.latches):
            bit = row % self.rows
            for name in part.pins:
                if name in ("WBL", "WBLB", "DIN"):
                    continue
                net = name if name in shared else f"{name}{bit}"
                for metal, box in part.pin(name):
                    pin(metal, net, box)
        for word in range(self.words):
            for side, drivers, line, enable in (("WWL", self.upper, "WWL", "WE"), ("RWL", self.lower, "RWL", "RE")):
                part = drivers[word]
                names = {"SEL": f"{side}_SEL{word}", "WL": f"{line}{word}", "EN": enable, "VDD": "VDD", "VSS": "VSS"}
                for name, net in names.items():
                    for metal, box in part.pin(name):
                        pin(metal, net, box)
        for name, box in self.select_pins.items():
            pin("Metal3", name, box)
        for name, box in self.enable_pins.items():
            pin("Metal3", name, box)
        for name, (metal, box) in self.data_pins.items():
            pin(metal, name, box)
        for box in self.spines:
            pin("Metal3", "VVDD", box)


def draw(cell, plan, drawings, tap_width, tiers, rows=SLICE_ROWS, words=SLICE_WORDS, name=SLICE):
    return Floorplan(cell, plan, drawings, tap_width, tiers, rows, words, name).draw()
