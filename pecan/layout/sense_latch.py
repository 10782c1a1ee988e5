from pecan import rules
from pecan.layout.bitcell import CONTACTED, EDGE_ACT, HALF, PAD, _strip, gap
from pecan.layout.drawing import Drawing, LayoutError, down, up
from pecan.params import SenseLatch

CONT_PITCH = rules.CONT_W + rules.CONT_SPACE
STRAP_END = rules.CONT_ACT_ENC - rules.M1_ENDCAP  # Metal1 strap end inside the Activ edge
VIA_SIDE = rules.VIA_W / 2 + rules.M1_VIA_ENC  # half width of Metal1 at a via
VIA_END = rules.VIA_W / 2 + rules.MN_ENDCAP  # half length of a wire at a via, along the wire
CAP = HALF + rules.M1_ENDCAP  # Metal1 beyond a contact at the end of a wire
TRACK_PITCH = rules.MN_W + rules.MN_SPACE
PIN_HEIGHT = up(rules.M1_AREA / (2 * VIA_SIDE), 2 * rules.GRID)  # via pads and pins 0.21 um wide
BAR_OFFSET = VIA_SIDE + rules.M1_SPACE + VIA_SIDE  # a via bar beside a via bar
WIRE_OFFSET = HALF + rules.M1_SPACE + VIA_SIDE  # a via bar beside a plain strap

# Metal2 tracks in the well gap, bottom up. Each latch output runs between the
# other output and a held bit, so both outputs see the same kind of neighbour.
TRACKS = ("DOUT", "OUTP", "OUTM", "DOUTB")

# nets of the two mirrored halves: input, own output, cross-coupled gate,
# the NOR2's far input and its output (the inverter outputs, SET at the left and
# RESET at the right, stay inside their half)
LEFT = ("RBL", "OUTM", "OUTP", "DOUT", "DOUTB")
RIGHT = ("VREF", "OUTP", "OUTM", "DOUTB", "DOUT")


class Side:
    """One half of the cell, with places u given outward from the centre line."""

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
    """Coordinates of one sense latch sizing, mirrored about the centre line.
    From the centre outward each half holds its StrongARM half (output,
    cross-coupled pair, internal node, input, T) and then its hold stage, an
    output inverter and one NOR2 on a shared rail column. The tail and the SAE
    riser sit on the centre line. Rows from the bottom: VSS rail over the
    substrate tie, tail, NMOS, well gap with the Metal2 tracks, PMOS, SAE
    track, VDD rail over the n-well tie."""

    def __init__(self, cell):
        if not isinstance(cell, SenseLatch):
            raise TypeError(f"expected SenseLatch, got {type(cell).__name__}")
        self.cell = cell
        self._half()
        self._hold()
        self._columns()
        self._rows()
        self._latchup()

    # STRONGARM HALF, OUTWARD FROM THE CENTRE LINE
    def _half(self):
        c = self.cell
        self.h_t = max(CONTACTED, c.sa_in_w)
        self.h_dp = max(CONTACTED, c.sa_in_w, c.sa_n_w)
        self.h_on = max(CONTACTED, c.sa_n_w)
        self.h_dq = max(CONTACTED, c.sa_rst_w)
        self.h_v1 = max(CONTACTED, c.sa_rst_w, c.sa_p_w)
        self.h_op = max(CONTACTED, c.sa_p_w, c.sa_rst_w)
        self.h_v2 = self.h_dq
        widest = max(c.sa_n_l, c.sa_p_l)

        # PMOS: VDD | MRS1 | OUT | MLP | VDD | MRS3 | DP, the SAE riser between the two inner VDD straps
        self.u_v2 = up(max(WIRE_OFFSET, (CONTACTED + rules.ACT_SPACE) / 2))
        self.r1 = up(self.u_v2 + HALF + gap(c.sa_rst_w, self.h_v2))
        self.pad_r1 = up(self.u_v2 + WIRE_OFFSET)
        self.u_out = up(max(
            self.r1 + c.sa_rst_l + gap(c.sa_rst_w, self.h_op) + HALF,
            WIRE_OFFSET,
        ))

        # NMOS: OUT | MLN | DP | MIN | T, MLP on the MLN gate line
        self.line = up(max(
            self.u_out + HALF + max(gap(c.sa_n_w, self.h_on), gap(c.sa_p_w, self.h_op)),
            max(self.pad_r1 + PAD, self.r1 + c.sa_rst_l) + rules.POLY_SPACE,
        ))
        self.u_dp = up(self.line + c.sa_n_l + gap(c.sa_n_w, self.h_dp) + HALF)
        self.u_in = up(self.u_dp + HALF + gap(c.sa_in_w, self.h_dp))
        self.u_t = up(self.u_in + c.sa_in_l + gap(c.sa_in_w, self.h_t) + HALF)
        self.u_v1 = up(self.line + c.sa_p_l + gap(c.sa_p_w, self.h_v1) + HALF)
        self.r3 = up(self.u_v1 + HALF + gap(c.sa_rst_w, self.h_v1))
        self.u_dq = up(self.r3 + c.sa_rst_l + gap(c.sa_rst_w, self.h_dq) + HALF)

        # gate contacts sit off their lines, clear of the straps beside them
        self.pad_in = round(self.u_t - BAR_OFFSET, 4)
        self.pad_x = round(self.u_out + BAR_OFFSET, 4)
        self.pad_r3 = up(self.u_v1 + WIRE_OFFSET)
        self.core_act = max(self.u_t, self.u_dq) + CONTACTED / 2
        self.core_poly = max(self.u_in + c.sa_in_l, self.pad_in + PAD, self.line + widest, self.pad_x + PAD,
                             self.r3 + c.sa_rst_l, self.pad_r3 + PAD)

    # HOLD STAGE, PLACES v OUTWARD FROM THE INVERTER OUTPUT COLUMN
    def _hold(self):
        c = self.cell
        self.h_sn = max(CONTACTED, c.sr_n_w)
        self.h_sp = max(CONTACTED, c.sr_p_w)
        side = max(gap(c.sr_n_w, self.h_sn), gap(c.sr_p_w, self.h_sp))
        length = c.sr_l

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
        c = self.cell
        self.u_h = up(max(
            self.core_act + rules.ACT_SPACE + CONTACTED / 2,
            self.core_poly + rules.POLY_SPACE - self.v_inv,
            self.pad_r3 + WIRE_OFFSET - self.v_rail,
        ))
        self.core = max(self.core_act, self.core_poly)  # half width of the StrongARM core
        half = up(self.u_h + self.v_end + CONTACTED / 2 + rules.NWELL_PACT_ENC)
        self.centre = half
        self.width = round(2 * half, 4)

        # tail gate on the centre line, T at the left
        self.h_tail = max(CONTACTED, c.sa_tail_w)
        tail_gap = gap(c.sa_tail_w, self.h_tail)
        # a length of an odd number of grid steps leaves the gate half a step left of the line
        self.tail_left = down(self.centre - c.sa_tail_l / 2)
        self.x_tail_t = round(self.tail_left - tail_gap - HALF, 4)
        self.x_tail_vss = round(self.tail_left + c.sa_tail_l + tail_gap + HALF, 4)

    # ROWS
    def _rows(self):
        self.tie = (rules.PSD_TIE_ENC, rules.PSD_TIE_ENC + CONTACTED)
        self.rail_vss = self.tie[0] + CONTACTED / 2 + HALF + rules.M1_ENDCAP
        self.y_tail = up(max(
            self.tie[1] + rules.PSD_TIE_ENC + rules.PSD_NGATE_SPACE,
            self.tie[1] + rules.POLY_ACT_SPACE + rules.POLY_ENDCAP,
            self.rail_vss + rules.M1_WIDE_SPACE - STRAP_END,
        ))
        tail_top = self.y_tail + self.h_tail
        self.y_bus = round(tail_top - STRAP_END - VIA_END, 4)  # T bus at the top of the tail's T strap

        # tail gate contact and input gate contacts on one level under the NMOS row
        self.y_gate = up(tail_top + max(
            rules.POLYCONT_ACT_SPACE + HALF,
            rules.POLY_ACT_SPACE + PAD,
            rules.M1_SPACE + CAP - STRAP_END,
        ))
        # the gate line ends of the NMOS row clear the tail gate pad
        self.y_n = up(self.y_gate + max(
            PAD + rules.POLY_SPACE + rules.POLY_ENDCAP,
            PIN_HEIGHT / 2 + rules.M1_SPACE - STRAP_END,
            HALF + rules.POLYCONT_ACT_SPACE,
        ))
        self.top_n = max(self.y_n + max(self.h_t, self.h_dp, self.h_on), self.y_tail + self.h_sn)
        self.y_hold = round(self.top_n - self.h_sn, 4)

        # well gap: jogs and the B contacts, then four Metal2 tracks
        self.y_jog = up(self.top_n - STRAP_END + rules.M1_SPACE + HALF)
        first = up(self.y_jog + HALF + rules.M1_SPACE + VIA_END)
        self.tracks = {name: round(first + index * TRACK_PITCH, 4) for index, name in enumerate(TRACKS)}
        self.y_p = up(max(
            self.tracks[TRACKS[-1]] + VIA_END + rules.M1_SPACE - STRAP_END,
            self.top_n + rules.NWELL_NACT_SPACE + rules.NWELL_PACT_ENC,
        ))
        self.nwell = round(self.y_p - rules.NWELL_PACT_ENC, 4)
        self.top_p = self.y_p + max(self.h_dq, self.h_v1, self.h_op, self.h_v2, self.h_sp)

        # SAE contacts over the PMOS row, then the n-well tie under the VDD rail
        self.y_sae = up(self.top_p + max(
            rules.POLYCONT_ACT_SPACE + HALF,
            rules.POLY_ACT_SPACE + PAD,
            rules.M1_SPACE + PIN_HEIGHT / 2 - STRAP_END,
        ))
        self.psd_top = self.top_p + rules.PSD_PGATE_ENC
        self.ntap = up(max(
            self.psd_top + rules.PSD_NACT_SPACE,
            self.y_sae + PAD + rules.POLY_ACT_SPACE,
            self.y_sae + HALF + rules.POLYCONT_ACT_SPACE,
            self.y_sae + PIN_HEIGHT / 2 + rules.M1_WIDE_SPACE - STRAP_END,
        ))
        self.rail_vdd = round(self.ntap + STRAP_END, 4)
        self.height = up(self.ntap + CONTACTED + rules.NWELL_TIE_ENC)

    def _latchup(self):
        reach = self.top_n - self.tie[1]
        if reach > rules.LATCHUP_TIE_UM + 1e-9:
            raise LayoutError(f"LU.b: NMOS Activ reaches {reach:.3f} um from the substrate tie, "
                              f"over {rules.LATCHUP_TIE_UM:g} um")
        reach = self.ntap - self.y_p
        if reach > rules.LATCHUP_TIE_UM + 1e-9:
            raise LayoutError(f"LU.a: PMOS Activ reaches {reach:.3f} um from the n-well tie, "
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
    return round(first - HALF - rules.M1_ENDCAP, 4), round(last + HALF + rules.M1_ENDCAP, 4)


def _strap(drawing, x, bottom, top, half=HALF):
    drawing.rect(rules.METAL1, x - half, bottom, x + half, top)


def _via(drawing, x, y):
    drawing.rect(rules.METAL1, x - VIA_SIDE, y - VIA_END, x + VIA_SIDE, y + VIA_END)
    drawing.via(rules.VIA1, x, y)


def _gate_contact(drawing, x, y, left, right):
    # the pad widens to reach the gate line when it sits off the line
    drawing.rect(rules.GATPOLY, min(x - PAD, left), y - PAD, max(x + PAD, right), y + PAD)
    drawing.contact(x, y)


def _bar(drawing, x, bottom, top):
    drawing.rect(rules.METAL1, x - VIA_SIDE, bottom - VIA_END, x + VIA_SIDE, top + VIA_END)


def _half(d, p, side, nets):
    c = p.cell
    x = side.x
    tracks = p.tracks
    input_pin, own, other = nets[:3]

    # DIFFUSION
    side.strip(d, p.y_n, [
        ("contact", p.u_out, p.h_on),
        ("gate", p.line, c.sa_n_w, c.sa_n_l),
        ("contact", p.u_dp, p.h_dp),
        ("gate", p.u_in, c.sa_in_w, c.sa_in_l),
        ("contact", p.u_t, p.h_t),
    ])
    side.strip(d, p.y_p, [
        ("contact", p.u_v2, p.h_v2),
        ("gate", p.r1, c.sa_rst_w, c.sa_rst_l),
        ("contact", p.u_out, p.h_op),
        ("gate", p.line, c.sa_p_w, c.sa_p_l),
        ("contact", p.u_v1, p.h_v1),
        ("gate", p.r3, c.sa_rst_w, c.sa_rst_l),
        ("contact", p.u_dq, p.h_dq),
    ])
    strap_t = _column(d, x(p.u_t), p.y_n, p.h_t)
    strap_dp = _column(d, x(p.u_dp), p.y_n, p.h_dp)
    strap_on = _column(d, x(p.u_out), p.y_n, p.h_on)
    strap_dq = _column(d, x(p.u_dq), p.y_p, p.h_dq)
    strap_v1 = _column(d, x(p.u_v1), p.y_p, p.h_v1)
    strap_op = _column(d, x(p.u_out), p.y_p, p.h_op)
    strap_v2 = _column(d, x(p.u_v2), p.y_p, p.h_v2)

    # POLY
    left, right = side.span(p.u_in, p.u_in + c.sa_in_l)
    d.rect(rules.GATPOLY, left, p.y_gate, right, p.y_n + c.sa_in_w + rules.POLY_ENDCAP)
    _gate_contact(d, x(p.pad_in), p.y_gate, left, right)

    # the cross-coupled line changes from sa_n_l to sa_p_l under its contact
    y_x = tracks["OUTP"]
    left, right = side.span(p.line, p.line + c.sa_n_l)
    d.rect(rules.GATPOLY, left, p.y_n - rules.POLY_ENDCAP, right, y_x)
    left, right = side.span(p.line, p.line + c.sa_p_l)
    d.rect(rules.GATPOLY, left, y_x, right, p.y_p + c.sa_p_w + rules.POLY_ENDCAP)
    _gate_contact(d, x(p.pad_x), y_x, *side.span(p.line, p.line + max(c.sa_n_l, c.sa_p_l)))

    for inner, pad in ((p.r3, p.pad_r3), (p.r1, p.pad_r1)):
        left, right = side.span(inner, inner + c.sa_rst_l)
        d.rect(rules.GATPOLY, left, p.y_p - rules.POLY_ENDCAP, right, p.y_sae)
        _gate_contact(d, x(pad), p.y_sae, left, right)
        _strap(d, x(pad), p.y_sae - PIN_HEIGHT / 2, p.y_sae + PIN_HEIGHT / 2, VIA_SIDE)
        d.via(rules.VIA1, x(pad), p.y_sae)

    # METAL1
    _strap(d, x(p.u_t), p.y_bus - VIA_END, strap_t[1])
    _via(d, x(p.u_t), p.y_bus)
    d.pin("Metal1", input_pin, x(p.pad_in) - VIA_SIDE, p.y_gate - PIN_HEIGHT / 2,
          x(p.pad_in) + VIA_SIDE, p.y_gate + PIN_HEIGHT / 2)

    # the internal node rises to its reset PMOS through a jog over the input gate
    _strap(d, x(p.u_dp), strap_dp[0], p.y_jog + HALF)
    left, right = side.span(min(p.u_dq, p.u_dp), max(p.u_dq, p.u_dp))
    d.rect(rules.METAL1, left - HALF, p.y_jog - HALF, right + HALF, p.y_jog + HALF)
    _strap(d, x(p.u_dq), p.y_jog - HALF, strap_dq[1])

    _strap(d, x(p.u_out), strap_on[0], strap_op[1])
    _via(d, x(p.u_out), tracks[own])
    _bar(d, x(p.pad_x), tracks["OUTP"], tracks["OUTM"])
    d.via(rules.VIA1, x(p.pad_x), tracks[other])

    for u, strap in ((p.u_v1, strap_v1), (p.u_v2, strap_v2)):
        _strap(d, x(u), strap[0], p.rail_vdd)


def _hold(d, p, side, nets):
    c = p.cell
    tracks = p.tracks
    _, own, _, far, held = nets

    def x(v):
        return side.x(p.u_h + v)

    def gate(v):
        return side.span(p.u_h + v, p.u_h + v + c.sr_l)

    # DIFFUSION
    side.strip(d, p.y_hold, [
        ("contact", p.u_h, p.h_sn),
        ("gate", p.u_h + p.v_inv, c.sr_n_w, c.sr_l),
        ("contact", p.u_h + p.v_rail, p.h_sn),
        ("gate", p.u_h + p.v_b, c.sr_n_w, c.sr_l),
        ("contact", p.u_h + p.v_mid, p.h_sn),
        ("gate", p.u_h + p.v_a, c.sr_n_w, c.sr_l),
        ("contact", p.u_h + p.v_end, p.h_sn),
    ])
    side.strip(d, p.y_p, [
        ("contact", p.u_h, p.h_sp),
        ("gate", p.u_h + p.v_inv, c.sr_p_w, c.sr_l),
        ("contact", p.u_h + p.v_rail, p.h_sp),
        ("gate", p.u_h + p.v_b, c.sr_p_w, c.sr_l),
        ("node", c.sr_p_w),
        ("gate", p.u_h + p.v_a, c.sr_p_w, c.sr_l),
        ("contact", p.u_h + p.v_end, p.h_sp),
    ])
    strap_out_n = _column(d, x(0), p.y_hold, p.h_sn)
    strap_vss = _column(d, x(p.v_rail), p.y_hold, p.h_sn)
    strap_mid = _column(d, x(p.v_mid), p.y_hold, p.h_sn)
    strap_end_n = _column(d, x(p.v_end), p.y_hold, p.h_sn)
    strap_out_p = _column(d, x(0), p.y_p, p.h_sp)
    strap_vdd = _column(d, x(p.v_rail), p.y_p, p.h_sp)
    strap_end_p = _column(d, x(p.v_end), p.y_p, p.h_sp)

    # POLY
    for v in (p.v_inv, p.v_b, p.v_a):
        left, right = gate(v)
        d.rect(rules.GATPOLY, left, p.y_hold - rules.POLY_ENDCAP, right, p.y_p + c.sr_p_w + rules.POLY_ENDCAP)
    _gate_contact(d, x(p.pad_inv), tracks["OUTP"], *gate(p.v_inv))
    _gate_contact(d, x(p.pad_b), p.y_jog, *gate(p.v_b))
    _gate_contact(d, x(p.pad_a), tracks[TRACKS[0]], *gate(p.v_a))

    # METAL1
    # inverter output, up through the well gap and over to the B gate
    _strap(d, x(0), strap_out_n[0], strap_out_p[1])
    left, right = side.span(p.u_h, p.u_h + p.pad_b + CAP)
    d.rect(rules.METAL1, left, p.y_jog - HALF, right, p.y_jog + HALF)
    _bar(d, x(p.pad_inv), tracks["OUTP"], tracks["OUTM"])
    d.via(rules.VIA1, x(p.pad_inv), tracks[own])

    # NOR2 output from the middle NMOS contact to the outer PMOS contact
    _strap(d, x(p.v_mid), strap_mid[0], p.y_jog + HALF)
    left, right = side.span(p.u_h + p.v_mid, p.u_h + p.v_end)
    d.rect(rules.METAL1, left - HALF, p.y_jog - HALF, right + HALF, p.y_jog + HALF)
    _strap(d, x(p.v_end), p.y_jog - HALF, strap_end_p[1])
    _via(d, x(p.v_end), tracks[held])
    _bar(d, x(p.pad_a), tracks[TRACKS[0]], tracks[TRACKS[-1]])
    d.via(rules.VIA1, x(p.pad_a), tracks[far])

    _strap(d, x(p.v_rail), 0, strap_vss[1])
    _strap(d, x(p.v_end), 0, strap_end_n[1])
    _strap(d, x(p.v_rail), strap_vdd[0], p.rail_vdd)


def draw(cell, strip=None):
    p = Plan(cell)
    c = cell
    d = Drawing(cell.cell)
    w, h = p.width, p.height
    left, right = Side(p.centre, -1), Side(p.centre, 1)

    # TIES AND RAILS
    d.rect(rules.PSD, 0, 0, w, p.tie[1] + rules.PSD_TIE_ENC)
    _tie(d, EDGE_ACT, w - EDGE_ACT, p.tie[0])
    d.pin("Metal1", "VSS", 0, 0, w, p.rail_vss)
    d.rect(rules.NWELL, 0, p.nwell, w, h)
    _tie(d, rules.NWELL_TIE_ENC, w - rules.NWELL_TIE_ENC, p.ntap)
    d.pin("Metal1", "VDD", 0, p.rail_vdd, w, h)

    # TAIL
    _strip(d, p.y_tail, [
        ("contact", p.x_tail_t, p.h_tail),
        ("gate", p.tail_left, c.sa_tail_w, c.sa_tail_l),
        ("contact", p.x_tail_vss, p.h_tail),
    ])
    strap_t = _column(d, p.x_tail_t, p.y_tail, p.h_tail)
    strap_vss = _column(d, p.x_tail_vss, p.y_tail, p.h_tail)
    _strap(d, p.x_tail_t, *strap_t)
    _via(d, p.x_tail_t, p.y_bus)
    _strap(d, p.x_tail_vss, 0, strap_vss[1])
    gate_right = p.tail_left + c.sa_tail_l
    d.rect(rules.GATPOLY, p.tail_left, p.y_tail - rules.POLY_ENDCAP, gate_right, p.y_gate)
    _gate_contact(d, p.centre, p.y_gate, p.tail_left, gate_right)

    # HALVES, mirror images but for the vias onto the tracks
    for side, nets in ((left, LEFT), (right, RIGHT)):
        _half(d, p, side, nets)
        _hold(d, p, side, nets)

    # T bus joins both input sources to the tail drain
    d.rect(rules.METAL2, left.x(p.u_t) - VIA_END, p.y_bus - rules.MN_W / 2,
           right.x(p.u_t) + VIA_END, p.y_bus + rules.MN_W / 2)

    # SAE from the tail gate up the centre line to the reset gates
    _strap(d, p.centre, p.y_gate - CAP, p.y_sae)
    _via(d, p.centre, p.y_sae)
    d.pin("Metal2", "SAE", left.x(p.pad_r3) - VIA_END, p.y_sae - rules.MN_W / 2,
          right.x(p.pad_r3) + VIA_END, p.y_sae + rules.MN_W / 2)

    # TRACKS
    # each output runs from its own inverter to the far cross-coupled gate, and each held
    # bit from the NOR2 that drives it to the input of the other
    for name, side, far in (("OUTM", left, right), ("OUTP", right, left)):
        d.rect(rules.METAL2, *_track(p.tracks[name], side.x(p.u_h + p.pad_inv), far.x(p.pad_x)))
    for name, side, far in (("DOUT", left, right), ("DOUTB", right, left)):
        box = _track(p.tracks[name], side.x(p.u_h + p.pad_a), far.x(p.u_h + p.v_end))
        if name == "DOUT":
            d.pin("Metal2", "DOUT", *box)
        else:
            d.rect(rules.METAL2, *box)

    # PMOS IMPLANT
    reach = p.u_h + p.v_end + CONTACTED / 2 + rules.PSD_PACT_ENC
    d.rect(rules.PSD, left.x(reach), p.y_p - rules.PSD_PGATE_ENC, right.x(reach), p.psd_top)

    d.boundary(w, h)
    return d


def _track(y, x0, x1):
    return min(x0, x1) - VIA_END, y - rules.MN_W / 2, max(x0, x1) + VIA_END, y + rules.MN_W / 2


def _tie(drawing, left, right, bottom):
    drawing.rect(rules.ACTIV, left, bottom, right, bottom + CONTACTED)
    span = right - left - CONTACTED
    count = 1 + int(span / CONT_PITCH + 1e-6)
    pitch = down(span / (count - 1)) if count > 1 else 0.0
    first = left + CONTACTED / 2 + down((span - (count - 1) * pitch) / 2)
    for index in range(count):
        drawing.contact(first + index * pitch, bottom + CONTACTED / 2)
