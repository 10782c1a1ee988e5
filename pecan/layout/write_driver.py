from pecan import rules
from pecan.layout.bitcell import CONTACTED, HALF, LANDING, PAD, gap
from pecan.layout.drawing import Drawing, LayoutError, up
from pecan.params import WriteDriver

PSD_NTIE_SPACE = 0.03  # pSD.d1, to N+ Activ in NWell
CONT_PSD_SPACE = 0.09  # Cnt.g1, pSD to Cont on N+ Activ
CONT_PSD_ENC = 0.09  # Cnt.g2, pSD over Cont on P+ Activ

EDGE = rules.NWELL_PACT_ENC  # p+ Activ stays inside the cell's own NWell
RAIL = rules.M1_W
BAR = HALF + rules.M1_ENDCAP  # half height of the Metal1 bar over a gate contact
BAR_LENGTH = up(rules.M1_AREA / (2 * BAR) + rules.GRID)
VIA_SHIFT = round(BAR_LENGTH - HALF - rules.VIA_W / 2 - rules.MN_ENDCAP, 4)  # Via1 beside its gate contact
BELOW = rules.POLYCONT_ACT_SPACE + HALF  # gate contact centre from Activ
CUT = 2 * rules.POLY_ENDCAP + rules.POLY_SPACE  # Activ to Activ where a gate line is cut
TRACK = rules.MN_W + rules.MN_SPACE  # centre spacing of Metal2 lines
ISLAND = up(rules.MN_AREA / rules.MN_W + rules.GRID)
VIA_END = rules.VIA_W / 2 + rules.MN_ENDCAP
TIE_CONTACTS = 2


def _height(w):
    return max(CONTACTED, w)


def _gap(w):
    return gap(w, _height(w))


class Plan:
    """Coordinates of one write driver sizing. Strips from the bottom: RBL precharge,
    WBL and WBLB pull-ups, inverter PMOS, well gap, inverter NMOS, WBLB and WBL
    pull-downs. Output contacts sit in the left lane, rail contacts in the right lane."""

    def __init__(self, cell):
        if not isinstance(cell, WriteDriver):
            raise TypeError(f"expected WriteDriver, got {type(cell).__name__}")
        self.cell = cell
        self._columns()
        self._rows()
        self._latchup()

    # COLUMNS
    def _columns(self):
        c = self.cell
        self.x_out = up(EDGE + CONTACTED / 2)
        self.x_a = up(self.x_out + HALF + max(_gap(w) for w in (c.pre_w, c.wpu_w, c.wd_w)))

        # WE passes left of the inverter, whose DINB contact sits between the gate lines
        we_l = max(c.wpu_l, c.wd_l)
        self.x_dinb = up(self.x_a + we_l + rules.POLY_ACT_SPACE + CONTACTED / 2)
        a_l = max(c.pre_l, we_l)
        b_short = min(c.pre_l, c.wpu_l, c.inv_l, c.wd_l)

        # gate contacts on WE and PREB keep their Metal1 clear of the output landings
        self.pad_preb = self._pad_a(c.pre_l)
        self.pad_we = self._pad_a(c.wpu_l)
        self.x_b = up(max(
            self.x_dinb + HALF + max(_gap(c.inv_p_w), _gap(c.inv_n_w)),
            self.x_a + a_l + rules.POLY_SPACE + 2 * PAD - b_short,
            max(self.pad_preb, self.pad_we) + PAD + rules.POLY_SPACE,
        ))

        devices = [(c.pre_w, c.pre_l), (c.wpu_w, c.wpu_l), (c.inv_p_w, c.inv_l), (c.inv_n_w, c.inv_l),
                   (c.wd_w, c.wd_l)]
        b_l = max(length for _, length in devices)
        self.x_rail = up(max(
            self.x_b + max(length + _gap(w) for w, length in devices) + HALF,
            self.x_b + b_l - PAD + HALF + rules.M1_SPACE + HALF,
        ))
        self.width = up(self.x_rail + CONTACTED / 2 + EDGE)

        # gate contacts on the right line, shifted left to clear the rail
        self.pad_sleep = up(self.x_b + max(c.pre_l, c.wpu_l) - PAD)
        self.pad_din = up(self.x_b + c.inv_l - PAD)
        self.pad_dinb = up(self.x_b + c.wd_l - PAD)

        # bitlines on Metal3: WBL, RBL, WBLB from the left
        self.x_wbl = self.x_out
        self.x_wblb = self.x_rail
        self.x_rbl = up((self.x_out + self.x_rail) / 2)

    def _pad_a(self, length):
        return up(max(self.x_a + length / 2, self.x_out + CONTACTED / 2 + rules.M1_SPACE + HALF))

    # ROWS
    def _rows(self):
        c = self.cell

        # n-well tie over the VDD rail, PREB contact above it
        self.ntie = rules.NWELL_TIE_ENC
        self.y_ntie = self.ntie + CONTACTED / 2
        ntie_top = self.ntie + CONTACTED
        self.psd_bottom = up(max(ntie_top + PSD_NTIE_SPACE, self.y_ntie + HALF + CONT_PSD_SPACE))
        self.y_preb = up(max(ntie_top + BELOW, self.y_ntie + BAR + rules.M1_SPACE + BAR))

        # pull-ups, with SLEEP and WE contacted between them
        self.pre = up(max(
            self.psd_bottom + rules.PSD_PGATE_ENC,
            self.y_preb + BELOW,
            self.y_preb + TRACK - CONTACTED / 2,
        ))
        pre_top = self.pre + _height(c.pre_w)
        self.y_sleep = up(max(pre_top + BELOW, self.pre + CONTACTED / 2 + TRACK))
        self.wpu1 = up(max(pre_top + CUT, self.y_sleep + BELOW, self.y_sleep + TRACK - CONTACTED / 2))
        wpu1_top = self.wpu1 + _height(c.wpu_w)
        self.y_we = up(max(wpu1_top + BELOW, self.wpu1 + CONTACTED / 2 + TRACK))
        self.wpu2 = up(max(wpu1_top + rules.ACT_SPACE, self.y_we + BELOW, self.y_we + TRACK - CONTACTED / 2))
        wpu2_top = self.wpu2 + _height(c.wpu_w)

        # DIN is contacted at its own line end, above the end of SLEEP
        self.y_din = up(max(
            wpu2_top + rules.POLY_ENDCAP + rules.POLY_SPACE + PAD,
            self.wpu2 + CONTACTED / 2 + TRACK,
        ))
        self.invp = up(max(self.y_din + BELOW, self.y_din + BAR + rules.M1_SPACE + BAR - CONTACTED / 2))
        invp_top = self.invp + _height(c.inv_p_w)

        # WELLS
        self.nwell_top = invp_top + rules.NWELL_PACT_ENC
        self.psd_top = invp_top + max(rules.PSD_PGATE_ENC, rules.PSD_PACT_ENC)
        self.invn = up(max(
            self.nwell_top + rules.NWELL_NACT_SPACE,
            self.psd_top + max(rules.PSD_NGATE_SPACE, rules.PSD_NACT_SPACE),
        ))
        invn_top = self.invn + _height(c.inv_n_w)

        # pull-downs, where a DIN line that steps in width ends its wide part clear of the next Activ
        din_step = rules.ACT_SPACE
        if abs(c.inv_l - c.wd_l) > 1e-9:
            din_step = max(din_step, rules.POLY_ENDCAP + rules.POLY_ACT_SPACE)
        self.wn2 = up(invn_top + din_step)
        self.din_step = up(invn_top + rules.POLY_ENDCAP) if c.inv_l > c.wd_l else self.wn2 - rules.POLY_ENDCAP
        wn2_top = self.wn2 + _height(c.wd_w)
        self.wn1 = up(max(wn2_top + CUT, self.wn2 + TRACK))
        wn1_top = self.wn1 + _height(c.wd_w)

        # DINB contact above the last strip, substrate tie under the VSS rail
        self.y_dinb = up(wn1_top + BELOW)
        self.psd_tie_enc = max(rules.PSD_TIE_ENC, CONT_PSD_ENC - rules.CONT_ACT_ENC)
        self.ptie = up(max(
            self.y_dinb + BELOW,
            wn1_top + max(rules.PSD_NGATE_SPACE, rules.PSD_NACT_SPACE) + self.psd_tie_enc,
            self.y_dinb + BAR + rules.M1_SPACE + BAR - CONTACTED / 2,
        ))
        self.y_ptie = self.ptie + CONTACTED / 2
        self.height = up(max(
            self.ptie + CONTACTED + max(self.psd_tie_enc, rules.ACT_SPACE / 2),
            self.y_ptie + BAR,
        ))

        self.strips = {
            "pre": (self.pre, c.pre_w),
            "wpu1": (self.wpu1, c.wpu_w),
            "wpu2": (self.wpu2, c.wpu_w),
            "invp": (self.invp, c.inv_p_w),
            "invn": (self.invn, c.inv_n_w),
            "wn2": (self.wn2, c.wd_w),
            "wn1": (self.wn1, c.wd_w),
        }

    def _latchup(self):
        far_p = self.invp + _height(self.cell.inv_p_w) - (self.ntie + CONTACTED)
        if far_p > rules.LATCHUP_TIE_UM + 1e-9:
            raise LayoutError(f"LU.a: the inverter PMOS lies {far_p:.3f} um from the n-well tie, "
                              f"over {rules.LATCHUP_TIE_UM:g} um")
        far_n = self.ptie - (self.invn + _height(self.cell.inv_n_w))
        if far_n > rules.LATCHUP_TIE_UM + 1e-9:
            raise LayoutError(f"LU.b: the inverter NMOS lies {far_n:.3f} um from the substrate tie, "
                              f"over {rules.LATCHUP_TIE_UM:g} um")

    def contact_y(self, strip):
        return self.strips[strip][0] + CONTACTED / 2

    def top(self, strip):
        bottom, w = self.strips[strip]
        return bottom + _height(w)


def _strip(drawing, bottom, items):
    """One diffusion strip of equal gates, bottom aligned. items run left to right:
    ("contact", x) or ("gate", left edge, W, L) or ("node",) between two gates."""
    w = items[1][2]  # every strip has a gate second
    height = _height(w)
    step = rules.POLY_ACT_SPACE if w < height - 1e-9 else 0.0
    gates = {index: item for index, item in enumerate(items) if item[0] == "gate"}
    for index, item in enumerate(items):
        if item[0] == "gate":
            _, left, _, length = item
            x0 = left - (step if items[index - 1][0] == "contact" else 0.0)
            x1 = left + length + (step if items[index + 1][0] == "contact" else 0.0)
            drawing.rect(rules.ACTIV, x0, bottom, x1, bottom + w)
        elif item[0] == "node":
            drawing.rect(rules.ACTIV, gates[index - 1][1] + gates[index - 1][3], bottom,
                         gates[index + 1][1], bottom + w)
        else:
            x = item[1]
            if index + 1 in gates:
                x0, x1 = x - CONTACTED / 2, gates[index + 1][1] - step
            else:
                gate = gates[index - 1]
                x0, x1 = gate[1] + gate[3] + step, x + CONTACTED / 2
            drawing.rect(rules.ACTIV, x0, bottom, x1, bottom + height)
            drawing.contact(x, bottom + CONTACTED / 2)


def _gate_contact(drawing, x, y, via=0):
    """Gate contact under a Metal1 bar; via = +1 or -1 puts a Via1 to that side of it."""
    drawing.poly_contact(x, y)
    if via > 0:
        x0, x1 = x - HALF, x - HALF + BAR_LENGTH
    else:
        x0, x1 = x + HALF - BAR_LENGTH, x + HALF
    drawing.rect(rules.METAL1, x0, y - BAR, x1, y + BAR)
    if via:
        x_via = round(x + via * VIA_SHIFT, 4)
        drawing.via(rules.VIA1, x_via, y)
        return x_via
    return None


def _tie(drawing, plan, bottom):
    pitch = rules.CONT_W + rules.CONT_SPACE
    x0, x1 = plan.x_out - CONTACTED / 2, plan.x_rail + CONTACTED / 2
    drawing.rect(rules.ACTIV, x0, bottom, x1, bottom + CONTACTED)
    y = bottom + CONTACTED / 2
    places = [plan.x_rail - index * pitch for index in range(TIE_CONTACTS)]
    for x in places:
        drawing.contact(x, y)
    return x0, x1, min(places) - BAR, max(places) + BAR


def draw(cell, strip=None):
    p = Plan(cell)
    c = cell
    d = Drawing(cell.cell)
    w, h = p.width, p.height
    x_a, x_b = p.x_a, p.x_b

    # DIFFUSION
    def stack(strip, a_length, b_length):
        bottom, gate_w = p.strips[strip]
        _strip(d, bottom, [
            ("contact", p.x_out),
            ("gate", x_a, gate_w, a_length),
            ("node",),
            ("gate", x_b, gate_w, b_length),
            ("contact", p.x_rail),
        ])

    stack("pre", c.pre_l, c.pre_l)
    stack("wpu1", c.wpu_l, c.wpu_l)
    stack("wpu2", c.wpu_l, c.wpu_l)
    stack("wn2", c.wd_l, c.wd_l)
    stack("wn1", c.wd_l, c.wd_l)
    for strip, inv_w in (("invp", c.inv_p_w), ("invn", c.inv_n_w)):
        _strip(d, p.strips[strip][0], [
            ("contact", p.x_dinb),
            ("gate", x_b, inv_w, c.inv_l),
            ("contact", p.x_rail),
        ])

    # TIES, WELL AND IMPLANT
    _, _, ntie_m0, ntie_m1 = _tie(d, p, p.ntie)
    t0, t1, ptie_m0, ptie_m1 = _tie(d, p, p.ptie)
    enc = p.psd_tie_enc
    d.rect(rules.PSD, t0 - enc, p.ptie - enc, t1 + enc, p.ptie + CONTACTED + enc)
    d.rect(rules.NWELL, 0, 0, w, p.nwell_top)
    d.rect(rules.PSD, 0, p.psd_bottom, w, p.psd_top)

    # POLY
    endcap = rules.POLY_ENDCAP

    def line(left, length, y0, y1):
        d.rect(rules.GATPOLY, left, y0, left + length, y1)

    line(x_a, c.pre_l, p.y_preb, p.top("pre") + endcap)
    we_step = (p.nwell_top + p.invn) / 2
    line(x_a, c.wpu_l, p.wpu1 - endcap, we_step)
    line(x_a, c.wd_l, we_step, p.top("wn1") + endcap)
    line(x_b, c.pre_l, p.pre - endcap, p.y_sleep)
    line(x_b, c.wpu_l, p.y_sleep, p.top("wpu2") + endcap)
    line(x_b, c.inv_l, p.y_din, p.din_step)
    line(x_b, c.wd_l, p.din_step, p.top("wn2") + endcap)
    line(x_b, c.wd_l, p.wn1 - endcap, p.y_dinb)

    # GATE CONTACTS
    _gate_contact(d, p.pad_preb, p.y_preb, via=+1)
    _gate_contact(d, p.pad_we, p.y_we, via=+1)
    _gate_contact(d, p.pad_sleep, p.y_sleep, via=-1)
    via_din = _gate_contact(d, p.pad_din, p.y_din, via=-1)
    _gate_contact(d, p.pad_dinb, p.y_dinb)

    # METAL1
    d.pin("Metal1", "VDD", 0, 0, w, RAIL)
    d.pin("Metal1", "VSS", 0, h - RAIL, w, h)
    d.rect(rules.METAL1, ntie_m0, 0, ntie_m1, p.y_ntie + BAR)
    d.rect(rules.METAL1, ptie_m0, p.y_ptie - BAR, ptie_m1, h)
    d.rect(rules.METAL1, p.x_rail - HALF, 0, p.x_rail + HALF, p.contact_y("invp") + BAR)
    d.rect(rules.METAL1, p.x_rail - HALF, p.contact_y("invn") - BAR, p.x_rail + HALF, h)

    # DINB from the inverter drains up to its gate contact
    d.rect(rules.METAL1, p.x_dinb - HALF, p.contact_y("invp") - BAR, p.x_dinb + HALF, p.y_dinb + BAR)
    d.rect(rules.METAL1, p.x_dinb - HALF, p.y_dinb - BAR, p.pad_dinb, p.y_dinb + BAR)

    # CONTROL INPUTS
    for name, y in (("PREB", p.y_preb), ("SLEEP", p.y_sleep), ("WE", p.y_we)):
        d.pin("Metal2", name, 0, y - rules.MN_W / 2, w, y + rules.MN_W / 2)
    d.pin("Metal2", "DIN", min(p.x_out, via_din - VIA_END), p.y_din - rules.MN_W / 2,
          max(p.x_rail, via_din + VIA_END), p.y_din + rules.MN_W / 2)

    # BITLINES
    outputs = (("pre", p.x_rbl), ("wpu1", p.x_wbl), ("wpu2", p.x_wblb), ("wn2", p.x_wblb), ("wn1", p.x_wbl))
    for strip, x3 in outputs:
        y = p.contact_y(strip)
        d.rect(rules.METAL1, p.x_out - CONTACTED / 2, y - LANDING, p.x_out + CONTACTED / 2, y + LANDING)
        d.via(rules.VIA1, p.x_out, y)
        x0 = min(p.x_out, x3) - VIA_END
        x1 = max(max(p.x_out, x3) + VIA_END, x0 + ISLAND)
        d.rect(rules.METAL2, x0, y - rules.MN_W / 2, x1, y + rules.MN_W / 2)
        d.via(rules.VIA2, x3, y)
    for name, x3, strip in (("RBL", p.x_rbl, "pre"), ("WBL", p.x_wbl, "wpu1"), ("WBLB", p.x_wblb, "wpu2")):
        d.pin("Metal3", name, x3 - rules.MN_W / 2, p.contact_y(strip) - VIA_END, x3 + rules.MN_W / 2, h)

    d.boundary(w, h)
    return d
