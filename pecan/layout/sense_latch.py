import math
from dataclasses import dataclass

from pecan import rules
from pecan.layout.bitcell import CONTACTED, HALF, PAD, _strip, gap
from pecan.layout.drawing import Drawing, LayoutError, down, up
from pecan.layout.strip import RAIL, Strip
from pecan.params import SenseLatch, finger

CONT_PITCH = rules.CONT_W + rules.CONT_SPACE
STRAP_END = rules.CONT_ACT_ENC - rules.M1_ENDCAP  # Metal1 strap end inside the Activ edge
VIA_SIDE = rules.VIA_W / 2 + rules.M1_VIA_ENC  # half width of Metal1 at a via
VIA_END = rules.VIA_W / 2 + rules.MN_ENDCAP  # half length of a wire at a via, along the wire
CAP = HALF + rules.M1_ENDCAP  # Metal1 beyond a contact at the end of a wire
HALF_WIRE = rules.MN_W / 2
TRACK_PITCH = rules.MN_W + rules.MN_SPACE
LANDING = up(math.sqrt(rules.M1_AREA))  # Metal1 square under a gate contact and its via
BAR_OFFSET = VIA_SIDE + rules.M1_SPACE + VIA_SIDE  # a via bar beside a via bar
WIRE_OFFSET = HALF + rules.M1_SPACE + VIA_SIDE  # a via bar beside a plain strap
BREAK = CONTACTED + rules.ACT_SPACE  # contact columns either side of a break in the diffusion
BAR_BELOW = rules.POLY_ACT_SPACE + rules.POLY_W  # poly bar joining fingers under the NMOS row

# Tie columns stand at both ends. The n-well keeps half of NW.b from the cell's sides, and the tie's pSD
# keeps pSD.d from the nearest NMOS diffusion; the same distance clears a PMOS and its pSD (Act.b, pSD.d1).
TIE_X = max(rules.NWELL_SPACE / 2 + rules.NWELL_TIE_ENC, rules.PSD_SPACE / 2 + rules.PSD_TIE_ENC) + CONTACTED / 2
TIE_GAP = CONTACTED + rules.PSD_TIE_ENC + rules.PSD_NACT_SPACE
assert TIE_GAP >= CONTACTED + rules.PSD_PACT_ENC + rules.PSD_NTIE_SPACE - 1e-9


@dataclass(frozen=True)
class Nets:
    output: str  # this half's latch output
    other: str  # the other output, on this half's latch gates
    node: str  # input drain
    held: str  # NOR2 output of this half's hold stage
    far: str  # NOR2 input from the other hold stage


LEFT = Nets("OUTM", "OUTP", "DP", "DOUTB", "DOUT")
RIGHT = Nets("OUTP", "OUTM", "DN", "DOUT", "DOUTB")


class Side:
    """One half, with places u given outward from its centre line."""

    def __init__(self, centre, sign):
        self.centre = centre
        self.sign = sign

    def x(self, u):
        return round(self.centre + self.sign * u, 4)

    def span(self, inner, outer):
        return tuple(sorted((self.x(inner), self.x(outer))))

    def strip(self, drawing, bottom, items):
        """_strip with items listed outward and gates given by their inner edge."""
        placed = []
        for item in items:
            if item[0] == "contact":
                placed.append(("contact", self.x(item[1]), item[2]))
            elif item[0] == "gate":
                _, inner, width, length = item
                placed.append(("gate", self.span(inner, inner + length)[0], width, length))
            else:
                placed.append(item)
        _strip(drawing, bottom, placed if self.sign > 0 else placed[::-1])


class Plan:
    """Coordinates of one sense latch sizing in the strip of one bitcell sizing.

    Along the strip: ties, the StrongARM core as two mirror-image halves about its centre line, the hold
    stage as two mirror-image halves about its own, and ties. Outward from the core's centre each half holds
    its latch pair (NMOS fingers under PMOS fingers on shared gate lines), the two reset PMOS over a break in
    the NMOS row, the input fingers and the tail fingers. Up the strip: VSS rail, NMOS row with the VSS, T and
    DP/DN wires on Metal2, four gate levels (SAE, OUTM, OUTP, SAE), PMOS row with RBL on Metal2, VDD rail.
    """

    def __init__(self, cell, strip):
        if not isinstance(cell, SenseLatch):
            raise TypeError(f"expected SenseLatch, got {type(cell).__name__}")
        if not isinstance(strip, Strip):
            raise TypeError(f"expected Strip, got {type(strip).__name__}")
        self.cell = cell
        self.strip = strip
        self.height = strip.height
        self._fingers()
        self._rows()
        self._core()
        self._hold()
        self._columns()
        self._latchup()

    def _fingers(self):
        c = self.cell
        if c.sa_tail_fingers % 2:
            raise LayoutError(f"sa_tail_fingers = {c.sa_tail_fingers} does not split between the two halves")
        if c.sa_n_fingers != c.sa_p_fingers:
            raise LayoutError(f"sa_n_fingers = {c.sa_n_fingers} and sa_p_fingers = {c.sa_p_fingers} differ, "
                              f"but the latch pairs share their gate lines")
        if c.sa_n_fingers % 2:
            raise LayoutError(f"sa_n_fingers = {c.sa_n_fingers} is odd, but each latch half ends in its output")
        self.w_in, self.w_tail, self.w_n, self.w_p = (finger(c, name) for name in ("sa_in", "sa_tail", "sa_n", "sa_p"))
        self.tail_half = c.sa_tail_fingers // 2

    # ROWS
    def _rows(self):
        c, h = self.cell, self.height
        self.y_n = up(max(RAIL + rules.M1_SPACE - STRAP_END, rules.POLY_SPACE / 2 + BAR_BELOW))
        nmos = {"sa_in finger": self.w_in, "sa_tail finger": self.w_tail, "sa_n finger": self.w_n, "sr_n": c.sr_n_w}
        pmos = {"sa_p finger": self.w_p, "sa_rst": c.sa_rst_w, "sr_p": c.sr_p_w}
        self.h_p = max(CONTACTED, *pmos.values())
        self.p_top = round(h - RAIL - rules.M1_SPACE + STRAP_END, 4)
        self.p_bot = round(self.p_top - self.h_p, 4)

        # Metal2 over the NMOS row: the shields' VSS island, T and the input drains
        self.y_vss = HALF_WIRE + rules.MN_SPACE / 2
        self.y_t = round(self.y_vss + TRACK_PITCH, 4)
        self.y_d = round(self.y_t + TRACK_PITCH, 4)

        # four gate levels; gate contacts on the top one keep M1.b from the PMOS straps
        top = round(self.p_bot + STRAP_END - rules.M1_SPACE - LANDING / 2, 4)
        lowest = round(self.y_d + 2 * TRACK_PITCH, 4)
        tallest = max(pmos, key=pmos.get)
        room = round(min(top - 2 * TRACK_PITCH - rules.M1_SPACE - LANDING / 2 + STRAP_END,
                         top - 2 * TRACK_PITCH - rules.POLYCONT_ACT_SPACE - HALF) - self.y_n, 4)
        if lowest + 2 * TRACK_PITCH > top + 1e-9 or room < CONTACTED - 1e-9:
            raise LayoutError(f"{tallest} of {pmos[tallest]} um does not fit the PMOS row in the {h:g} um strip")
        for name, width in nmos.items():
            if width > room + 1e-9:
                raise LayoutError(f"{name} of {width} um does not fit the NMOS row, {room:.3f} um high in the "
                                  f"{h:g} um strip")
        self.h_n = max(CONTACTED, *nmos.values())
        self.n_top = round(self.y_n + self.h_n, 4)
        strap_top = max(self.n_top - STRAP_END, self.y_d + VIA_END)
        self.g2 = up(max(strap_top + rules.M1_SPACE + LANDING / 2, lowest,
                         self.n_top + rules.POLYCONT_ACT_SPACE + HALF))
        self.g1 = round(self.g2 - TRACK_PITCH, 4)
        self.g3 = round(self.g2 + TRACK_PITCH, 4)
        self.g4 = round(self.g3 + TRACK_PITCH, 4)
        self.output_track = {"OUTM": self.g2, "OUTP": self.g3}
        self.hold_track = {"DOUT": self.g1, "OUTM": self.g2, "OUTP": self.g3, "DOUTB": self.g4}

        # RBL comes in at the row's height and lands on the input gates
        self.y_rbl = self.strip.bitlines["RBL"]
        if self.y_rbl < self.g4 + TRACK_PITCH - 1e-9:
            raise LayoutError(f"RBL at y = {self.y_rbl:g} um is too low to pass over the gate levels")
        if self.y_rbl + LANDING / 2 + rules.M1_SPACE > h - RAIL + 1e-9:
            raise LayoutError(f"RBL at y = {self.y_rbl:g} um leaves no room for its gate contact under VDD")

        # hold stage: inverter outputs and NOR2 outputs jog just over its NMOS
        self.h_sn = max(CONTACTED, c.sr_n_w)
        self.h_sp = max(CONTACTED, c.sr_p_w)
        hold_top = self.y_n + self.h_sn
        self.y_jog = up(max(
            hold_top - STRAP_END + rules.M1_SPACE + HALF,
            hold_top + rules.POLYCONT_ACT_SPACE + HALF,
            hold_top + rules.POLY_ACT_SPACE + PAD,
        ))
        if self.g1 < self.y_jog + HALF + rules.M1_SPACE + VIA_END - 1e-9:
            raise LayoutError(f"sr_n of {c.sr_n_w} um leaves no room for the hold stage's jogs")

        # ties and well
        self.tie_n = max(self.h_n, up(rules.PSD_AREA / (CONTACTED + 2 * rules.PSD_TIE_ENC) - 2 * rules.PSD_TIE_ENC))
        self.tie_p = max(self.h_p, up(rules.ACT_AREA / CONTACTED))
        self.nwell = round(self.p_bot - rules.NWELL_PACT_ENC, 4)

    # CORE HALF, OUTWARD FROM THE CENTRE LINE
    def _core(self):
        c = self.cell
        h_ln = max(CONTACTED, self.w_n)
        h_lp = max(CONTACTED, self.w_p)
        self.h_rs = max(CONTACTED, c.sa_rst_w)
        h_in = max(CONTACTED, self.w_in)
        h_tail = max(CONTACTED, self.w_tail)

        # latch: output | pair | drain and VDD | pair | output ..., the outer output shared with a reset PMOS
        kn = c.sa_n_fingers
        self.latch_hn = [h_ln] * (kn + 1)
        self.latch_hp = [h_lp] * kn + [max(h_lp, self.h_rs)]
        self.line = max(c.sa_n_l, c.sa_p_l)

        def side(index):
            return max(gap(self.w_n, self.latch_hn[index]), gap(self.w_p, self.latch_hp[index]))

        u = up(BREAK / 2)
        self.latch, self.latch_gates = [u], []
        for index in range(kn):
            gate = up(u + HALF + side(index))
            u = up(gate + self.line + side(index + 1) + HALF)
            self.latch_gates.append(gate)
            self.latch.append(u)

        # reset PMOS: output | RS1 | VDD | RS3 | drain, the drain over the first input column
        outer = self.latch[-1]
        rs = gap(c.sa_rst_w, self.h_rs)
        self.g_rs1 = up(outer + HALF + gap(c.sa_rst_w, self.latch_hp[-1]))
        self.u_rs = up(self.g_rs1 + c.sa_rst_l + rs + HALF)
        self.u_node = up(max(self.u_rs + 2 * (HALF + rs) + c.sa_rst_l, outer + BREAK))
        self.g_rs3 = round(self.u_node - HALF - rs - c.sa_rst_l, 4)

        # inputs: drain | finger | T | finger | drain ...
        ki = c.sa_in_fingers
        self.in_nets = ["node" if index % 2 == 0 else "T" for index in range(ki + 1)]
        shared = self.in_nets[-1] == "T"
        self.in_h = [h_in] * ki + [max(h_in, h_tail) if shared else h_in]
        u = self.u_node
        self.inputs, self.in_gates = [u], []
        for index in range(ki):
            gate = up(u + HALF + gap(self.w_in, self.in_h[index]))
            u = up(gate + c.sa_in_l + gap(self.w_in, self.in_h[index + 1]) + HALF)
            self.in_gates.append(gate)
            self.inputs.append(u)

        # tail: T | finger | VSS | finger | T ..., on the last input column where that is T
        u = self.inputs[-1] if shared else up(self.inputs[-1] + BREAK)
        self.tail_nets = ["T" if index % 2 == 0 else "VSS" for index in range(self.tail_half + 1)]
        self.tail_h = [self.in_h[-1] if shared else h_tail] + [h_tail] * self.tail_half
        self.tail, self.tail_gates = [u], []
        for index in range(self.tail_half):
            gate = up(u + HALF + gap(self.w_tail, self.tail_h[index]))
            u = up(gate + c.sa_tail_l + gap(self.w_tail, self.tail_h[index + 1]) + HALF)
            self.tail_gates.append(gate)
            self.tail.append(u)
        self.shared = shared
        self.u_end = self.tail[-1]
        self.u_vss = max(u for u, net in zip(self.tail, self.tail_nets) if net == "VSS")
        self.u_t = max([u for u, net in zip(self.inputs, self.in_nets) if net == "T"]
                       + [u for u, net in zip(self.tail, self.tail_nets) if net == "T"])

        # gate contacts: inputs on the outer input finger at RBL's height, tail on the inner tail finger
        self.u_in_pad = down(self.in_gates[-1] + c.sa_in_l / 2)
        self.u_tail_pad = down(self.tail_gates[0] + c.sa_tail_l / 2)

    # HOLD STAGE HALF, PLACES v OUTWARD FROM THE INVERTER OUTPUT COLUMN
    def _hold(self):
        c = self.cell
        side = max(gap(c.sr_n_w, self.h_sn), gap(c.sr_p_w, self.h_sp))
        length = c.sr_l
        self.u_hold = up(BREAK / 2)

        # NMOS: OUT | INV | VSS | B | OUT | A | VSS, PMOS: OUT | INV | VDD | B | S | A | OUT
        self.v_inv = up(HALF + side)
        self.pad_inv = WIRE_OFFSET
        self.v_rail = up(self.v_inv + length + side + HALF)
        self.v_b = up(max(self.v_rail + HALF + side, max(self.v_inv + length, self.pad_inv + PAD) + rules.POLY_SPACE))

        # the B contact ends the inverter's output wire in the jog row, short of the middle strap
        reach = CAP + rules.M1_SPACE + HALF
        self.v_mid = up(max(
            self.v_b + length + side + HALF,
            self.v_inv + length + rules.POLY_SPACE + PAD + reach,
        ))
        self.pad_b = round(self.v_mid - reach, 4)
        self.v_a = up(self.v_mid + HALF + side)
        self.v_end = up(max(
            self.v_a + length + side + HALF,
            self.v_b + length + rules.POLY_SPACE + PAD + BAR_OFFSET,
        ))
        self.pad_a = round(self.v_end - BAR_OFFSET, 4)

    # COLUMNS
    def _columns(self):
        self.centre = up(TIE_X + TIE_GAP + self.u_end)
        hold_reach = self.u_hold + self.v_end
        self.hold_centre = round(self.centre + self.u_end + BREAK + hold_reach, 4)
        self.tie_right = round(self.hold_centre + hold_reach + TIE_GAP, 4)
        self.width = round(self.tie_right + TIE_X, 4)

        # VREF between its two VSS shields, beyond the right tail
        first = round(self.centre + self.u_vss + TRACK_PITCH, 4)
        self.shields = (first, round(first + 2 * TRACK_PITCH, 4))
        self.vref = round(first + TRACK_PITCH, 4)

        # outputs run to the far inverter, SAE over the core only
        self.outputs = (round(self.centre - self.latch[-1] - VIA_END, 4),
                        round(self.hold_centre + self.u_hold + self.pad_inv + VIA_END, 4))
        reach = self.u_tail_pad + VIA_END
        self.sae = (round(self.centre - reach, 4), round(self.centre + reach, 4))
        self.held = round(self.hold_centre - hold_reach - VIA_END, 4)
        if self.held - self.sae[1] < rules.MN_SPACE - 1e-9:
            raise LayoutError("the hold stage's Metal2 comes too close to the SAE wires")

    def _latchup(self):
        ties = (TIE_X, self.tie_right)
        hold = (self.hold_centre - self.u_hold - self.v_end - CONTACTED / 2, self.tie_right - TIE_GAP + CONTACTED / 2)
        for rule, kind, tie, spans in (
            ("LU.b", "NMOS", self.tie_n, [(self.centre - self.u_end - CONTACTED / 2,
                                           self.centre + self.u_end + CONTACTED / 2), hold]),
            ("LU.a", "PMOS", self.tie_p, [(self.centre - self.u_node - CONTACTED / 2,
                                           self.centre + self.u_node + CONTACTED / 2), hold]),
        ):
            for left, right in spans:
                middle = min(max((ties[0] + ties[1]) / 2, left), right)
                reach = max(min(abs(x - ties[0]), abs(x - ties[1])) for x in (left, right, middle))
                if reach > rules.LATCHUP_TIE_UM + 1e-9:
                    raise LayoutError(f"{rule}: {kind} Activ reaches {reach:.3f} um from its tie, "
                                      f"over {rules.LATCHUP_TIE_UM:g} um")


# SHAPES

def _column(drawing, x, bottom, height):
    """Contacts up one diffusion column whose lowest contact _strip has drawn;
    returns the Metal1 strap's bottom and top."""
    count = 1 + int((height - CONTACTED) / CONT_PITCH + 1e-6)
    pitch = down((height - CONTACTED) / (count - 1)) if count > 1 else 0.0
    first = bottom + CONTACTED / 2
    for index in range(1, count):
        drawing.contact(x, first + index * pitch)
    last = first + (count - 1) * pitch
    return round(first - CAP, 4), round(last + CAP, 4)


def _strap(drawing, x, bottom, top, half=HALF):
    drawing.rect(rules.METAL1, x - half, bottom, x + half, top)


def _via(drawing, x, y):
    drawing.rect(rules.METAL1, x - VIA_SIDE, y - VIA_END, x + VIA_SIDE, y + VIA_END)
    drawing.via(rules.VIA1, x, y)


def _landing(drawing, x, y):
    """Gate contact, its Metal1 square and a via onto the wire above."""
    drawing.rect(rules.METAL1, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    drawing.contact(x, y)
    drawing.via(rules.VIA1, x, y)


def _gate_contact(drawing, x, y, left, right):
    # the pad widens to reach the gate line when it sits off the line
    drawing.rect(rules.GATPOLY, min(x - PAD, left), y - PAD, max(x + PAD, right), y + PAD)
    drawing.contact(x, y)


def _bar(drawing, x, bottom, top):
    drawing.rect(rules.METAL1, x - VIA_SIDE, bottom - VIA_END, x + VIA_SIDE, top + VIA_END)


def _wire(drawing, y, x0, x1, layer=rules.METAL2):
    drawing.rect(layer, min(x0, x1), y - HALF_WIRE, max(x0, x1), y + HALF_WIRE)


def _riser(drawing, x, strap, y):
    """A column's strap, reaching the height y of its via."""
    _strap(drawing, x, min(strap[0], y), max(strap[1], y))
    _via(drawing, x, y)

    # a short column under a via above it grows past the via to M1.d
    bottom = min(strap[0], y - VIA_END)
    short = rules.M1_AREA - 2 * HALF * (y - VIA_END - bottom) - 2 * VIA_SIDE * 2 * VIA_END
    if y > strap[1] and short > 0:
        top = up(y + VIA_END + short / (2 * VIA_SIDE) + rules.GRID)
        drawing.rect(rules.METAL1, x - VIA_SIDE, y - VIA_END, x + VIA_SIDE, top)


def _half(d, p, side, nets):
    c = p.cell
    x = side.x
    own = p.output_track[nets.output]
    level = p.output_track[nets.other]

    # DIFFUSION
    nmos, pmos = [], []
    for index, u in enumerate(p.latch):
        nmos.append(("contact", u, p.latch_hn[index]))
        pmos.append(("contact", u, p.latch_hp[index]))
        if index < len(p.latch_gates):
            nmos.append(("gate", p.latch_gates[index], p.w_n, c.sa_n_l))
            pmos.append(("gate", p.latch_gates[index], p.w_p, c.sa_p_l))
    side.strip(d, p.y_n, nmos)
    side.strip(d, p.p_bot, pmos + [
        ("gate", p.g_rs1, c.sa_rst_w, c.sa_rst_l),
        ("contact", p.u_rs, p.h_rs),
        ("gate", p.g_rs3, c.sa_rst_w, c.sa_rst_l),
        ("contact", p.u_node, p.h_rs),
    ])
    inputs = []
    for index, u in enumerate(p.inputs):
        inputs.append(("contact", u, p.in_h[index]))
        if index < len(p.in_gates):
            inputs.append(("gate", p.in_gates[index], p.w_in, c.sa_in_l))
    tail = []
    for index, u in enumerate(p.tail):
        tail.append(("contact", u, p.tail_h[index]))
        if index < len(p.tail_gates):
            tail.append(("gate", p.tail_gates[index], p.w_tail, c.sa_tail_l))
    if p.shared:
        side.strip(d, p.y_n, inputs + tail[1:])
    else:
        side.strip(d, p.y_n, inputs)
        side.strip(d, p.y_n, tail)

    # LATCH COLUMNS: outputs across the gap, drains onto their wire under VDD
    for index, u in enumerate(p.latch):
        lower = _column(d, x(u), p.y_n, p.latch_hn[index])
        upper = _column(d, x(u), p.p_bot, p.latch_hp[index])
        if index % 2 == 0:
            _strap(d, x(u), lower[0], upper[1])
            _via(d, x(u), own)
        else:
            _riser(d, x(u), lower, p.y_d)
            _strap(d, x(u), upper[0], p.height)
    upper = _column(d, x(p.u_rs), p.p_bot, p.h_rs)
    _strap(d, x(p.u_rs), upper[0], p.height)

    # INPUT AND TAIL COLUMNS, the first input drain across the gap to its reset PMOS
    lower = _column(d, x(p.u_node), p.y_n, p.in_h[0])
    upper = _column(d, x(p.u_node), p.p_bot, p.h_rs)
    _strap(d, x(p.u_node), lower[0], upper[1])
    _via(d, x(p.u_node), p.y_d)
    columns = list(zip(p.inputs, p.in_nets, p.in_h))[1:] + list(zip(p.tail, p.tail_nets, p.tail_h))[p.shared:]
    for u, net, height in columns:
        strap = _column(d, x(u), p.y_n, height)
        if net == "VSS":
            _strap(d, x(u), 0, strap[1])
        else:
            _riser(d, x(u), strap, p.y_t if net == "T" else p.y_d)

    drains = [p.latch[1]] + [u for u, net in zip(p.inputs, p.in_nets) if net == "node"]
    _wire(d, p.y_d, x(min(drains) - VIA_END), x(max(drains) + VIA_END))

    # LATCH GATES, joined on the other output's level
    for gate in p.latch_gates:
        left, right = side.span(gate, gate + c.sa_n_l)
        d.rect(rules.GATPOLY, left, p.y_n - rules.POLY_ENDCAP, right, level)
        left, right = side.span(gate, gate + c.sa_p_l)
        d.rect(rules.GATPOLY, left, level, right, p.p_bot + p.w_p + rules.POLY_ENDCAP)
    left, right = side.span(p.latch_gates[0], p.latch_gates[-1] + p.line)
    d.rect(rules.GATPOLY, left, level - PAD, right, level + PAD)
    for u in p.latch[1::2]:
        _landing(d, x(u), level)

    # RESET GATES, joined on the upper SAE level
    for gate in (p.g_rs1, p.g_rs3):
        left, right = side.span(gate, gate + c.sa_rst_l)
        d.rect(rules.GATPOLY, left, p.g4 - PAD, right, p.p_bot + c.sa_rst_w + rules.POLY_ENDCAP)
    left, right = side.span(p.g_rs1, p.g_rs3 + c.sa_rst_l)
    d.rect(rules.GATPOLY, left, p.g4 - PAD, right, p.g4 + PAD)
    _landing(d, x(p.u_rs), p.g4)

    # INPUT AND TAIL GATES, joined under the NMOS row and each taken up one finger to its contact
    for gates, length, width, rise, pad in ((p.in_gates, c.sa_in_l, p.w_in, -1, (p.u_in_pad, p.y_rbl)),
                                            (p.tail_gates, c.sa_tail_l, p.w_tail, 0, (p.u_tail_pad, p.g4))):
        bottom = p.y_n - BAR_BELOW if len(gates) > 1 else p.y_n - rules.POLY_ENDCAP
        for index, gate in enumerate(gates):
            left, right = side.span(gate, gate + length)
            top = pad[1] if index == rise % len(gates) else p.y_n + width + rules.POLY_ENDCAP
            d.rect(rules.GATPOLY, left, bottom, right, top)
        if len(gates) > 1:
            left, right = side.span(gates[0], gates[-1] + length)
            d.rect(rules.GATPOLY, left, bottom, right, p.y_n - rules.POLY_ACT_SPACE)
        d.poly_contact(x(pad[0]), pad[1])
        d.rect(rules.METAL1, x(pad[0]) - LANDING / 2, pad[1] - LANDING / 2, x(pad[0]) + LANDING / 2,
               pad[1] + LANDING / 2)
        d.via(rules.VIA1, x(pad[0]), pad[1])


def _hold(d, p, side, nets):
    c = p.cell
    tracks = p.hold_track

    def x(v):
        return side.x(p.u_hold + v)

    def gate(v):
        return side.span(p.u_hold + v, p.u_hold + v + c.sr_l)

    u = p.u_hold

    # DIFFUSION
    side.strip(d, p.y_n, [
        ("contact", u, p.h_sn),
        ("gate", u + p.v_inv, c.sr_n_w, c.sr_l),
        ("contact", u + p.v_rail, p.h_sn),
        ("gate", u + p.v_b, c.sr_n_w, c.sr_l),
        ("contact", u + p.v_mid, p.h_sn),
        ("gate", u + p.v_a, c.sr_n_w, c.sr_l),
        ("contact", u + p.v_end, p.h_sn),
    ])
    side.strip(d, p.p_bot, [
        ("contact", u, p.h_sp),
        ("gate", u + p.v_inv, c.sr_p_w, c.sr_l),
        ("contact", u + p.v_rail, p.h_sp),
        ("gate", u + p.v_b, c.sr_p_w, c.sr_l),
        ("node", c.sr_p_w),
        ("gate", u + p.v_a, c.sr_p_w, c.sr_l),
        ("contact", u + p.v_end, p.h_sp),
    ])
    strap_out_n = _column(d, x(0), p.y_n, p.h_sn)
    strap_vss = _column(d, x(p.v_rail), p.y_n, p.h_sn)
    strap_mid = _column(d, x(p.v_mid), p.y_n, p.h_sn)
    strap_end_n = _column(d, x(p.v_end), p.y_n, p.h_sn)
    strap_out_p = _column(d, x(0), p.p_bot, p.h_sp)
    strap_vdd = _column(d, x(p.v_rail), p.p_bot, p.h_sp)
    strap_end_p = _column(d, x(p.v_end), p.p_bot, p.h_sp)

    # POLY
    for v in (p.v_inv, p.v_b, p.v_a):
        left, right = gate(v)
        d.rect(rules.GATPOLY, left, p.y_n - rules.POLY_ENDCAP, right, p.p_bot + c.sr_p_w + rules.POLY_ENDCAP)
    _gate_contact(d, x(p.pad_inv), tracks["OUTM"], *gate(p.v_inv))
    _gate_contact(d, x(p.pad_b), p.y_jog, *gate(p.v_b))
    _gate_contact(d, x(p.pad_a), tracks["DOUT"], *gate(p.v_a))

    # METAL1
    # inverter output across the gap and over to the B gate
    _strap(d, x(0), strap_out_n[0], strap_out_p[1])
    left, right = side.span(u, u + p.pad_b + CAP)
    d.rect(rules.METAL1, left, p.y_jog - HALF, right, p.y_jog + HALF)
    _bar(d, x(p.pad_inv), tracks["OUTM"], tracks["OUTP"])
    d.via(rules.VIA1, x(p.pad_inv), tracks[nets.output])

    # NOR2 output from the middle NMOS contact to the outer PMOS contact
    _strap(d, x(p.v_mid), strap_mid[0], p.y_jog + HALF)
    left, right = side.span(u + p.v_mid, u + p.v_end)
    d.rect(rules.METAL1, left - HALF, p.y_jog - HALF, right + HALF, p.y_jog + HALF)
    _strap(d, x(p.v_end), p.y_jog - HALF, strap_end_p[1])
    _via(d, x(p.v_end), tracks[nets.held])
    _bar(d, x(p.pad_a), tracks["DOUT"], tracks["DOUTB"])
    d.via(rules.VIA1, x(p.pad_a), tracks[nets.far])

    _strap(d, x(p.v_rail), 0, strap_vss[1])
    _strap(d, x(p.v_end), 0, strap_end_n[1])
    _strap(d, x(p.v_rail), strap_vdd[0], p.height)


def _ties(d, p, x):
    # substrate tie under VSS and n-well tie under VDD
    for bottom, height, reach in ((p.y_n, p.tie_n, 0.0), (p.p_bot, p.tie_p, p.height)):
        d.rect(rules.ACTIV, x - CONTACTED / 2, bottom, x + CONTACTED / 2, bottom + height)
        d.contact(x, bottom + CONTACTED / 2)
        strap = _column(d, x, bottom, height)
        _strap(d, x, min(strap[0], reach), max(strap[1], reach))
    d.rect(rules.PSD, x - CONTACTED / 2 - rules.PSD_TIE_ENC, p.y_n - rules.PSD_TIE_ENC,
           x + CONTACTED / 2 + rules.PSD_TIE_ENC, p.y_n + p.tie_n + rules.PSD_TIE_ENC)


def draw(cell, strip):
    p = Plan(cell, strip)
    d = Drawing(cell.cell)
    w, h = p.width, p.height
    centre = p.centre
    left, right = Side(centre, -1), Side(centre, 1)

    # RAILS, WELL AND TIES
    d.pin("Metal1", "VSS", 0, 0, w, RAIL)
    d.pin("Metal1", "VDD", 0, h - RAIL, w, h)
    d.rect(rules.NWELL, rules.NWELL_SPACE / 2, p.nwell, w - rules.NWELL_SPACE / 2, h)
    for x in (TIE_X, p.tie_right):
        _ties(d, p, x)

    # CORE, mirror images but for the wires their outputs take
    for side, nets in ((left, LEFT), (right, RIGHT)):
        _half(d, p, side, nets)
    reach = p.u_node + CONTACTED / 2 + rules.PSD_PACT_ENC
    d.rect(rules.PSD, centre - reach, p.p_bot - rules.PSD_PGATE_ENC, centre + reach, h)
    _wire(d, p.y_t, centre - p.u_t - VIA_END, centre + p.u_t + VIA_END)
    for y in (p.g2, p.g3):
        _wire(d, y, *p.outputs)

    # SAE down the centre line onto both SAE levels, the lower one a shield under the outputs
    d.pin("Metal3", "SAE", centre - HALF_WIRE, 0, centre + HALF_WIRE, h)
    for y in (p.g1, p.g4):
        _wire(d, y, *p.sae)
        d.via(rules.VIA2, centre, y)

    # HOLD STAGE, mirror images about its own centre line
    hold_left, hold_right = Side(p.hold_centre, -1), Side(p.hold_centre, 1)
    for side, nets in ((hold_left, LEFT), (hold_right, RIGHT)):
        _hold(d, p, side, nets)
    reach = p.u_hold + p.v_end + CONTACTED / 2 + rules.PSD_PACT_ENC
    d.rect(rules.PSD, p.hold_centre - reach, p.p_bot - rules.PSD_PGATE_ENC, p.hold_centre + reach, h)
    _wire(d, p.g4, p.held, hold_right.x(p.u_hold + p.pad_a) + VIA_END)
    d.pin("Metal2", "DOUT", p.held, p.g1 - HALF_WIRE, w, p.g1 + HALF_WIRE)

    # INPUTS
    # RBL from the left side; VREF down its shielded line and over to the right input contact
    d.pin("Metal2", "RBL", 0, p.y_rbl - HALF_WIRE, left.x(p.u_in_pad) + VIA_END, p.y_rbl + HALF_WIRE)
    _wire(d, p.y_rbl, right.x(p.u_in_pad) - VIA_END, p.vref + VIA_END)
    d.via(rules.VIA2, p.vref, p.y_rbl)
    d.pin("Metal3", "VREF", p.vref - HALF_WIRE, 0, p.vref + HALF_WIRE, h)

    # the shields reach VSS through an island onto the right tail's outer VSS strap
    vss = right.x(p.u_vss)
    _via(d, vss, p.y_vss)
    _wire(d, p.y_vss, vss - VIA_END, p.shields[1] + VIA_END)
    for x in p.shields:
        d.via(rules.VIA2, x, p.y_vss)
        d.pin("Metal3", "VSS", x - HALF_WIRE, 0, x + HALF_WIRE, h)

    d.boundary(w, h)
    return d
