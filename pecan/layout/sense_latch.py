from pecan import rules
from pecan.layout.bitcell import CONTACTED, EDGE_ACT, EDGE_M1, HALF, PAD, _strip, gap
from pecan.layout.drawing import Drawing, LayoutError, down, up
from pecan.params import SenseLatch

CONT_PITCH = rules.CONT_W + rules.CONT_SPACE
STRAP_END = rules.CONT_ACT_ENC - rules.M1_ENDCAP  # Metal1 strap end inside the Activ edge
VIA_SIDE = rules.VIA_W / 2 + rules.M1_VIA_ENC  # half width of Metal1 at a via
VIA_END = rules.VIA_W / 2 + rules.MN_ENDCAP  # half length of a wire at a via, along the wire
TRACK_PITCH = rules.MN_W + rules.MN_SPACE
PIN_HEIGHT = up(rules.M1_AREA / (2 * VIA_SIDE), 2 * rules.GRID)  # via pads and pins 0.21 um wide
BAR_OFFSET = VIA_SIDE + rules.M1_SPACE + VIA_SIDE  # a via bar beside a via bar

# Metal2 tracks in the well gap, bottom up
TRACKS = ("OUTP", "OUTM", "DOUT", "DOUTB")


class Plan:
    """Coordinates of one sense latch sizing. Two copies of the StrongARM half
    (input, cross-coupled pair and resets) side by side over the tail, the two
    SR NAND2 gates to their right. Rows from the bottom: VSS rail over the
    substrate tie, tail, NMOS, well gap with the Metal2 tracks, PMOS, SAE
    track, VDD rail over the n-well tie."""

    def __init__(self, cell):
        if not isinstance(cell, SenseLatch):
            raise TypeError(f"expected SenseLatch, got {type(cell).__name__}")
        self.cell = cell
        self._half()
        self._nand()
        self._columns()
        self._rows()
        self._latchup()

    # ONE STRONGARM HALF, FROM ITS T COLUMN
    def _half(self):
        c = self.cell
        self.h_t = max(CONTACTED, c.sa_in_w)
        self.h_dp = max(CONTACTED, c.sa_in_w, c.sa_n_w)
        self.h_on = max(CONTACTED, c.sa_n_w)
        self.h_dq = max(CONTACTED, c.sa_rst_w)
        self.h_v1 = max(CONTACTED, c.sa_rst_w, c.sa_p_w)
        self.h_op = max(CONTACTED, c.sa_p_w, c.sa_rst_w)
        self.h_v2 = self.h_dq

        # NMOS: T | MIN | DP | MLN | OUT
        self.in_left = up(HALF + gap(c.sa_in_w, self.h_t))
        self.x_dp = up(self.in_left + c.sa_in_l + gap(c.sa_in_w, self.h_dp) + HALF)
        self.line = up(self.x_dp + HALF + gap(c.sa_n_w, self.h_dp))
        self.x_out = up(self.line + HALF + max(c.sa_n_l + gap(c.sa_n_w, self.h_on),
                                               c.sa_p_l + gap(c.sa_p_w, self.h_op)))

        # PMOS: DP | MRS3 | VDD | MLP | OUT | MRS1 | VDD, MLP on the MLN gate line
        self.x_v1 = down(self.line - gap(c.sa_p_w, self.h_v1) - HALF)
        self.r3_left = down(self.x_v1 - HALF - gap(c.sa_rst_w, self.h_v1) - c.sa_rst_l)
        self.x_dq = down(self.r3_left - gap(c.sa_rst_w, self.h_dq) - HALF)
        self.r1_left = up(self.x_out + HALF + gap(c.sa_rst_w, self.h_op))
        self.x_v2 = up(self.r1_left + c.sa_rst_l + gap(c.sa_rst_w, self.h_v2) + HALF)

        # gate contacts sit off their lines, clear of the straps beside them
        self.pad_in = BAR_OFFSET
        self.pad_x = round(self.x_out - BAR_OFFSET, 4)
        self.pad_r3 = round(self.x_v1 - HALF - rules.M1_SPACE - VIA_SIDE, 4)
        self.pad_r1 = round(self.x_v2 - HALF - rules.M1_SPACE - VIA_SIDE, 4)
        self.poly_left = min(self.r3_left, self.pad_r3 - PAD, self.in_left, self.pad_in - PAD)
        self.poly_right = max(self.r1_left + c.sa_rst_l, self.pad_r1 + PAD)

    # ONE NAND2, FROM ITS VSS COLUMN
    def _nand(self):
        c = self.cell
        self.h_sn = max(CONTACTED, c.sr_n_w)
        self.h_sp = max(CONTACTED, c.sr_p_w)
        side = max(gap(c.sr_n_w, self.h_sn), gap(c.sr_p_w, self.h_sp))
        inner = gap(c.sr_p_w, self.h_sp)

        # NMOS: VSS | B | S | A | OUT, PMOS: VDD | B | OUT | A | VDD
        self.b_left = up(HALF + side)
        self.x_mid = up(self.b_left + c.sr_l + inner + HALF)
        self.a_left = up(self.x_mid + HALF + inner)
        self.x_end = up(self.a_left + c.sr_l + side + HALF)
        self.pad_b = round(self.x_mid - BAR_OFFSET, 4)
        self.pad_a = round(self.x_mid + BAR_OFFSET, 4)
        self.nand_poly = (min(self.b_left, self.pad_b - PAD), max(self.a_left + c.sr_l, self.pad_a + PAD))

    # COLUMNS
    def _columns(self):
        c = self.cell
        self.h_tail = max(CONTACTED, c.sa_tail_w)
        tail_gap = gap(c.sa_tail_w, self.h_tail)
        self.tail_left = HALF + tail_gap  # from the tail's T column
        self.tail_vss = round(self.tail_left + c.sa_tail_l + tail_gap + HALF, 4)

        # SAE riser between the halves
        riser = max(self.x_out + VIA_SIDE, self.x_v2 + HALF, self.pad_r1 + VIA_SIDE) + rules.M1_SPACE + VIA_SIDE
        self.riser = up(riser)
        pitch = max(
            self.riser + BAR_OFFSET,
            self.riser + VIA_SIDE + rules.M1_SPACE + HALF - self.x_dq,
            self.riser + BAR_OFFSET - self.pad_r3,
            self.x_out + CONTACTED + rules.ACT_SPACE,
            self.x_v2 - self.x_dq + CONTACTED + rules.ACT_SPACE,
            self.poly_right + rules.POLY_SPACE - self.poly_left,
            # the tail's VSS strap ends just under the right T via
            2 * (self.tail_vss + HALF + rules.M1_SPACE + VIA_SIDE),
        )
        self.pitch = up(pitch, 2 * rules.GRID)

        # left half's T column
        self.t_left = up(max(
            EDGE_ACT + CONTACTED / 2,
            rules.NWELL_PACT_ENC + CONTACTED / 2 - self.x_dq,
            EDGE_M1 + HALF - self.x_dq,
            rules.MN_SPACE / 2 + VIA_END,
            rules.POLY_SPACE / 2 - self.poly_left,
        ))
        self.t_right = round(self.t_left + self.pitch, 4)
        self.x_riser = round(self.t_left + self.riser, 4)

        # tail under the middle of the two T columns
        self.x_tail = round(self.t_left + self.pitch / 2, 4)
        self.pad_tail = round(self.x_tail + VIA_SIDE + rules.M1_SPACE + HALF + rules.M1_ENDCAP, 4)

        # NAND2 gates right of the halves
        start = max(
            self.x_out + CONTACTED + rules.ACT_SPACE,
            self.x_v2 + CONTACTED + rules.ACT_SPACE,
            self.x_out + HALF + rules.M1_SPACE + VIA_SIDE - self.pad_b,
            self.poly_right + rules.POLY_SPACE - self.nand_poly[0],
        )
        self.nand_a = up(self.t_right + start)
        step = max(
            self.x_end + CONTACTED + rules.ACT_SPACE,
            self.x_end + 2 * HALF + rules.M1_SPACE,
            self.nand_poly[1] + rules.POLY_SPACE - self.nand_poly[0],
        )
        self.nand_b = round(self.nand_a + up(step), 4)
        self.width = up(self.nand_b + self.x_end + CONTACTED / 2 + rules.NWELL_PACT_ENC)

    # ROWS
    def _rows(self):
        c = self.cell
        self.tie = (rules.PSD_TIE_ENC, rules.PSD_TIE_ENC + CONTACTED)
        self.rail_vss = self.tie[0] + CONTACTED / 2 + HALF + rules.M1_ENDCAP
        self.y_tail = up(max(
            self.tie[1] + rules.PSD_TIE_ENC + rules.PSD_NGATE_SPACE,
            self.tie[1] + rules.POLY_ACT_SPACE + rules.POLY_ENDCAP,
            self.rail_vss + rules.M1_WIDE_SPACE - STRAP_END,
        ))

        # tail gate, T bus and input gate contacts on one level under the NMOS row
        self.y_gate = up(self.y_tail + self.h_tail + max(
            rules.POLYCONT_ACT_SPACE + HALF,
            rules.POLY_ACT_SPACE + PAD,
            rules.M1_SPACE + HALF - STRAP_END,
        ))
        # the gate line ends of the NMOS row clear the tail gate pad
        self.y_n = up(self.y_gate + max(
            PAD + rules.POLY_SPACE + rules.POLY_ENDCAP,
            PIN_HEIGHT / 2 + rules.M1_SPACE - STRAP_END,
            HALF + rules.POLYCONT_ACT_SPACE,
        ))
        self.top_n = max(self.y_n + max(self.h_t, self.h_dp, self.h_on), self.y_tail + self.h_sn)
        self.y_nand = round(self.top_n - self.h_sn, 4)

        # well gap: output jogs, then four Metal2 tracks
        self.y_jog = up(self.top_n - STRAP_END + rules.M1_SPACE + HALF)
        first = up(self.y_jog + HALF + rules.M1_SPACE + VIA_END)
        self.tracks = {name: round(first + index * TRACK_PITCH, 4) for index, name in enumerate(TRACKS)}
        self.y_p = up(max(
            self.tracks["DOUTB"] + VIA_END + rules.M1_SPACE - STRAP_END,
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


def _half(d, p, t, input_pin, gate_net, out_net):
    c = p.cell
    tracks = p.tracks

    # DIFFUSION
    _strip(d, p.y_n, [
        ("contact", t, p.h_t),
        ("gate", t + p.in_left, c.sa_in_w, c.sa_in_l),
        ("contact", t + p.x_dp, p.h_dp),
        ("gate", t + p.line, c.sa_n_w, c.sa_n_l),
        ("contact", t + p.x_out, p.h_on),
    ])
    _strip(d, p.y_p, [
        ("contact", t + p.x_dq, p.h_dq),
        ("gate", t + p.r3_left, c.sa_rst_w, c.sa_rst_l),
        ("contact", t + p.x_v1, p.h_v1),
        ("gate", t + p.line, c.sa_p_w, c.sa_p_l),
        ("contact", t + p.x_out, p.h_op),
        ("gate", t + p.r1_left, c.sa_rst_w, c.sa_rst_l),
        ("contact", t + p.x_v2, p.h_v2),
    ])
    strap_t = _column(d, t, p.y_n, p.h_t)
    strap_dp = _column(d, t + p.x_dp, p.y_n, p.h_dp)
    strap_on = _column(d, t + p.x_out, p.y_n, p.h_on)
    strap_dq = _column(d, t + p.x_dq, p.y_p, p.h_dq)
    strap_v1 = _column(d, t + p.x_v1, p.y_p, p.h_v1)
    strap_op = _column(d, t + p.x_out, p.y_p, p.h_op)
    strap_v2 = _column(d, t + p.x_v2, p.y_p, p.h_v2)

    # POLY
    d.rect(rules.GATPOLY, t + p.in_left, p.y_gate, t + p.in_left + c.sa_in_l, p.y_n + c.sa_in_w + rules.POLY_ENDCAP)
    _gate_contact(d, t + p.pad_in, p.y_gate, t + p.in_left, t + p.in_left + c.sa_in_l)

    # the cross-coupled line changes from sa_n_l to sa_p_l under its contact
    y_x = tracks["OUTP"]
    d.rect(rules.GATPOLY, t + p.line, p.y_n - rules.POLY_ENDCAP, t + p.line + c.sa_n_l, y_x)
    d.rect(rules.GATPOLY, t + p.line, y_x, t + p.line + c.sa_p_l, p.y_p + c.sa_p_w + rules.POLY_ENDCAP)
    _gate_contact(d, t + p.pad_x, y_x, t + p.line, t + p.line + max(c.sa_n_l, c.sa_p_l))

    for left, pad in ((p.r3_left, p.pad_r3), (p.r1_left, p.pad_r1)):
        d.rect(rules.GATPOLY, t + left, p.y_p - rules.POLY_ENDCAP, t + left + c.sa_rst_l, p.y_sae)
        _gate_contact(d, t + pad, p.y_sae, t + left, t + left + c.sa_rst_l)
        _strap(d, t + pad, p.y_sae - PIN_HEIGHT / 2, p.y_sae + PIN_HEIGHT / 2, VIA_SIDE)
        d.via(rules.VIA1, t + pad, p.y_sae)

    # METAL1
    _strap(d, t, p.y_gate - VIA_END, strap_t[1])
    _via(d, t, p.y_gate)
    d.pin("Metal1", input_pin, t + p.pad_in - VIA_SIDE, p.y_gate - PIN_HEIGHT / 2,
          t + p.pad_in + VIA_SIDE, p.y_gate + PIN_HEIGHT / 2)

    # DP rises to the reset PMOS through a jog over the input gate
    _strap(d, t + p.x_dp, strap_dp[0], p.y_jog + HALF)
    d.rect(rules.METAL1, t + min(p.x_dq, p.x_dp) - HALF, p.y_jog - HALF, t + max(p.x_dq, p.x_dp) + HALF, p.y_jog + HALF)
    _strap(d, t + p.x_dq, p.y_jog - HALF, strap_dq[1])

    _strap(d, t + p.x_out, strap_on[0], strap_op[1])
    _via(d, t + p.x_out, tracks[out_net])
    _bar(d, t + p.pad_x, tracks["OUTP"], tracks["OUTM"])
    d.via(rules.VIA1, t + p.pad_x, tracks[gate_net])

    for x, strap in ((p.x_v1, strap_v1), (p.x_v2, strap_v2)):
        _strap(d, t + x, strap[0], p.rail_vdd)


def _nand(d, p, x0, a_net, b_net, out_net):
    c = p.cell
    tracks = p.tracks

    # DIFFUSION
    _strip(d, p.y_nand, [
        ("contact", x0, p.h_sn),
        ("gate", x0 + p.b_left, c.sr_n_w, c.sr_l),
        ("node", c.sr_n_w),
        ("gate", x0 + p.a_left, c.sr_n_w, c.sr_l),
        ("contact", x0 + p.x_end, p.h_sn),
    ])
    _strip(d, p.y_p, [
        ("contact", x0, p.h_sp),
        ("gate", x0 + p.b_left, c.sr_p_w, c.sr_l),
        ("contact", x0 + p.x_mid, p.h_sp),
        ("gate", x0 + p.a_left, c.sr_p_w, c.sr_l),
        ("contact", x0 + p.x_end, p.h_sp),
    ])
    strap_vss = _column(d, x0, p.y_nand, p.h_sn)
    strap_out = _column(d, x0 + p.x_end, p.y_nand, p.h_sn)
    strap_vdd = _column(d, x0, p.y_p, p.h_sp)
    strap_mid = _column(d, x0 + p.x_mid, p.y_p, p.h_sp)
    strap_end = _column(d, x0 + p.x_end, p.y_p, p.h_sp)

    # POLY
    for left, pad, net, low, high in ((p.b_left, p.pad_b, b_net, "DOUT", "DOUTB"),
                                      (p.a_left, p.pad_a, a_net, "OUTP", "OUTM")):
        d.rect(rules.GATPOLY, x0 + left, p.y_nand - rules.POLY_ENDCAP,
               x0 + left + c.sr_l, p.y_p + c.sr_p_w + rules.POLY_ENDCAP)
        _gate_contact(d, x0 + pad, tracks[low], x0 + left, x0 + left + c.sr_l)
        _bar(d, x0 + pad, tracks[low], tracks[high])
        d.via(rules.VIA1, x0 + pad, tracks[net])

    # METAL1
    _strap(d, x0, 0, strap_vss[1])
    _strap(d, x0 + p.x_end, strap_out[0], p.y_jog + HALF)
    d.rect(rules.METAL1, x0 + p.x_mid - HALF, p.y_jog - HALF, x0 + p.x_end + HALF, p.y_jog + HALF)
    _strap(d, x0 + p.x_mid, p.y_jog - HALF, strap_mid[1])
    _via(d, x0 + p.x_mid, tracks[out_net])
    for x, strap in ((x0, strap_vdd), (x0 + p.x_end, strap_end)):
        _strap(d, x, strap[0], p.rail_vdd)


def draw(cell):
    p = Plan(cell)
    c = cell
    d = Drawing(cell.cell)
    w, h = p.width, p.height

    # TIES AND RAILS
    d.rect(rules.PSD, 0, 0, w, p.tie[1] + rules.PSD_TIE_ENC)
    _tie(d, EDGE_ACT, w - EDGE_ACT, p.tie[0])
    d.pin("Metal1", "VSS", 0, 0, w, p.rail_vss)
    d.rect(rules.NWELL, 0, p.nwell, w, h)
    _tie(d, rules.NWELL_TIE_ENC, w - rules.NWELL_TIE_ENC, p.ntap)
    d.pin("Metal1", "VDD", 0, p.rail_vdd, w, h)

    # TAIL
    _strip(d, p.y_tail, [
        ("contact", p.x_tail, p.h_tail),
        ("gate", p.x_tail + p.tail_left, c.sa_tail_w, c.sa_tail_l),
        ("contact", p.x_tail + p.tail_vss, p.h_tail),
    ])
    strap_t = _column(d, p.x_tail, p.y_tail, p.h_tail)
    strap_vss = _column(d, p.x_tail + p.tail_vss, p.y_tail, p.h_tail)
    _strap(d, p.x_tail, strap_t[0], p.y_gate + VIA_END)
    _via(d, p.x_tail, p.y_gate)
    _strap(d, p.x_tail + p.tail_vss, 0, strap_vss[1])
    gate_left = p.x_tail + p.tail_left
    d.rect(rules.GATPOLY, gate_left, p.y_tail - rules.POLY_ENDCAP, gate_left + c.sa_tail_l, p.y_gate)
    _gate_contact(d, p.pad_tail, p.y_gate, gate_left, gate_left + c.sa_tail_l)

    # STRONGARM HALVES, the right one a copy of the left
    _half(d, p, p.t_left, "RBL", "OUTP", "OUTM")
    _half(d, p, p.t_right, "VREF", "OUTM", "OUTP")

    # T bus joins both input sources to the tail drain
    d.rect(rules.METAL2, p.t_left - VIA_END, p.y_gate - rules.MN_W / 2, p.t_right + VIA_END, p.y_gate + rules.MN_W / 2)

    # SAE from the tail gate up the riser to the reset gates
    d.rect(rules.METAL1, p.pad_tail - HALF - rules.M1_ENDCAP, p.y_gate - HALF, p.x_riser + HALF, p.y_gate + HALF)
    _strap(d, p.x_riser, p.y_gate - HALF, p.y_sae)
    _via(d, p.x_riser, p.y_sae)
    d.pin("Metal2", "SAE", p.t_left + p.pad_r3 - VIA_END, p.y_sae - rules.MN_W / 2,
          p.t_right + p.pad_r1 + VIA_END, p.y_sae + rules.MN_W / 2)

    # SR LATCH
    _nand(d, p, p.nand_a, "OUTM", "DOUTB", "DOUT")
    _nand(d, p, p.nand_b, "OUTP", "DOUT", "DOUTB")

    # both cross-couple tracks and both latch tracks span the same length
    for name in ("OUTP", "OUTM"):
        y = p.tracks[name]
        d.rect(rules.METAL2, p.t_left + p.pad_x - VIA_END, y - rules.MN_W / 2,
               p.nand_b + p.pad_a + VIA_END, y + rules.MN_W / 2)
    for name in ("DOUT", "DOUTB"):
        y = p.tracks[name]
        box = (p.nand_a + p.pad_b - VIA_END, y - rules.MN_W / 2, p.nand_b + p.x_mid + VIA_END, y + rules.MN_W / 2)
        if name == "DOUT":
            d.pin("Metal2", "DOUT", *box)
        else:
            d.rect(rules.METAL2, *box)

    # PMOS IMPLANT
    left = p.t_left + p.x_dq - CONTACTED / 2 - rules.PSD_PACT_ENC
    right = p.nand_b + p.x_end + CONTACTED / 2 + rules.PSD_PACT_ENC
    d.rect(rules.PSD, left, p.y_p - rules.PSD_PGATE_ENC, right, p.psd_top)

    d.boundary(w, h)
    return d


def _tie(drawing, left, right, bottom):
    drawing.rect(rules.ACTIV, left, bottom, right, bottom + CONTACTED)
    span = right - left - CONTACTED
    count = 1 + int(span / CONT_PITCH + 1e-6)
    pitch = down(span / (count - 1)) if count > 1 else 0.0
    first = left + CONTACTED / 2 + down((span - (count - 1) * pitch) / 2)
    for index in range(count):
        drawing.contact(first + index * pitch, bottom + CONTACTED / 2)
