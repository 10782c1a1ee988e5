import math

from pecan import params, rules
from pecan.layout.bitcell import CONTACTED, EDGE_ACT, HALF, PAD, VIA_PAD, _strip, gap
from pecan.layout.drawing import Drawing, LayoutError, down, up
from pecan.layout.logic import PAD_OVERLAP
from pecan.layout.strip import RAIL, WELL_SPACE, Strip
from pecan.layout.thin import CAP, VIA_CAP, clear
from pecan.params import WriteDriver

PITCH = rules.CONT_W + rules.CONT_SPACE  # contacts up a diffusion column
TRACK = rules.MN_W + rules.MN_SPACE  # Metal2 and Metal3 lines
HALF_LINE = rules.MN_W / 2
STACK_Y = up(rules.M1_AREA / (4 * VIA_CAP))  # Metal1 under a gate contact with its Via1 on top
BAR = CAP  # half height of the Metal1 bar from a gate contact to its via
BAR_W = rules.POLY_W / 2  # half height of a poly bar joining gate lines
ISLAND = up(rules.MN_AREA / rules.MN_W + rules.GRID)
PAD3 = up(math.sqrt(rules.MN_AREA) / 2)  # half side of the DIN pad on Metal3
ABOVE = max(PAD + rules.POLY_ACT_SPACE, HALF + rules.POLYCONT_ACT_SPACE)  # gate contact to Activ
LANDED = STACK_Y + rules.M1_SPACE - (CONTACTED / 2 - HALF)  # gate contact pad to the Activ of a landed column
LINE_END = rules.POLY_ENDCAP + rules.POLY_SPACE / 2  # a gate line end from the strip edge
STRAP = up(rules.M1_AREA / rules.M1_W)  # shortest strap that meets M1.d alone
TIE_HEIGHT = up(rules.PSD_AREA / (CONTACTED + 2 * rules.PSD_TIE_ENC) - 2 * rules.PSD_TIE_ENC)  # pSD.k
DEVICES = ("wd", "wpu", "pre", "inv_n", "inv_p")


def _contacts(bottom, height):
    count = int((height - CONTACTED) / PITCH + 1e-6) + 1
    return [round(bottom + CONTACTED / 2 + index * PITCH, 4) for index in range(count)]


class Plan:
    """Coordinates of one write driver in its strip. The NMOS stand at the tap's side: the two pull-down
    stacks in two rows sharing their WE lines, folded along the strip, with the inverter NMOS beside the
    lower row over the substrate tie. The PMOS stand in the n-well beyond NW.b1: the inverter PMOS and the
    n-well tie, then three pull-up rows (WBLB, WBL, RBL) sharing the SLEEP line and the VDD column."""

    def __init__(self, cell, strip):
        if not isinstance(cell, WriteDriver):
            raise TypeError(f"expected WriteDriver, got {type(cell).__name__}")
        if not isinstance(strip, Strip):
            raise TypeError(f"expected Strip, got {type(strip).__name__}")
        self.cell = cell
        self.strip = strip
        self.widths = {"wd": params.finger(cell, "wd"), "wpu": cell.wpu_w, "pre": cell.pre_w,
                       "inv_n": cell.inv_n_w, "inv_p": cell.inv_p_w}
        self._place()
        over = self.over()
        if over > 1e-9:
            raise LayoutError(self._refusal(over))

    def _place(self):
        self._nmos_columns()
        self._pmos_columns()
        self._metal3()
        self._rows()

    # NMOS COLUMNS
    def _nmos_columns(self):
        c, w = self.cell, self.widths
        self.h_wd = max(CONTACTED, w["wd"])
        self.h_n = max(CONTACTED, w["inv_n"])

        # bitline (A) and VSS (B) columns alternate, and the last is VSS, which the inverter shares
        k = c.wd_fingers
        self.kinds = ["A" if (k - index) % 2 else "B" for index in range(k + 1)]
        # the tap's n-well stripe on VVDD reaches the left side beside both rows
        first = rules.NWELL_NACT_SPACE + CONTACTED / 2
        if self.kinds[0] == "B":
            first = max(first, rules.MN_SPACE + VIA_CAP)  # its DIN via keeps Mn.b from the tap's rails
        step = HALF + gap(w["wd"], self.h_wd)
        self.x_l = [up(first)]
        self.gates_l = []
        for _ in range(k):
            left = up(self.x_l[-1] + step)
            right = up(left + c.wd_l + rules.POLY_SPACE)
            self.gates_l += [left, right]
            self.x_l.append(up(right + c.wd_l + step))
        self.roles = ["WE" if self.kinds[(index + 1) // 2] == "A" else "D" for index in range(2 * k)]
        last = self.x_l[-1]

        # inverter NMOS: its gate keeps Gat.d from the VSS column where the two Activs part
        self.g_inv = up(last + HALF + max(gap(w["inv_n"], self.h_n), rules.POLY_ACT_SPACE + rules.CONT_ACT_ENC))
        self.x_dinb = up(self.g_inv + c.inv_l + gap(w["inv_n"], self.h_n) + HALF)

        # the DIN contact of the lower row and the inverter stands beyond the DINB column
        self.dd = TRACK if k == 1 else max(2 * PAD + rules.POLY_SPACE, 2 * STACK_Y + rules.M1_SPACE)
        self.x_jump = up(self.x_dinb + max(HALF + rules.M1_SPACE + VIA_CAP,
                                           2 * PAD + clear(self.dd - 2 * PAD, rules.POLY_SPACE)))

        # gate contacts: WE over the bitline columns, DIN and DINB over the VSS columns
        self.we_pads = [x for x, kind in zip(self.x_l, self.kinds) if kind == "A"]
        if self.kinds[0] == "A":
            self.we_pads[0] = round(self.gates_l[1] - rules.POLY_SPACE - PAD, 4)
        self.d_pads = [x for x, kind in zip(self.x_l[:-1], self.kinds) if kind == "B"]

    # PMOS COLUMNS
    def _pmos_columns(self):
        c, w = self.cell, self.widths
        nmos_right = self.x_dinb + CONTACTED / 2  # the substrate tie under the inverter ends here too
        self.nwell_left = up(max(WELL_SPACE, nmos_right + rules.NWELL_NACT_SPACE,
                                 nmos_right + rules.NWELL_PTIE_SPACE))

        # inverter PMOS, DINB at the n-well side; the n-well tie rises from its VDD column
        self.h_ip = max(CONTACTED, w["inv_p"])
        self.x_ip = up(self.nwell_left + rules.NWELL_PACT_ENC + CONTACTED / 2)
        self.g_ip = up(self.x_ip + HALF + gap(w["inv_p"], self.h_ip))
        self.x_vi = up(self.g_ip + c.inv_l + gap(w["inv_p"], self.h_ip) + HALF)
        self.x_pd = down(self.x_vi - HALF - rules.M1_SPACE - VIA_CAP)
        if self.x_pd + PAD < self.g_ip + PAD_OVERLAP - 1e-9:
            raise LayoutError("M1.b to the VDD column holds the DIN contact off the inverter PMOS gate")
        if self.x_pd - VIA_CAP < self.x_jump + VIA_CAP + rules.M1_SPACE - 1e-9:
            raise LayoutError("the two DIN contacts break M1.b")

        # pull-up rows
        self.c0 = up(self.x_vi + CONTACTED / 2 + rules.ACT_SPACE + CONTACTED / 2)
        self.h_wpu = max(CONTACTED, w["wpu"])
        self.h_pre = max(CONTACTED, w["pre"])
        length = max(c.wpu_l, c.pre_l)
        step = HALF + max(gap(w["wpu"], self.h_wpu), gap(w["pre"], self.h_pre))
        self.g0 = up(self.c0 + step)
        self.g1 = up(self.g0 + length + rules.POLY_SPACE)
        self.c2 = up(self.g1 + length + step)

        # WE and PREB contacts keep Gat.b from the SLEEP line, the SLEEP contact from the WE line
        self.x_pad = round(self.g1 - rules.POLY_SPACE - PAD, 4)
        self.x_sleep = round(self.g1 + PAD, 4)
        self.x_preb = down(self.c2 - HALF - rules.M1_SPACE - VIA_CAP)
        self.x_sleep3 = up(self.x_preb + TRACK)
        self.nwell_right = round(self.c2 + CONTACTED / 2 + rules.NWELL_PACT_ENC, 4)
        self.width = up(self.nwell_right + rules.NWELL_SPACE / 2)
        if self.x_sleep3 + ISLAND / 2 > self.width - rules.MN_SPACE / 2 + 1e-9:
            raise LayoutError("no room for the SLEEP line on Metal3 inside the cell")

    # METAL3
    def _metal3(self):
        self.x_we3 = min(self.we_pads)
        self.x_din3 = up(self.x_we3 + HALF_LINE + rules.MN_SPACE + PAD3)
        floor = self.x_din3 + PAD3 + rules.MN_SPACE + HALF_LINE
        if self.cell.wd_fingers > 1:
            floor = max(floor, self.x_dinb + 2 * VIA_CAP + rules.MN_SPACE)  # clear of the DINB line on Metal2
        self.x_wbl3 = up(floor)
        if self.x_wbl3 + TRACK > self.x_preb + 1e-9:
            raise LayoutError("no Metal3 track for WBL between DIN and PREB")

    # ROWS
    def _rows(self):
        s = self.strip
        self.y_cross = up(s.bitlines["WBLB"] + TRACK)  # DINB from the inverter NMOS to the PMOS

        # substrate tie, then the inverter NMOS pSD.j above its implant
        self.tie = up(rules.PSD_SPACE / 2 + rules.PSD_TIE_ENC)
        self.tie_top = round(self.tie + TIE_HEIGHT, 4)
        self.invn = up(self.tie_top + rules.PSD_TIE_ENC + rules.PSD_NGATE_SPACE)
        self.l1 = up(max(RAIL + rules.M1_SPACE + HALF - CONTACTED / 2, LINE_END,
                         self.invn + rules.ACT_W - self.h_wd))  # the inverter meets the VSS column
        self.l1_top = round(self.l1 + self.h_wd, 4)
        self.invn_top = round(self.invn + self.h_n, 4)

        # first pull-up row over the SLEEP contact
        self.y_sleep = up(RAIL + rules.M1_SPACE + BAR)
        self.r1 = up(self.y_sleep + max(ABOVE, BAR + rules.M1_SPACE - (CONTACTED / 2 - HALF)))
        self.r1_top = round(self.r1 + self.h_wpu, 4)
        self.ip_top = round(self.r1 + self.h_ip, 4)

        # WE, DIN and DINB tracks between the rows
        landed = HALF + rules.M1_SPACE + STACK_Y
        we = [self.l1_top + ABOVE, _contacts(self.l1, self.h_wd)[-1] + landed,
              self.r1_top + ABOVE, _contacts(self.r1, self.h_wpu)[-1] + landed]
        din = [max(self.l1_top, self.invn_top) + BAR_W + rules.POLY_ACT_SPACE,
               self.ip_top + ABOVE, _contacts(self.r1, self.h_ip)[-1] + landed]
        if self.cell.wd_fingers > 1:
            din += [self.l1_top + ABOVE, _contacts(self.l1, self.h_wd)[-1] + landed]
        self.y_we = up(max(max(we), max(din) - TRACK, self.y_cross + TRACK))
        self.y_din = round(self.y_we + TRACK, 4)
        self.y_dinb = round(self.y_din + self.dd, 4)
        self.l2 = up(self.y_dinb + max(ABOVE, LANDED))
        self.l2_top = round(self.l2 + self.h_wd, 4)

        # second pull-up row, WBL's Metal2 above it and PREB's contact above the WE line end
        self.r2 = up(self.y_we + max(ABOVE, LANDED))
        self.r2_top = round(self.r2 + self.h_wpu, 4)
        self.y_wbl2 = round(self.y_din + TRACK, 4)
        self.y_preb = up(max(self.y_wbl2 + VIA_PAD + rules.M1_SPACE + BAR, self.y_wbl2 + TRACK,
                             self.r2_top + rules.POLY_ENDCAP + rules.POLY_SPACE + PAD))
        self.r3 = up(self.y_preb + max(ABOVE, BAR + rules.M1_SPACE - (CONTACTED / 2 - HALF)))
        self.r3_top = round(self.r3 + self.h_pre, 4)

        # n-well tie from the inverter PMOS implant up to the last row
        self.ntie = up(max(self.ip_top + rules.PSD_PGATE_ENC + rules.PSD_NTIE_SPACE,
                           self.y_din + rules.POLY_ACT_SPACE))  # clear of the inverter gate line's end
        self.ntie_top = max(self.r3_top, round(self.ntie + TIE_HEIGHT, 4))
        self.nwell_bottom = round(self.r1 - rules.NWELL_PACT_ENC, 4)
        self.rail_limit = round(s.height - RAIL - rules.M1_SPACE, 4)  # top of other Metal1 under VDD

    def over(self):
        """How far the rows overrun the strip, or the strip's own lines, in um; negative where they fit."""
        s, h = self.strip, self.strip.height
        rbl = s.bitlines["RBL"]
        found = [
            self.l2_top + LINE_END - h,
            self.r3_top + LINE_END - h,
            self.ntie_top + EDGE_ACT - h,
            self.y_preb + TRACK - rbl,
            self.y_preb + BAR + rules.M1_SPACE + VIA_PAD - rbl,
            self.y_wbl2 + TRACK - s.vss,
        ]
        if self.cell.wd_fingers > 1:
            found.append(self.y_dinb + TRACK - s.bitlines["WBL"])
            if s.vss < self.l2 + CONTACTED / 2:
                found.append(self.y_dinb + STACK_Y + rules.M1_SPACE + VIA_PAD - s.vss)
        return round(max(found), 4)

    def _trial(self, device):
        trial = object.__new__(Plan)
        trial.cell, trial.strip = self.cell, self.strip
        trial.widths = {**self.widths, device: rules.MIN_W}
        trial._place()
        return trial.over()

    def _refusal(self, over):
        wide = [device for device in DEVICES if self.widths[device] > CONTACTED + 1e-9]
        culprits = [device for device in wide if self._trial(device) <= 1e-9] or wide or list(DEVICES)
        notes = []
        for device in culprits:
            if device in WriteDriver.folded:
                notes.append(f"{device}: a finger {self.widths[device]:g} um wide does not fit its row of the "
                             f"strip; raise {device}_fingers")
            else:
                notes.append(f"{device}: {self.widths[device]:g} um wide does not fit its row of the strip")
        return "; ".join(notes) + f" (the {self.strip.height:g} um strip is {over:.3f} um short)"


# DRAWING HELPERS

def _column(drawing, x, bottom, height, limit=math.inf):
    """Contacts up a diffusion column above the one _strip draws; gives every centre under limit."""
    ys = [y for y in _contacts(bottom, height) if y + HALF <= limit + 1e-9]
    for y in ys[1:]:
        drawing.contact(x, y)
    return ys


def _strap(drawing, x, ys, vias=(), low=None, high=None):
    """Metal1 up a contact column and its Via1s, from low to high or else between its end contacts and
    vias. End contacts get landings, and wide parts closer than M1.b are merged, the rail included."""
    wide = [(y - VIA_PAD, y + VIA_PAD, VIA_CAP) for y in vias]
    bottom = min([y - HALF for y in ys] + [part[0] for part in wide]) if low is None else low
    top = max([y + HALF for y in ys] + [part[1] for part in wide]) if high is None else high
    if top - bottom < STRAP - 1e-9:
        if high is None:
            top = bottom + STRAP
        else:
            bottom = top - STRAP
    end = rules.M1_ENDCAP - 1e-9
    wide += [(y - HALF, y + HALF, CAP) for y in ys if y - HALF - bottom < end or top - y - HALF < end]
    if bottom <= 0:
        wide.append((0.0, RAIL, CAP))
    merged = []
    for part in sorted(wide):
        if merged and part[0] - merged[-1][1] < rules.M1_SPACE - 1e-9:
            last = merged[-1]
            merged[-1] = (last[0], max(last[1], part[1]), max(last[2], part[2]))
        else:
            merged.append(part)
    drawing.rect(rules.METAL1, x - HALF, bottom, x + HALF, top)
    for y0, y1, half in merged:
        drawing.rect(rules.METAL1, x - half, y0, x + half, y1)
    for y in vias:
        drawing.via(rules.VIA1, x, y)


def _wire(drawing, x0, x1, y):
    drawing.rect(rules.METAL2, x0, y - HALF_LINE, x1, y + HALF_LINE)


def _pad(drawing, x, y):
    """Gate contact with its Via1 on top."""
    drawing.poly_contact(x, y)
    drawing.rect(rules.METAL1, x - VIA_CAP, y - STACK_Y, x + VIA_CAP, y + STACK_Y)
    drawing.via(rules.VIA1, x, y)


def _bar_pad(drawing, x, y, x_via):
    """Gate contact with a Metal1 bar to its Via1 and Via2, which meet a line on Metal3 at x_via."""
    drawing.poly_contact(x, y)
    drawing.rect(rules.METAL1, x - CAP, y - BAR, x_via + VIA_CAP, y + BAR)
    drawing.via(rules.VIA1, x_via, y)
    drawing.rect(rules.METAL2, x_via - ISLAND / 2, y - HALF_LINE, x_via + ISLAND / 2, y + HALF_LINE)
    drawing.via(rules.VIA2, x_via, y)


def _between(gates, length, index, x_pad):
    """Poly at a column joining the gate lines on either side of it and the contact pad over it, as high as
    the pad so that no notch is left between them."""
    beside = [gates[i] for i in (2 * index - 1, 2 * index) if 0 <= i < len(gates)]
    return min([x_pad - PAD] + beside), max([x_pad + PAD] + [left + length for left in beside])


def draw(cell, strip):
    p = Plan(cell, strip)
    c = cell
    d = Drawing(cell.cell)
    w, h = p.width, strip.height
    fw = p.widths["wd"]
    k = c.wd_fingers
    endcap = rules.POLY_ENDCAP

    def line(left, length, y0, y1):
        d.rect(rules.GATPOLY, left, y0, left + length, y1)

    def bar(x0, x1, y, half=BAR_W):
        d.rect(rules.GATPOLY, x0, y - half, x1, y + half)

    # PULL-DOWN ROWS
    items = []
    for index, x in enumerate(p.x_l):
        items.append(("contact", x, p.h_wd))
        if index < k:
            items += [("gate", p.gates_l[2 * index], fw, c.wd_l), ("node", fw),
                      ("gate", p.gates_l[2 * index + 1], fw, c.wd_l)]
    _strip(d, p.l1, items)
    _strip(d, p.l2, items)

    # INVERTER NMOS
    # Its source leaves the VSS column above the lower row where the inverter is the wider, so it is drawn
    # from Act.c before the gate.
    w_n = p.widths["inv_n"]
    step = rules.POLY_ACT_SPACE if w_n < p.h_n - 1e-9 else 0.0
    drain = round(p.g_inv + c.inv_l + step, 4)
    d.rect(rules.ACTIV, p.g_inv - rules.ACT_EXT, p.invn, drain, p.invn + w_n)
    d.rect(rules.ACTIV, drain, p.invn, p.x_dinb + CONTACTED / 2, p.invn + p.h_n)
    d.contact(p.x_dinb, p.invn + CONTACTED / 2)
    dinb_n = _column(d, p.x_dinb, p.invn, p.h_n)

    # SUBSTRATE TIE
    d.rect(rules.ACTIV, p.x_dinb - CONTACTED / 2, p.tie, p.x_dinb + CONTACTED / 2, p.tie_top)
    enc = rules.PSD_TIE_ENC
    d.rect(rules.PSD, p.x_dinb - CONTACTED / 2 - enc, p.tie - enc, p.x_dinb + CONTACTED / 2 + enc, p.tie_top + enc)
    y_tie = p.tie + CONTACTED / 2
    d.contact(p.x_dinb, y_tie)
    d.rect(rules.METAL1, p.x_dinb - CAP, 0, p.x_dinb + CAP, y_tie + HALF)

    # PULL-UP ROWS
    wpu, pre = p.widths["wpu"], p.widths["pre"]
    for bottom, width, length, height in ((p.r1, wpu, c.wpu_l, p.h_wpu), (p.r2, wpu, c.wpu_l, p.h_wpu),
                                          (p.r3, pre, c.pre_l, p.h_pre)):
        _strip(d, bottom, [("contact", p.c0, height), ("gate", p.g0, width, length), ("node", width),
                           ("gate", p.g1, width, length), ("contact", p.c2, height)])
    _strip(d, p.r1, [("contact", p.x_ip, p.h_ip), ("gate", p.g_ip, p.widths["inv_p"], c.inv_l),
                     ("contact", p.x_vi, p.h_ip)])

    # N-WELL TIE, WELL AND IMPLANT
    d.rect(rules.ACTIV, p.x_vi - CONTACTED / 2, p.ntie, p.x_vi + CONTACTED / 2, p.ntie_top)
    tie_ys = _contacts(p.ntie, p.ntie_top - p.ntie)
    for y in tie_ys:
        d.contact(p.x_vi, y)
    d.rect(rules.NWELL, p.nwell_left, p.nwell_bottom, p.nwell_right, h)
    # the pull-up implant meets the mirrored neighbour's across the top edge, as the n-well does
    d.rect(rules.PSD, p.c0 - CONTACTED / 2 - rules.PSD_PACT_ENC, p.r1 - rules.PSD_PGATE_ENC,
           p.c2 + CONTACTED / 2 + rules.PSD_PACT_ENC, h)
    d.rect(rules.PSD, p.x_ip - CONTACTED / 2 - rules.PSD_PACT_ENC, p.r1 - rules.PSD_PGATE_ENC,
           p.x_vi + CONTACTED / 2 + rules.PSD_PACT_ENC, p.ip_top + rules.PSD_PGATE_ENC)

    # NMOS GATE LINES
    for left, role in zip(p.gates_l, p.roles):
        if role == "WE":
            line(left, c.wd_l, p.l1 - endcap, p.l2_top + endcap)
        else:
            line(left, c.wd_l, p.l1 - endcap, p.y_din + BAR_W)
            line(left, c.wd_l, p.y_dinb - BAR_W, p.l2_top + endcap)
    line(p.g_inv, c.inv_l, p.invn - endcap, p.y_din + BAR_W)

    # NMOS GATE CONTACTS
    we_pads = iter(p.we_pads)
    for index, (x, kind) in enumerate(zip(p.x_l, p.kinds)):
        if kind == "A":
            x_pad = next(we_pads)
            bar(*_between(p.gates_l, c.wd_l, index, x_pad), p.y_we, PAD)
            _pad(d, x_pad, p.y_we)
        elif index < k:
            for y in (p.y_din, p.y_dinb):
                bar(*_between(p.gates_l, c.wd_l, index, x), y, PAD)
                _pad(d, x, y)
    # the last VSS column carries VSS up, so DIN and DINB pass under it on poly
    bar(p.gates_l[-1], p.x_jump + PAD, p.y_din)
    _pad(d, p.x_jump, p.y_din)
    bar(p.gates_l[-1], p.x_dinb + PAD, p.y_dinb)
    d.poly_contact(p.x_dinb, p.y_dinb)

    # PMOS GATE LINES AND CONTACTS
    line(p.g0, c.wpu_l, p.r1 - endcap, p.r2_top + endcap)
    line(p.g0, c.pre_l, p.y_preb, p.r3_top + endcap)
    step_y = up((p.r2_top + p.r3) / 2)
    line(p.g1, c.wpu_l, p.y_sleep, step_y)
    line(p.g1, c.pre_l, step_y, p.r3_top + endcap)
    line(p.g_ip, c.inv_l, p.r1 - endcap, p.y_din)
    _pad(d, p.x_pad, p.y_we)
    _pad(d, p.x_pd, p.y_din)
    _bar_pad(d, p.x_pad, p.y_preb, p.x_preb)
    _bar_pad(d, p.x_sleep, p.y_sleep, p.x_sleep3)

    # NMOS METAL1
    s = strip
    y_wblb, y_wbl, y_rbl = (s.bitlines[name] for name in ("WBLB", "WBL", "RBL"))
    for index, (x, kind) in enumerate(zip(p.x_l, p.kinds)):
        lower = _column(d, x, p.l1, p.h_wd)
        upper = _column(d, x, p.l2, p.h_wd, limit=p.rail_limit)
        if kind == "A":
            _strap(d, x, lower, [y_wblb])
            _strap(d, x, upper, [y_wbl])
        elif index < k:
            _strap(d, x, lower, low=0)
            _strap(d, x, upper, [s.vss])
        else:
            _strap(d, x, lower + upper, [s.vss], low=0)

    # DINB: the inverter NMOS drain up to the DINB contact, and across to the PMOS
    _strap(d, p.x_dinb, dinb_n, [p.y_cross] + ([p.y_dinb] if k > 1 else []),
           high=p.y_dinb + HALF + rules.M1_ENDCAP)

    # PMOS METAL1
    _strap(d, p.c0, _column(d, p.c0, p.r1, p.h_wpu), [y_wblb])
    _strap(d, p.c0, _column(d, p.c0, p.r2, p.h_wpu), [p.y_wbl2])
    _strap(d, p.c0, _column(d, p.c0, p.r3, p.h_pre, limit=p.rail_limit), [y_rbl])
    vdd = []
    for bottom, height in ((p.r1, p.h_wpu), (p.r2, p.h_wpu), (p.r3, p.h_pre)):
        vdd += _column(d, p.c2, bottom, height)
    _strap(d, p.c2, vdd, high=h)
    _strap(d, p.x_ip, _column(d, p.x_ip, p.r1, p.h_ip), [p.y_cross])
    _strap(d, p.x_vi, _column(d, p.x_vi, p.r1, p.h_ip) + tie_ys, high=h)

    # RAILS
    d.pin("Metal1", "VSS", 0, 0, w, RAIL)
    d.pin("Metal1", "VDD", rules.M1_SPACE, h - RAIL, w, h)

    # METAL2
    d.pin("Metal2", "WBLB", 0, y_wblb - HALF_LINE, p.c0 + VIA_CAP, y_wblb + HALF_LINE)
    d.pin("Metal2", "WBL", 0, y_wbl - HALF_LINE, p.x_wbl3 + VIA_CAP, y_wbl + HALF_LINE)
    d.pin("Metal2", "VSS", 0, s.vss - HALF_LINE, p.x_l[-1] + VIA_CAP, s.vss + HALF_LINE)
    d.pin("Metal2", "RBL", 0, y_rbl - HALF_LINE, w, y_rbl + HALF_LINE)
    _wire(d, p.x_wbl3 - VIA_CAP, p.c0 + VIA_CAP, p.y_wbl2)
    _wire(d, p.x_we3 - VIA_CAP, p.x_pad + VIA_CAP, p.y_we)
    _wire(d, min([p.x_din3] + p.d_pads) - VIA_CAP, p.x_pd + VIA_CAP, p.y_din)
    if k > 1:
        _wire(d, min(p.d_pads) - VIA_CAP, p.x_dinb + VIA_CAP, p.y_dinb)
    _wire(d, p.x_dinb - VIA_CAP, p.x_ip + VIA_CAP, p.y_cross)

    # METAL3
    for x, y in ((p.x_we3, p.y_we), (p.x_din3, p.y_din), (p.x_wbl3, y_wbl), (p.x_wbl3, p.y_wbl2)):
        d.via(rules.VIA2, x, y)
    for name, x in (("WE", p.x_we3), ("PREB", p.x_preb), ("SLEEP", p.x_sleep3)):
        d.pin("Metal3", name, x - HALF_LINE, 0, x + HALF_LINE, h)
    d.pin("Metal3", "DIN", p.x_din3 - PAD3, p.y_din - PAD3, p.x_din3 + PAD3, p.y_din + PAD3)
    reach = rules.VIA_W / 2 + rules.MN_ENDCAP
    d.rect(rules.METAL3, p.x_wbl3 - HALF_LINE, min(y_wbl, p.y_wbl2) - reach, p.x_wbl3 + HALF_LINE,
           max(y_wbl, p.y_wbl2) + reach)

    d.boundary(w, h)
    return d
