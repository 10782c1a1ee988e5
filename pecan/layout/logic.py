import math
from dataclasses import dataclass

from pecan import rules
from pecan.layout.bitcell import CONTACTED, HALF, PAD, _strip, gap
from pecan.layout.drawing import Drawing, LayoutError, down, up

PSD_NTIE_SPACE = 0.03  # pSD.d1, pSD to N+Activ in NWell

RAIL = rules.M1_W
ENDCAP = HALF + rules.M1_ENDCAP  # half length of a contact landing
CONTACT_PITCH = rules.CONT_W + rules.CONT_SPACE
TRACK_PITCH = rules.M1_W + rules.M1_SPACE
TRACK_ACT = PAD + rules.POLY_ACT_SPACE  # poly pad centre to Activ, also Cnt.e
PIN_LENGTH = up(rules.M1_AREA / rules.M1_W + rules.GRID)  # Metal1 pin 0.16 high
PIN2_LENGTH = up(rules.MN_AREA / rules.MN_W + rules.GRID)  # Metal2 pin 0.20 high
VIA_END = rules.VIA_W / 2 + rules.MN_ENDCAP  # half height of a landing that holds a Via1
TIE_HEIGHT = up(rules.ACT_AREA / CONTACTED + rules.GRID)
TIE_X = rules.NWELL_TIE_ENC + CONTACTED / 2

# centre spacings used to place poly pads
LINE_CLEAR = HALF + rules.M1_SPACE + ENDCAP  # vertical line to the contact of a pad that ends towards it
PAD_CLEAR = PAD + rules.POLY_SPACE  # pad contact to a foreign gate line
PAD_PITCH = 2 * PAD + rules.POLY_SPACE  # pads on the two tracks
PAD_OVERLAP = 0.05  # least overlap of a pad and its gate line


@dataclass(frozen=True)
class Gate:
    net: str
    n_w: float
    n_l: float
    p_w: float
    p_l: float

    @property
    def length(self):
        return max(self.n_l, self.p_l)

    @property
    def narrow(self):
        return min(self.n_l, self.p_l)


@dataclass(frozen=True)
class Column:
    nmos: str | None  # None for a shared node without contact
    pmos: str | None


class Block:
    """One NMOS row over VSS and one PMOS row under VDD, sharing vertical gate
    lines, with the substrate and well ties in a column at the left. Poly pads
    sit on two tracks between the rows, the lower one beside the NMOS row."""

    def __init__(self, name, columns, gates, vias=()):
        if len(columns) != len(gates) + 1:
            raise ValueError("a block needs one column more than gates")
        self.name = name
        self.columns = columns
        self.gates = gates
        self.vias = set(vias)  # columns with a Via1 on the top PMOS contact
        self.heights = {row: [self._height(row, index) for index in range(len(columns))] for row in ("nmos", "pmos")}
        self.x = [None] * len(columns)
        self.left = [None] * len(gates)
        self.pads = {}  # gate net: pad centre

    def _height(self, row, index):
        widths = [getattr(gate, f"{row[0]}_w") for gate in self.gates[max(index - 1, 0):index + 1]]
        if getattr(self.columns[index], row) is None:
            return max(widths)
        return max([CONTACTED] + widths)

    def clearance(self, gate_index, column_index):
        gate = self.gates[gate_index]
        found = [gap(getattr(gate, f"{row[0]}_w"), self.heights[row][column_index])
                 for row in ("nmos", "pmos") if getattr(self.columns[column_index], row) is not None]
        return max(found)

    # COLUMNS
    def first_column(self):
        return TIE_X + CONTACTED / 2 + max(
            rules.ACT_SPACE,
            rules.PSD_TIE_ENC + rules.PSD_NACT_SPACE,
            PSD_NTIE_SPACE + rules.PSD_PACT_ENC,
        ) + CONTACTED / 2

    def gate_after(self, index):
        return up(self.x[index] + HALF + self.clearance(index, index))

    def column_after(self, index):
        return up(self.left[index] + self.gates[index].length + self.clearance(index, index + 1) + HALF)

    def right_of(self, index):
        return self.left[index] + self.gates[index].length

    def target(self, index):
        return up(self.left[index] + self.gates[index].narrow / 2)

    def pad(self, index, target, low=-math.inf, high=math.inf):
        """Pad centre nearest target within low and high, still on the narrow part of its gate line."""
        if low > high + 1e-9:
            raise LayoutError(f"{self.name}: no room for the {self.gates[index].net} gate contact")
        x = up(min(max(target, low), high))
        left, right = self.left[index], self.left[index] + self.gates[index].narrow
        if x + PAD < left + PAD_OVERLAP - 1e-9 or x - PAD > right - PAD_OVERLAP + 1e-9:
            raise LayoutError(f"{self.name}: the {self.gates[index].net} gate contact misses its gate line")
        return x

    # ROWS
    def finish(self):
        """Rows, tracks, height and width, once every column and gate is placed."""
        c = self.heights
        self.n_bottom = up(max(
            RAIL + rules.M1_SPACE + HALF - CONTACTED / 2,
            rules.POLY_ENDCAP,
            rules.ACT_SPACE / 2,
        ))
        self.n_top = round(self.n_bottom + max(c["nmos"]), 4)
        # the tie's pSD runs to the left edge and still has to meet pSD.k
        psd_height = rules.PSD_AREA / (TIE_X + CONTACTED / 2 + rules.PSD_TIE_ENC) - 2 * rules.PSD_TIE_ENC
        self.n_tie = up(max(TIE_HEIGHT, max(c["nmos"]), psd_height))
        tie_top = self.n_bottom + self.n_tie

        self.y_low = up(self.n_top + TRACK_ACT)
        self.y_up = round(self.y_low + TRACK_PITCH, 4)
        self.p_bottom = up(max(
            self.y_up + TRACK_ACT,
            self.n_top + rules.NWELL_NACT_SPACE + rules.NWELL_PACT_ENC,
            self.n_top + rules.PSD_NGATE_SPACE + rules.PSD_PGATE_ENC,
            tie_top + rules.NWELL_PTIE_SPACE + rules.NWELL_PACT_ENC,
            tie_top + rules.PSD_TIE_ENC + rules.PSD_SPACE + rules.PSD_PGATE_ENC,
        ))
        self.p_top = round(self.p_bottom + max(c["pmos"]), 4)
        self.p_tie = up(max(TIE_HEIGHT, max(c["pmos"])))
        self.nwell_bottom = round(self.p_bottom - rules.NWELL_PACT_ENC, 4)

        self.height = up(max(
            self.p_top + rules.NWELL_PACT_ENC,
            self.p_bottom + self.p_tie + rules.NWELL_TIE_ENC,
            self.landing_top() + rules.M1_SPACE + RAIL,
        ))
        self.width = up(self.x[-1] + CONTACTED / 2 + rules.NWELL_PACT_ENC)
        self.vss_top, self.vdd_bottom = RAIL, round(self.height - RAIL, 4)
        self._latchup()

    def landing_top(self):
        """Top of the highest PMOS contact landing that is not on VDD, which keeps its distance from the rail."""
        return max(
            (self.contacts("pmos", index)[-1] + (VIA_END if index in self.vias else HALF)
             for index, column in enumerate(self.columns) if column.pmos not in (None, "VDD")),
            default=0,
        )

    def psd_top(self):
        return max([self.p_top + rules.PSD_PACT_ENC]
                   + [self.p_bottom + gate.p_w + rules.PSD_PGATE_ENC for gate in self.gates])

    def _latchup(self):
        # the farthest corner of each row from the tie of its well
        for row, rule, bottom, top, tie in (("nmos", "LU.b", self.n_bottom, self.n_top, self.n_tie),
                                            ("pmos", "LU.a", self.p_bottom, self.p_top, self.p_tie)):
            dx = self.x[-1] - TIE_X
            dy = max(0.0, top - (bottom + tie))
            distance = math.hypot(dx, dy)
            if distance > rules.LATCHUP_TIE_UM + 1e-9:
                raise LayoutError(f"{self.name}: {row} Activ reaches {distance:.3f} um from its tie, "
                                  f"over the {rules.LATCHUP_TIE_UM:g} um of {rule}")

    def bottom(self, row):
        return self.n_bottom if row == "nmos" else self.p_bottom

    def contacts(self, row, index):
        """Contact centres up one column, at the contact pitch from the strip bottom."""
        bottom = self.bottom(row)
        count = int((self.heights[row][index] - CONTACTED) / CONTACT_PITCH + 1e-6) + 1
        return [round(bottom + CONTACTED / 2 + step * CONTACT_PITCH, 4) for step in range(count)]

    # DRAWING
    def draw(self, steps):
        """Devices, ties, wells, implants and rails. steps gives for each gate
        the height at which its line changes from n_l to p_l."""
        d = Drawing(self.name)
        w, h = self.width, self.height

        for row in ("nmos", "pmos"):
            items = []
            for index, column in enumerate(self.columns):
                if getattr(column, row) is None:
                    items.append(("node", self.heights[row][index]))
                else:
                    items.append(("contact", self.x[index], self.heights[row][index]))
                if index < len(self.gates):
                    gate = self.gates[index]
                    items.append(("gate", self.left[index], getattr(gate, f"{row[0]}_w"), getattr(gate, f"{row[0]}_l")))
            _strip(d, self.bottom(row), items)
            for index, column in enumerate(self.columns):
                if getattr(column, row) is not None:
                    for y in self.contacts(row, index)[1:]:
                        d.contact(self.x[index], y)

        # GATE LINES
        for index, gate in enumerate(self.gates):
            left = self.left[index]
            d.rect(rules.GATPOLY, left, self.n_bottom - rules.POLY_ENDCAP, left + gate.n_l, steps[index])
            d.rect(rules.GATPOLY, left, steps[index], left + gate.p_l, self.p_bottom + gate.p_w + rules.POLY_ENDCAP)

        # WELL AND IMPLANT
        d.rect(rules.NWELL, 0, self.nwell_bottom, w, h)
        d.rect(rules.PSD, self.x[0] - CONTACTED / 2 - rules.PSD_PACT_ENC, self.p_bottom - rules.PSD_PGATE_ENC,
               self.x[-1] + CONTACTED / 2 + rules.PSD_PACT_ENC, self.psd_top())

        self.ties(d)

        # RAILS
        d.pin("Metal1", "VSS", 0, 0, w, self.vss_top)
        d.pin("Metal1", "VDD", 0, self.vdd_bottom, w, h)
        d.boundary(w, h)
        return d

    def ties(self, d):
        """Substrate and n-well ties in a column at the left, strapped to the rails."""
        tie_left, tie_right = TIE_X - CONTACTED / 2, TIE_X + CONTACTED / 2
        d.rect(rules.ACTIV, tie_left, self.n_bottom, tie_right, self.n_bottom + self.n_tie)
        d.rect(rules.PSD, 0, self.n_bottom - rules.PSD_TIE_ENC, tie_right + rules.PSD_TIE_ENC,
               self.n_bottom + self.n_tie + rules.PSD_TIE_ENC)
        d.rect(rules.ACTIV, tie_left, self.p_bottom, tie_right, self.p_bottom + self.p_tie)
        for bottom, height, rail in ((self.n_bottom, self.n_tie, 0), (self.p_bottom, self.p_tie, self.height)):
            count = int((height - CONTACTED) / CONTACT_PITCH + 1e-6) + 1
            ys = [bottom + CONTACTED / 2 + step * CONTACT_PITCH for step in range(count)]
            for y in ys:
                d.contact(TIE_X, y)
            self.strap(d, TIE_X, ys, rail)

    # METAL1
    def landing(self, d, x, y, half=HALF):
        d.rect(rules.METAL1, x - ENDCAP, y - half, x + ENDCAP, y + half)

    def strap(self, d, x, ys, reach):
        """Metal1 over a contact column from its far contact to the height reach,
        with a landing on the far contact to give it the endcap."""
        if reach >= ys[-1]:
            far = ys[0]
            d.rect(rules.METAL1, x - HALF, far - HALF, x + HALF, reach)
        else:
            far = ys[-1]
            d.rect(rules.METAL1, x - HALF, reach, x + HALF, far + HALF)
        self.landing(d, x, far)

    def column_strap(self, d, row, index, reach):
        self.strap(d, self.x[index], self.contacts(row, index), reach)

    def rails(self, d):
        """Straps of every column on VSS or VDD."""
        for index, column in enumerate(self.columns):
            if column.nmos == "VSS":
                self.column_strap(d, "nmos", index, 0)
            if column.pmos == "VDD":
                self.column_strap(d, "pmos", index, self.height)

    def through(self, d, index, pin=None):
        """One column's NMOS and PMOS contacts joined across the tracks, as a pin if named."""
        x = self.x[index]
        bottom, top = self.contacts("nmos", index)[0], self.contacts("pmos", index)[-1]
        if pin:
            d.pin("Metal1", pin, x - HALF, bottom - HALF, x + HALF, top + HALF)
        else:
            d.rect(rules.METAL1, x - HALF, bottom - HALF, x + HALF, top + HALF)
        self.landing(d, x, bottom)
        if index in self.vias:
            self.landing(d, x, top, VIA_END)
            d.via(rules.VIA1, x, top)
        else:
            self.landing(d, x, top)

    def input_pin(self, d, net, x, y, reach):
        """Poly pad on a gate and its Metal1 pin, which runs from the pad towards reach."""
        d.poly_contact(x, y)
        if reach < x:
            d.pin("Metal1", net, x + ENDCAP - PIN_LENGTH, y - HALF, x + ENDCAP, y + HALF)
        else:
            d.pin("Metal1", net, x - ENDCAP, y - HALF, x - ENDCAP + PIN_LENGTH, y + HALF)


class RailTieBlock(Block):
    """A Block of a given width whose ties are strips under the rails, for a cell that abuts copies of
    itself at both sides and mirrored neighbours at top and bottom. The rails, the n-well and pins that
    the caller runs to the sides reach the edges; every other shape keeps half its spacing from them."""

    EDGE = max(rules.PSD_SPACE / 2 + rules.PSD_PACT_ENC, rules.NWELL_PACT_ENC)  # device Activ from a side

    def __init__(self, name, columns, gates, width, devices=None, vias=()):
        super().__init__(name, columns, gates, vias)
        self.width = width
        self.devices = devices or [f"the {gate.net} gate" for gate in gates]  # named when the width is overrun

    def first_column(self):
        return up(self.EDGE + CONTACTED / 2)

    def right(self, index):
        """Width that the cell needs to hold every column up to index."""
        return round(self.x[index] + CONTACTED / 2 + self.EDGE, 4)

    def finish(self, track_pitch=TRACK_PITCH):
        c = self.heights
        for index, devices in enumerate(self.devices):
            needed = self.right(index + 1)
            if needed > self.width + 1e-9:
                raise LayoutError(f"{self.name}: {devices} reach {needed:.3f} um from the left side, past the "
                                  f"cell width of {self.width:g} um")

        # substrate tie under the VSS rail, which covers its contacts
        self.s_bottom = up(rules.PSD_SPACE / 2 + rules.PSD_TIE_ENC)
        s_top = self.s_bottom + CONTACTED
        self.vss_top = round(self.s_bottom + CONTACTED / 2 + HALF, 4)
        self.n_bottom = up(max(
            s_top + rules.ACT_SPACE,
            s_top + rules.PSD_TIE_ENC + max(rules.PSD_NACT_SPACE, rules.PSD_NGATE_SPACE),
            s_top + rules.POLY_ACT_SPACE + rules.POLY_ENDCAP,
            self.vss_top + rules.M1_WIDE_SPACE + HALF - CONTACTED / 2,
        ))
        self.n_top = round(self.n_bottom + max(c["nmos"]), 4)

        self.y_low = up(self.n_top + TRACK_ACT)
        self.y_up = round(self.y_low + track_pitch, 4)
        self.p_bottom = up(max(
            self.y_up + TRACK_ACT,
            self.n_top + rules.NWELL_NACT_SPACE + rules.NWELL_PACT_ENC,
            self.n_top + rules.PSD_NGATE_SPACE + rules.PSD_PGATE_ENC,
        ))
        self.p_top = round(self.p_bottom + max(c["pmos"]), 4)
        self.nwell_bottom = round(self.p_bottom - rules.NWELL_PACT_ENC, 4)

        # n-well tie under the VDD rail, which covers its contacts
        gate_top = self.p_bottom + max(gate.p_w for gate in self.gates) + rules.POLY_ENDCAP
        self.t_bottom = up(max(
            self.p_top + rules.ACT_SPACE,
            self.psd_top() + PSD_NTIE_SPACE,
            gate_top + rules.POLY_ACT_SPACE,
            self.landing_top() + rules.M1_WIDE_SPACE + HALF - CONTACTED / 2,
        ))
        self.vdd_bottom = round(self.t_bottom + CONTACTED / 2 - HALF, 4)
        self.height = up(self.t_bottom + CONTACTED + rules.NWELL_TIE_ENC)

        reach = {"nmos": ("LU.b", self.n_top - s_top), "pmos": ("LU.a", self.t_bottom - self.p_bottom)}
        for row, (rule, distance) in reach.items():
            if distance > rules.LATCHUP_TIE_UM + 1e-9:
                raise LayoutError(f"{self.name}: {row} Activ reaches {distance:.3f} um from its tie, "
                                  f"over the {rules.LATCHUP_TIE_UM:g} um of {rule}")

    def ties(self, d):
        """Tie strips along the rails, with contacts spread evenly under each rail."""
        w = self.width
        s_inset = self.s_bottom  # pSD.b at the sides as at the bottom edge
        s_top = self.s_bottom + CONTACTED
        d.rect(rules.ACTIV, s_inset, self.s_bottom, w - s_inset, s_top)
        d.rect(rules.PSD, s_inset - rules.PSD_TIE_ENC, self.s_bottom - rules.PSD_TIE_ENC,
               w - s_inset + rules.PSD_TIE_ENC, s_top + rules.PSD_TIE_ENC)
        t_inset = rules.NWELL_TIE_ENC
        d.rect(rules.ACTIV, t_inset, self.t_bottom, w - t_inset, self.t_bottom + CONTACTED)
        for left, bottom in ((s_inset, self.s_bottom), (t_inset, self.t_bottom)):
            for x in spread(left, w - left):
                d.contact(x, bottom + CONTACTED / 2)


def spread(start, end, enclosure=rules.CONT_ACT_ENC):
    """Contact centres spread evenly along an Activ strip, or a poly line, between two of its edges."""
    span = end - start - 2 * enclosure - rules.CONT_W
    count = int(span / CONTACT_PITCH + 1e-6) + 1
    first = start + enclosure + HALF + down((span - (count - 1) * CONTACT_PITCH) / 2)
    return [round(first + index * CONTACT_PITCH, 4) for index in range(count)]
