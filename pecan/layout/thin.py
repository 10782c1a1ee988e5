import math
from dataclasses import dataclass

from pecan import rules
from pecan.layout.bitcell import CONTACTED, HALF, PAD, RAIL, VIA_PAD, _strip, gap
from pecan.layout.drawing import Drawing, LayoutError, down, up
from pecan.params import Bitcell8T

# The PMOS strips end in a contact at the cell side, and their pSD must stay inside the pitch, so they
# keep further from the side than the NMOS strips; their gate lines jog in the well gaps to follow.
EDGE_N = rules.ACT_SPACE / 2
EDGE_P = rules.PSD_PACT_ENC
CAP = HALF + rules.M1_ENDCAP  # half width of a contact's Metal1 with endcaps across the wire
VIA_CAP = rules.VIA_W / 2 + rules.M1_ENDCAP
LANDING_Y = 0.12  # half height of a via landing that has room to reach outwards
WORD_X = 0.185  # half sides of a word-line contact's Metal1 pad, for M1_AREA
WORD_Y = 0.125
TRACK = rules.MN_W + rules.MN_SPACE
ISLAND = up(rules.MN_AREA / rules.MN_W + rules.GRID)  # shortest Metal2 island


def apart(a, b):
    """Gap between two intervals, negative where they overlap."""
    return max(b[0] - a[1], a[0] - b[1])


def clear(dx, space):
    """Distance needed across, for two shapes dx apart along, to keep a Euclidean space."""
    if dx >= space - 1e-9:
        return -math.inf
    return math.sqrt(space ** 2 - max(dx, 0.0) ** 2)


@dataclass(frozen=True)
class ThinFrame:
    width: float
    height: float
    nwell: tuple  # bottom and top of the n-well stripe
    vdd: tuple  # centres of the VDD rails on Metal2
    vss: float  # centre of the VSS rail on Metal2, beside the VSS rail on Metal1 at the bottom
    bitlines: tuple = ()  # (name, centre) of WBLB, WBL and RBL on Metal2
    word_lines: tuple = ()  # (name, centre) of WWL and RWL on Metal3, from the cell's left side


class Plan:
    """Coordinates of one thin bitcell. Strips from the bottom: storage NMOS with WBLB, PMOS, PMOS,
    storage NMOS with WBL, read stack. Gate lines are vertical, in two columns between three contact
    columns."""

    def __init__(self, cell):
        if not isinstance(cell, Bitcell8T):
            raise TypeError(f"expected Bitcell8T, got {type(cell).__name__}")
        if cell.arrangement != "thin":
            raise LayoutError(f"arrangement = {cell.arrangement!r} is not drawn by the thin cell")
        self.cell = cell
        self._columns()
        self._rows()
        self._top()

    # COLUMNS
    def _columns(self):
        c = self.cell
        self.h_vss1 = max(CONTACTED, c.pd_w)
        self.h_qb1 = max(CONTACTED, c.pd_w, c.ax_w)
        self.h_wblb = max(CONTACTED, c.ax_w)
        self.h_p = max(CONTACTED, c.pu_w)
        self.h_wbl = max(CONTACTED, c.ax_w)
        self.h_q4 = max(CONTACTED, c.ax_w, c.pd_w)
        self.h_vss4 = max(CONTACTED, c.pd_w)
        self.h_rbl = max(CONTACTED, c.ra_w)
        self.h_x = max(c.ra_w, c.rd_w)
        self.h_vss5 = max(CONTACTED, c.rd_w)

        # NMOS columns; gate lines are kept by their left edge, so any length on the grid draws
        self.x_c0 = round(EDGE_N + CONTACTED / 2, 4)
        self.g1 = up(self.x_c0 + HALF + max(
            gap(c.pd_w, self.h_vss1), gap(c.ax_w, self.h_wbl), gap(c.ra_w, self.h_rbl)))
        self.x_c1 = up(self.g1 + HALF + max(c.pd_l + gap(c.pd_w, self.h_qb1), c.ax_l + gap(c.ax_w, self.h_q4)))
        self.g2 = up(self.x_c1 + HALF + max(gap(c.ax_w, self.h_qb1), gap(c.pd_w, self.h_q4)))
        self.x_c2 = up(self.g2 + HALF + max(
            c.ax_l + gap(c.ax_w, self.h_wblb), c.pd_l + gap(c.pd_w, self.h_vss4), c.rd_l + gap(c.rd_w, self.h_vss5)))
        self.width = round(self.x_c2 + CONTACTED / 2 + EDGE_N, 4)

        # PMOS columns, each strip pushed in from the side where its VDD contact stands
        pull_up = HALF + gap(c.pu_w, self.h_p)
        self.x_p0 = max(self.x_c0, round(EDGE_P + CONTACTED / 2, 4))
        self.g1p = max(self.g1, up(self.x_p0 + pull_up))
        self.x_p1 = up(self.g1p + c.pu_l + pull_up)
        self.x_p3 = min(self.x_c2, round(self.width - EDGE_P - CONTACTED / 2, 4))
        self.g2p = min(self.g2, down(self.x_p3 - pull_up - c.pu_l))
        self.x_p2 = down(self.g2p - pull_up)
        if self.x_p1 + CONTACTED / 2 > self.width - EDGE_P + 1e-9 or self.x_p2 - CONTACTED / 2 < EDGE_P - 1e-9:
            raise LayoutError("a PMOS strip breaks pSD.c at the cell side")

        # the read stack's X node lies between the two gate columns, uncontacted
        node = self.g2 - self.g1 - c.ra_l
        if abs(c.ra_w - c.rd_w) < 1e-9 and node < rules.POLY_SPACE - 1e-9:
            raise LayoutError(f"the read stack's X node is {node:.3f} um long, under Gat.b ({rules.POLY_SPACE:g} um)")
        need = rules.ACT_EXT + rules.POLY_ACT_SPACE
        if abs(c.ra_w - c.rd_w) > 1e-9 and node < need - 1e-9:
            raise LayoutError(f"the read stack's X node is {node:.3f} um long, under Act.c and Gat.d ({need:g} um)")

        # cross-couple contacts on the gate lines in the PMOS gap, moved apart along their lines if need be
        need = 2 * PAD + rules.POLY_SPACE
        self.x_qpad = up(self.g1p + c.pu_l / 2)
        self.x_qbpad = up(self.g2p + c.pu_l / 2)
        short = need - (self.x_qbpad - self.x_qpad)
        if short > 1e-9:
            left = min(up(short / 2), self.x_qpad - up(self.g1p + c.pu_l - PAD))
            self.x_qpad = round(self.x_qpad - left, 4)
            self.x_qbpad = round(max(self.x_qbpad, self.x_qpad + need), 4)
        if self.x_qbpad - PAD > self.g2p + rules.GRID:
            raise LayoutError("Gat.b between the cross-couple pads pushes the QB pad off its gate line")

        # write word-line contacts beside the storage node verticals in the well gaps
        self.x_wwl1 = up(max(self.g2 + c.ax_l / 2, self.x_c1 + HALF + rules.M1_SPACE + WORD_X))
        self.x_wwl2 = down(min(self.g1 + c.ax_l / 2, self.x_c1 - HALF - rules.M1_SPACE - WORD_X))
        if self.x_wwl1 - PAD > self.g2 + c.ax_l - rules.GRID or self.x_wwl2 + PAD < self.g1 + rules.GRID:
            raise LayoutError("M1.b holds the write word-line contact off its access gate")
        if self.x_wwl1 + PAD > self.width - rules.POLY_SPACE / 2 or self.x_wwl2 - PAD < rules.POLY_SPACE / 2:
            raise LayoutError("the write word-line contact breaks Gat.b at the cell side")

        # read word-line contact above the read stack, clear of the read driver's gate end
        self.x_rwl = down(self.g2 - rules.POLY_SPACE - PAD)
        if self.x_rwl - PAD > self.g1 + c.ra_l - rules.GRID:
            raise LayoutError("Gat.b to the read driver's gate end holds the read word-line contact off its gate")

        # word lines on Metal3
        self.x_wwl3 = self.x_c1
        self.x_rwl3 = round(self.x_c1 + TRACK, 4)
        if self.x_rwl3 + rules.MN_W / 2 > self.width - rules.MN_SPACE / 2:
            raise LayoutError("Mn.b leaves no room for the read word line beside the write word line")

        # via landings of WBLB, VDD, VDD, WBL and RBL, grown away from the word-line and cross-couple pads
        self.landings = [self.landing(self.x_c2, 1, 1), self.landing(self.x_p0, -1, -1),
                         self.landing(self.x_p3, 1, 1), self.landing(self.x_c0, -1, 1),
                         self.landing(self.x_c0, -1, -1)]

    def landing(self, x, side, grow):
        """Metal1 under a via on the contact at x: it reaches outwards (side -1 left, +1 right), never past
        half a Metal1 space from the cell side. Where that leaves it short of M1_AREA, it grows in height,
        up (grow 1), down (grow -1) or both ways (grow 0). Gives x0, x1, the reach below and above the
        contact and the contact's x."""
        inner = x - side * VIA_CAP
        outer = inner + side * up(rules.M1_AREA / (2 * LANDING_Y) + rules.GRID)
        outer = max(outer, rules.M1_SPACE / 2) if side < 0 else min(outer, self.width - rules.M1_SPACE / 2)
        x0, x1 = sorted((round(inner, 4), round(outer, 4)))
        if x1 - x0 < 2 * VIA_CAP - 1e-9:
            raise LayoutError("a via landing breaks M1.b at the cell side")
        height = max(2 * LANDING_Y, up(rules.M1_AREA / (x1 - x0)))
        if grow == 0:
            return x0, x1, height / 2, height / 2, x
        # the via sits in the landing's end, with V1.c on that side and its endcaps across
        short = VIA_PAD
        return (x0, x1, short, round(height - short, 4), x) if grow > 0 else (x0, x1, round(height - short, 4), short, x)

    # ROWS
    def _rows(self):
        c = self.cell
        word_right = (self.x_wwl1 - WORD_X, self.x_wwl1 + WORD_X)
        word_left = (self.x_wwl2 - WORD_X, self.x_wwl2 + WORD_X)
        node = (self.x_c1 - CAP, self.x_c1 + CAP)
        lower = (self.x_p0 - CONTACTED / 2, self.x_p1 + CONTACTED / 2)  # Activ of the first PMOS strip
        upper = (self.x_p2 - CONTACTED / 2, self.x_p3 + CONTACTED / 2)
        q_pad = (self.x_qpad - CAP, self.x_qpad + CAP)
        qb_pad = (self.x_qbpad - CAP, self.x_qbpad + CAP)
        qb_run = (min(self.x_c1 - HALF, self.x_p1 - CAP), self.x_qbpad + HALF)  # QB along the first PMOS strip
        q_run = (self.x_qpad - HALF, max(self.x_c1 + HALF, self.x_p2 + CAP))
        wblb, vdd_lower, vdd_upper, wbl, _ = ((x0, x1) for x0, x1, _, _, _ in self.landings)
        (_, _, wblb_below, wblb_above, _), (_, _, _, lower_above, _), (_, _, upper_below, _, _), \
            (_, _, wbl_below, _, _), _ = self.landings
        space = rules.M1_SPACE

        def poly_clear(x, strip):
            # a poly contact at x keeps POLYCONT_ACT_SPACE and its pad POLY_ACT_SPACE from the strip
            return max(HALF + clear(apart((x - HALF, x + HALF), strip), rules.POLYCONT_ACT_SPACE),
                       PAD + clear(apart((x - PAD, x + PAD), strip), rules.POLY_ACT_SPACE))

        def line_clear(left, length, strip):
            # a gate line that ends at its contact keeps POLY_ACT_SPACE from a strip it runs beside
            return clear(apart((left, left + length), strip), rules.POLY_ACT_SPACE)

        # storage NMOS with WBLB, over the VSS rail on Metal1
        self.b1 = up(max(rules.POLY_ENDCAP + rules.POLY_SPACE / 2, RAIL + space + wblb_below - CONTACTED / 2))
        self.y1 = round(self.b1 + CONTACTED / 2, 4)
        self.t1 = round(self.b1 + max(self.h_vss1, self.h_qb1, self.h_wblb), 4)

        # WWL contact in the lower well gap, on Metal2 between WBLB and VDD
        self.y_wwl1 = up(max(
            self.y1 + TRACK,
            self.y1 + wblb_above + WORD_Y + clear(apart(word_right, wblb), space),
            self.y1 + HALF + WORD_Y + clear(apart(word_right, node), space),
            self.t1 + HALF + rules.POLYCONT_ACT_SPACE,
            self.t1 + PAD + rules.POLY_ACT_SPACE,
        ))

        # first PMOS strip
        self.nwell_bottom = round(self.t1 + rules.NWELL_NACT_SPACE, 4)
        self.b2 = up(max(
            self.nwell_bottom + rules.NWELL_PACT_ENC,
            self.y_wwl1 + poly_clear(self.x_wwl1, lower),
            self.y_wwl1 + line_clear(self.g2, c.ax_l, lower),
            self.y_wwl1 + TRACK - CONTACTED / 2,
            self.y_wwl1 + WORD_Y + HALF + clear(apart(word_right, qb_run), space) - CONTACTED / 2,
        ))
        self.y2 = round(self.b2 + CONTACTED / 2, 4)
        self.t2 = round(self.b2 + self.h_p, 4)

        # cross-couple in the PMOS gap, both pads at one height
        self.y_pad = up(max(
            self.t2 + poly_clear(self.x_qpad, lower),
            self.t2 + poly_clear(self.x_qbpad, lower),
            self.y2 + lower_above + HALF + clear(apart(q_pad, vdd_lower), space),
            self.y2 + 2 * HALF + clear(apart(q_pad, qb_run), space),
        ))
        self.b3 = up(max(
            self.y_pad + poly_clear(self.x_qpad, upper),
            self.y_pad + poly_clear(self.x_qbpad, upper),
            self.y_pad + HALF + upper_below + clear(apart(qb_pad, vdd_upper), space) - CONTACTED / 2,
            self.y_pad + 2 * HALF + clear(apart(qb_pad, q_run), space) - CONTACTED / 2,
            self.y2 + TRACK - CONTACTED / 2,
        ))
        self.y3 = round(self.b3 + CONTACTED / 2, 4)
        self.t3 = round(self.b3 + self.h_p, 4)

        # WWL contact in the upper well gap
        self.y_wwl2 = up(max(
            self.y3 + TRACK,
            self.y3 + HALF + WORD_Y + clear(apart(word_left, q_run), space),
            self.t3 + poly_clear(self.x_wwl2, upper),
            self.t3 + line_clear(self.g1, c.ax_l, upper),
        ))

        # storage NMOS with WBL
        self.b4 = up(max(
            self.t3 + rules.NWELL_PACT_ENC + rules.NWELL_NACT_SPACE,
            self.y_wwl2 + HALF + rules.POLYCONT_ACT_SPACE,
            self.y_wwl2 + PAD + rules.POLY_ACT_SPACE,
            self.y_wwl2 + TRACK - CONTACTED / 2,
            self.y_wwl2 + WORD_Y + wbl_below + clear(apart(word_left, wbl), space) - CONTACTED / 2,
            self.y_wwl2 + WORD_Y + HALF + clear(apart(word_left, node), space) - CONTACTED / 2,
        ))
        self.nwell_top = round(self.b4 - rules.NWELL_NACT_SPACE, 4)
        self.y4 = round(self.b4 + CONTACTED / 2, 4)
        self.t4 = round(self.b4 + max(self.h_wbl, self.h_q4, self.h_vss4), 4)

        # read stack beyond the WWL and RWL gate ends, with the VSS rail on Metal2 between
        self.y_vss = round(self.y4 + TRACK, 4)
        self.b5 = up(max(
            self.t4 + 2 * rules.POLY_ENDCAP + rules.POLY_SPACE,
            self.y_vss + TRACK - CONTACTED / 2,
        ))
        self.y5 = round(self.b5 + CONTACTED / 2, 4)
        self.t5 = round(self.b5 + max(self.h_rbl, self.h_x, self.h_vss5), 4)

    def _top(self):
        # RWL contact above the read stack, its via on a Metal2 island over RBL
        _, right, _, above, _ = self.landings[4]
        floor = self.y5 + above + clear(self.x_rwl - VIA_CAP - right, rules.M1_SPACE)
        self.y_rwl = up(max(self.t5 + rules.POLYCONT_ACT_SPACE + HALF, floor + HALF))
        self.y_rwl_via = up(max(self.y_rwl, self.y5 + TRACK))
        bottom = min(self.y_rwl - HALF, self.y_rwl_via - VIA_PAD)
        if bottom < floor - 1e-9:
            rise = up(floor - bottom)
            self.y_rwl, self.y_rwl_via, bottom = self.y_rwl + rise, self.y_rwl_via + rise, bottom + rise
        top = self.y_rwl_via + VIA_PAD
        self.rwl_pad = (self.x_rwl - VIA_CAP, self.x_rwl - VIA_CAP + up(rules.M1_AREA / (top - bottom) + rules.GRID),
                        bottom, top)
        if self.rwl_pad[1] > self.x_c2 - CAP - rules.M1_SPACE + 1e-9:
            raise LayoutError("the read word-line pad breaks M1.b to the VSS contact")
        self.height = up(max(
            self.y_rwl + PAD + rules.POLY_SPACE / 2,
            self.y_rwl_via + rules.MN_W / 2 + rules.MN_SPACE / 2,
            top + rules.M1_SPACE / 2,
            self.t5 + rules.POLY_ENDCAP + rules.POLY_SPACE / 2,
        ))

    @property
    def frame(self):
        return ThinFrame(self.width, self.height, (self.nwell_bottom, self.nwell_top), (self.y2, self.y3),
                         self.y_vss, (("WBLB", self.y1), ("WBL", self.y4), ("RBL", self.y5)),
                         (("WWL", self.x_wwl3), ("RWL", self.x_rwl3)))

    def island(self, left, right):
        """Metal2 island from the via at left to the via at right, grown to MN_AREA."""
        x0, x1 = left - VIA_CAP, right + VIA_CAP
        if x1 - x0 < ISLAND:
            x1 = x0 + ISLAND
            if x1 > self.width - rules.MN_SPACE / 2:
                x0, x1 = right + VIA_CAP - ISLAND, right + VIA_CAP
        return round(x0, 4), round(x1, 4)

    def rbl_drain(self):
        """Area (um2) and perimeter (um) of the read access drain: the RBL contact Activ up to the gate."""
        c = self.cell
        step = rules.POLY_ACT_SPACE if c.ra_w < self.h_rbl - 1e-9 else 0.0
        contacted = self.g1 - step - (self.x_c0 - CONTACTED / 2)
        return contacted * self.h_rbl + step * c.ra_w, 2 * (contacted + step + self.h_rbl)

    def rbl_run(self):
        """RBL on Metal2 along the cell width: length and (separation, length) of each neighbour.
        The VSS rail runs beside it over the whole width, and the RWL island over part of it."""
        left, right = self.island(self.x_rwl, self.x_rwl3)
        return "Metal2", self.width, [
            (self.y5 - self.y_vss - rules.MN_W, self.width),
            (self.y_rwl_via - self.y5 - rules.MN_W, right - left),
        ]


def draw(cell):
    plan = Plan(cell)
    p = plan
    c = cell
    d = Drawing(cell.cell)
    w, h = p.width, p.height

    # DIFFUSION
    _strip(d, p.b1, [
        ("contact", p.x_c0, p.h_vss1),
        ("gate", p.g1, c.pd_w, c.pd_l),
        ("contact", p.x_c1, p.h_qb1),
        ("gate", p.g2, c.ax_w, c.ax_l),
        ("contact", p.x_c2, p.h_wblb),
    ])
    _strip(d, p.b2, [
        ("contact", p.x_p0, p.h_p),
        ("gate", p.g1p, c.pu_w, c.pu_l),
        ("contact", p.x_p1, p.h_p),
    ])
    _strip(d, p.b3, [
        ("contact", p.x_p2, p.h_p),
        ("gate", p.g2p, c.pu_w, c.pu_l),
        ("contact", p.x_p3, p.h_p),
    ])
    _strip(d, p.b4, [
        ("contact", p.x_c0, p.h_wbl),
        ("gate", p.g1, c.ax_w, c.ax_l),
        ("contact", p.x_c1, p.h_q4),
        ("gate", p.g2, c.pd_w, c.pd_l),
        ("contact", p.x_c2, p.h_vss4),
    ])
    _strip(d, p.b5, [
        ("contact", p.x_c0, p.h_rbl),
        ("gate", p.g1, c.ra_w, c.ra_l),
        ("node", p.h_x),
        ("gate", p.g2, c.rd_w, c.rd_l),
        ("contact", p.x_c2, p.h_vss5),
    ])

    # WELL AND IMPLANT
    d.rect(rules.NWELL, 0, p.nwell_bottom, w, p.nwell_top)
    d.rect(rules.PSD, 0, p.b2 - rules.PSD_PGATE_ENC, w, p.t3 + rules.PSD_PGATE_ENC)

    # POLY
    def line(left, length, bottom, top):
        d.rect(rules.GATPOLY, left, bottom, left + length, top)

    endcap = rules.POLY_ENDCAP
    gap12 = up((p.t1 + p.b2) / 2)
    gap34 = up((p.t3 + p.b4) / 2)
    gap45 = up((p.t4 + p.b5) / 2)
    bar = rules.POLY_W / 2
    line(p.g1, c.pd_l, p.b1 - endcap, gap12 + bar)  # Q: pull-down and pull-up, jogged in the well gap
    d.rect(rules.GATPOLY, p.g1, gap12 - bar, max(p.g1 + c.pd_l, p.g1p + c.pu_l), gap12 + bar)
    line(p.g1p, c.pu_l, gap12 - bar, p.y_pad)
    line(p.g2p, c.pu_l, p.y_pad, gap34 + bar)  # QB: pull-up, pull-down and read driver
    d.rect(rules.GATPOLY, p.g2p, gap34 - bar, max(p.g2p + c.pu_l, p.g2 + c.pd_l), gap34 + bar)
    line(p.g2, c.pd_l, gap34 - bar, gap45)
    line(p.g2, c.rd_l, gap45, p.t5 + endcap)
    d.poly_contact(p.x_qpad, p.y_pad)
    d.poly_contact(p.x_qbpad, p.y_pad)

    line(p.g2, c.ax_l, p.b1 - endcap, p.y_wwl1)
    line(p.g1, c.ax_l, p.y_wwl2, p.t4 + endcap)
    d.poly_contact(p.x_wwl1, p.y_wwl1)
    d.poly_contact(p.x_wwl2, p.y_wwl2)
    line(p.g1, c.ra_l, p.b5 - endcap, p.y_rwl)
    d.poly_contact(p.x_rwl, p.y_rwl)

    # RAILS AND BITLINES
    d.pin("Metal1", "VSS", 0, 0, w, RAIL)
    half = rules.MN_W / 2
    for name, y in (("WBLB", p.y1), ("VDD", p.y2), ("VDD", p.y3), ("WBL", p.y4), ("VSS", p.y_vss), ("RBL", p.y5)):
        d.pin("Metal2", name, 0, y - half, w, y + half)
    for (x0, x1, below, above, x), y in zip(p.landings, (p.y1, p.y2, p.y3, p.y4, p.y5)):
        d.rect(rules.METAL1, x0, y - below, x1, y + above)
        d.via(rules.VIA1, x, y)

    # VSS contacts: down to the Metal1 rail, and up across the read stack to the Metal2 rail
    d.rect(rules.METAL1, p.x_c0 - HALF, 0, p.x_c0 + HALF, p.y1 + HALF)
    d.rect(rules.METAL1, p.x_c0 - CAP, p.y1 - HALF, p.x_c0 + CAP, p.y1 + HALF)
    d.rect(rules.METAL1, p.x_c2 - HALF, p.y4 - HALF, p.x_c2 + HALF, p.y5 + HALF)
    for y in (p.y4, p.y5):
        d.rect(rules.METAL1, p.x_c2 - CAP, y - HALF, p.x_c2 + CAP, y + HALF)
    d.rect(rules.METAL1, p.x_c2 - VIA_PAD, p.y_vss - VIA_CAP, p.x_c2 + VIA_PAD, p.y_vss + VIA_CAP)
    d.via(rules.VIA1, p.x_c2, p.y_vss)

    # STORAGE NODES
    # QB: lower contacts joined across the well gap, then right and up to the QB pad
    for x, y in ((p.x_c1, p.y1), (p.x_p1, p.y2)):
        d.rect(rules.METAL1, x - CAP, y - HALF, x + CAP, y + HALF)
    d.rect(rules.METAL1, p.x_c1 - HALF, p.y1, p.x_c1 + HALF, p.y2 + HALF)
    d.rect(rules.METAL1, min(p.x_c1, p.x_p1), p.y2 - HALF, p.x_qbpad + HALF, p.y2 + HALF)
    d.rect(rules.METAL1, p.x_qbpad - HALF, p.y2, p.x_qbpad + HALF, p.y_pad)
    d.rect(rules.METAL1, p.x_qbpad - CAP, p.y_pad - HALF, p.x_qbpad + CAP, p.y_pad + HALF)

    # Q: upper contacts joined across the well gap, then left and down to the Q pad
    for x, y in ((p.x_p2, p.y3), (p.x_c1, p.y4)):
        d.rect(rules.METAL1, x - CAP, y - HALF, x + CAP, y + HALF)
    d.rect(rules.METAL1, p.x_c1 - HALF, p.y3 - HALF, p.x_c1 + HALF, p.y4)
    d.rect(rules.METAL1, p.x_qpad - HALF, p.y3 - HALF, max(p.x_c1, p.x_p2), p.y3 + HALF)
    d.rect(rules.METAL1, p.x_qpad - HALF, p.y_pad, p.x_qpad + HALF, p.y3)
    d.rect(rules.METAL1, p.x_qpad - CAP, p.y_pad - HALF, p.x_qpad + CAP, p.y_pad + HALF)

    # WORD LINES
    for x, y in ((p.x_wwl1, p.y_wwl1), (p.x_wwl2, p.y_wwl2)):
        d.rect(rules.METAL1, x - WORD_X, y - WORD_Y, x + WORD_X, y + WORD_Y)
        d.via(rules.VIA1, x, y)
        x0, x1 = p.island(min(x, p.x_wwl3), max(x, p.x_wwl3))
        d.rect(rules.METAL2, x0, y - half, x1, y + half)
        d.via(rules.VIA2, p.x_wwl3, y)
    x0, x1, y0, y1 = p.rwl_pad
    d.rect(rules.METAL1, x0, y0, x1, y1)
    d.via(rules.VIA1, p.x_rwl, p.y_rwl_via)
    x0, x1 = p.island(p.x_rwl, p.x_rwl3)
    d.rect(rules.METAL2, x0, p.y_rwl_via - half, x1, p.y_rwl_via + half)
    d.via(rules.VIA2, p.x_rwl3, p.y_rwl_via)
    d.pin("Metal3", "WWL", p.x_wwl3 - half, 0, p.x_wwl3 + half, h)
    d.pin("Metal3", "RWL", p.x_rwl3 - half, 0, p.x_rwl3 + half, h)

    d.boundary(w, h)
    return d, plan
