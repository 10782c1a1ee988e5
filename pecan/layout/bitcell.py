from dataclasses import dataclass

from pecan import rules
from pecan.lef import SITE_WIDTH
from pecan.layout import thin
from pecan.layout.drawing import CONTACTED, HALF, PAD, Drawing, LayoutError, down, gap, strip, up
from pecan.params import Bitcell8T

RAIL = rules.M1_W
EDGE_ACT = rules.ACT_SPACE / 2  # mirrored neighbours share every spacing
EDGE_M1 = rules.M1_SPACE / 2
VIA_PAD = rules.VIA_W / 2 + rules.M1_VIA_ENC
LANDING = 0.155  # half height of a 0.30 um wide bitline landing that meets M1_AREA


@dataclass(frozen=True)
class Frame:
    width: float
    height: float
    nwell_bottom: float
    rail: float
    site: float = SITE_WIDTH


class Plan:
    """Coordinates of one bitcell sizing. Rows from the bottom: VSS rail, read
    stack, storage NMOS, well gap, PMOS, VDD rail."""

    def __init__(self, cell):
        if not isinstance(cell, Bitcell8T):
            raise TypeError(f"expected Bitcell8T, got {type(cell).__name__}")
        if cell.arrangement != "rows":
            raise LayoutError(f"arrangement = {cell.arrangement!r} is not drawn by the rows plan")
        self.cell = cell
        self.site = SITE_WIDTH
        self.overhang = (0.0, 0.0)
        self._columns()
        self._rows()

    # COLUMNS
    def _columns(self):
        c = self.cell
        self.h_wbl = max(CONTACTED, c.ax_w)
        self.h_q = max(CONTACTED, c.ax_w, c.pd_w)
        self.h_vss = max(CONTACTED, c.pd_w, c.rd_w)
        self.h_pq = max(CONTACTED, c.pu_w)
        self.h_rbl = max(CONTACTED, c.ra_w)
        self.h_x = max(c.ra_w, c.rd_w)

        # gate lines are kept by their left edge, so any length on the grid draws
        self.x_wbl = EDGE_ACT + CONTACTED / 2
        self.ax_left = up(self.x_wbl + HALF + gap(c.ax_w, self.h_wbl))
        self.x_q = up(self.ax_left + c.ax_l + gap(c.ax_w, self.h_q) + HALF)
        self.p1_left = up(self.x_q + HALF + max(gap(c.pd_w, self.h_q), gap(c.pu_w, self.h_pq)))

        # cross-couple pads sit off the gate lines, clear of the Q and QB verticals
        self.pad_qb = up(max(self.p1_left + c.pd_l / 2, self.x_q + HALF + rules.M1_SPACE + HALF))
        widest = max(c.pd_l, c.pu_l)
        rail_side = max(
            c.pd_l + gap(c.pd_w, self.h_vss),
            c.pu_l + gap(c.pu_w, self.h_pq),
            c.rd_l + gap(c.rd_w, self.h_vss),
        ) + HALF
        # the QB pad keeps POLY_SPACE from the mirrored line of Q
        pad_side = (self.pad_qb + PAD + rules.POLY_SPACE - self.p1_left + widest) / 2
        # the width, twice x_vss, is a whole number of sites
        self.x_vss = up(self.p1_left + max(rail_side, pad_side), SITE_WIDTH / 2)
        self.width = round(2 * self.x_vss, 4)

        # the storage VSS node reaches the read stack's VSS contact through an Activ tab
        p1_right = self.p1_left + max(c.pd_l, c.rd_l)
        self.tab = (p1_right + rules.POLY_ACT_SPACE, round(self.width - p1_right - rules.POLY_ACT_SPACE, 4))
        if self.tab[1] - self.tab[0] < rules.ACT_W - 1e-9:
            raise LayoutError("no room for the VSS tab between the pull-down gates")
        p2_left = round(self.width - self.p1_left - c.pd_l, 4)
        self.pad_q = up(self.tab[1] + rules.POLY_ACT_SPACE + PAD)
        if self.pad_q - PAD > p2_left + c.pd_l - rules.GRID:
            raise LayoutError("the Q contact pad does not reach its gate line")
        ax2_left = self.width - self.ax_left - c.ax_l
        if self.pad_q + PAD + rules.POLY_SPACE > ax2_left + 1e-9:
            raise LayoutError("the Q contact pad is too close to the write access gate")

        # read stack, X left uncontacted
        # unequal read gates leave a step in X, which must keep ACT_EXT from the wider gate
        self.x_length = rules.POLY_SPACE
        if abs(c.ra_w - c.rd_w) > 1e-9:
            self.x_length = max(rules.POLY_SPACE, rules.ACT_EXT + rules.POLY_ACT_SPACE)
        self.ra_left = round(self.p1_left - self.x_length - c.ra_l, 4)
        self.x_rbl = round(self.ra_left - gap(c.ra_w, self.h_rbl) - HALF, 4)
        if self.x_rbl - CONTACTED / 2 < EDGE_ACT - 1e-9:
            raise LayoutError("read stack does not fit beside the storage columns")
        self.x_rwl = down(min(self.p1_left - rules.POLY_SPACE - PAD, self.ra_left + c.ra_l / 2))

        self.x_wwl_contact = self.x_q - HALF - rules.M1_SPACE - HALF - rules.M1_ENDCAP
        if self.x_wwl_contact + PAD < self.ax_left + rules.GRID:
            raise LayoutError("write word-line contact does not reach the access gate")
        self.wwl_pad = (EDGE_M1, self.x_q - HALF - rules.M1_SPACE)

    # ROWS
    def _rows(self):
        c = self.cell

        # read word line under the read stack
        self.y_rwl = RAIL + rules.M1_SPACE + VIA_PAD
        self.c_bottom = self.y_rwl + HALF + rules.POLYCONT_ACT_SPACE
        self.y_c = self.c_bottom + CONTACTED / 2
        self.c_top = self.c_bottom + max(self.h_rbl, self.h_x, self.h_vss)

        # RBL via lands above the read word line
        self.y_rbl_via = max(
            self.y_c,
            self.y_rwl + rules.MN_W / 2 + rules.MN_SPACE + rules.MN_VIA_ENC + rules.VIA_W / 2,
        )
        pad_width = CONTACTED + 2 * rules.GRID
        bottom = self.y_c - HALF
        self.rbl_pad = (bottom, up(max(self.y_rbl_via + VIA_PAD, bottom + rules.M1_AREA / pad_width) + rules.GRID))
        self.rbl_pad_width = pad_width

        # Q reaches its gate line under the storage row, between the two word-line gate ends
        self.y_q = up(max(
            self.c_top + rules.POLYCONT_ACT_SPACE + HALF,
            self.y_c + HALF + rules.M1_SPACE + HALF,
            self.rbl_pad[1] + rules.M1_SPACE + HALF,
        ))

        # storage NMOS
        self.a_bottom = up(max(
            # the read access gate line ends below the write access line ends
            self.c_bottom + c.ra_w + 2 * rules.POLY_ENDCAP + rules.POLY_SPACE,
            self.c_top + rules.POLY_ENDCAP + rules.POLY_ACT_SPACE,
            self.rbl_pad[1] + rules.M1_SPACE - CONTACTED / 2 + LANDING,
            self.y_q + HALF + rules.POLYCONT_ACT_SPACE,
        ))
        self.y_a = self.a_bottom + CONTACTED / 2
        self.a_top = self.a_bottom + max(self.h_wbl, self.h_q, self.h_vss)
        if self.y_a - rules.MN_W / 2 - (self.y_rbl_via + rules.MN_W / 2) < rules.MN_SPACE - 1e-9:
            raise LayoutError("bitline landings on Metal2 are too close")

        # write word line above the WBL landing
        left, right = self.wwl_pad
        self.wwl_pad_height = max(2 * VIA_PAD, up(rules.M1_AREA / (right - left) + rules.GRID))
        self.y_wwl = up(max(
            self.y_a + LANDING + rules.M1_SPACE + self.wwl_pad_height / 2,
            self.a_top + rules.POLYCONT_ACT_SPACE + HALF,
            self.y_a + rules.MN_W + rules.MN_SPACE,
        ))

        # QB reaches its gate line in the well gap
        self.y_qb = up(self.a_top + rules.POLYCONT_ACT_SPACE + HALF)
        self.b_bottom = up(max(
            self.y_qb + HALF + rules.M1_ENDCAP + rules.M1_SPACE - rules.CONT_ACT_ENC,
            self.y_wwl + self.wwl_pad_height / 2 + rules.M1_SPACE + HALF - CONTACTED / 2,
            self.a_top + rules.NWELL_NACT_SPACE + rules.NWELL_PACT_ENC,
        ))
        self.y_b = self.b_bottom + CONTACTED / 2
        self.b_top = self.b_bottom + self.h_pq
        self.height = up(max(
            self.b_top + rules.NWELL_PACT_ENC,
            self.y_b + HALF + rules.M1_SPACE + RAIL,
        ))
        self.nwell_bottom = self.b_bottom - rules.NWELL_PACT_ENC

        # bitlines on Metal3
        self.x_wbl3 = self.x_wbl
        self.x_wblb3 = self.width - self.x_wbl
        island = up(rules.MN_AREA / rules.MN_W + rules.GRID)
        island_left = self.x_rbl - rules.VIA_W / 2 - rules.MN_ENDCAP
        self.rbl_island = (island_left, island_left + island)
        self.x_rbl3 = self.rbl_island[1] - rules.VIA_W / 2 - rules.MN_ENDCAP
        pitch = rules.MN_W + rules.MN_SPACE
        if self.x_rbl3 - self.x_wbl3 < pitch - 1e-9 or self.x_wblb3 - self.x_rbl3 < pitch - 1e-9:
            raise LayoutError("read bitline does not fit between the write bitlines")
        self.island = island

    @property
    def frame(self):
        return Frame(self.width, self.height, self.nwell_bottom, RAIL)

    def mirror(self, x):
        return round(self.width - x, 4)


def plan(cell):
    if isinstance(cell, Bitcell8T) and cell.arrangement == "thin":
        return thin.Plan(cell)
    return Plan(cell)


def draw(cell):
    if isinstance(cell, Bitcell8T) and cell.arrangement == "thin":
        return thin.draw(cell)
    return _draw_rows(cell)


def _draw_rows(cell):
    plan = Plan(cell)
    p = plan
    c = cell
    d = Drawing(cell.cell)
    m = p.mirror
    w, h = p.width, p.height

    # DIFFUSION
    strip(d, p.c_bottom, [
        ("contact", p.x_rbl, p.h_rbl),
        ("gate", p.ra_left, c.ra_w, c.ra_l),
        ("node", p.h_x),
        ("gate", p.p1_left, c.rd_w, c.rd_l),
        ("contact", p.x_vss, p.h_vss),
    ])
    strip(d, p.a_bottom, [
        ("contact", p.x_wbl, p.h_wbl),
        ("gate", p.ax_left, c.ax_w, c.ax_l),
        ("contact", p.x_q, p.h_q),
        ("gate", p.p1_left, c.pd_w, c.pd_l),
        ("node", p.h_vss),
        ("gate", m(p.p1_left + c.pd_l), c.pd_w, c.pd_l),
        ("contact", m(p.x_q), p.h_q),
        ("gate", m(p.ax_left + c.ax_l), c.ax_w, c.ax_l),
        ("contact", m(p.x_wbl), p.h_wbl),
    ])
    strip(d, p.b_bottom, [
        ("contact", p.x_q, p.h_pq),
        ("gate", p.p1_left, c.pu_w, c.pu_l),
        ("contact", p.x_vss, p.h_pq),
        ("gate", m(p.p1_left + c.pu_l), c.pu_w, c.pu_l),
        ("contact", m(p.x_q), p.h_pq),
    ])

    # VSS tab from the storage row down to the read stack's VSS contact
    d.rect(rules.ACTIV, p.tab[0], p.c_bottom, p.tab[1], p.a_bottom + CONTACTED / 2)

    # IMPLANT AND WELL
    d.rect(rules.NWELL, 0, p.nwell_bottom, w, h)
    gate_left = p.p1_left - rules.PSD_PGATE_ENC
    act_left = p.x_q - CONTACTED / 2 - rules.PSD_PACT_ENC
    psd_left = min(gate_left, act_left)
    d.rect(rules.PSD, psd_left, p.b_bottom - rules.PSD_PGATE_ENC, m(psd_left), h)

    # POLY
    split_ca = (p.c_top + p.a_bottom) / 2
    top = p.b_bottom + c.pu_w + rules.POLY_ENDCAP

    def line(left, length, bottom, top, mirrored=False):
        if mirrored:
            left = m(left + length)
        d.rect(rules.GATPOLY, left, bottom, left + length, top)

    line(p.p1_left, c.rd_l, p.c_bottom - rules.POLY_ENDCAP, split_ca)
    # the QB pad hides the step where the left line changes from pd_l to pu_l
    line(p.p1_left, c.pd_l, split_ca, p.y_qb)
    line(p.p1_left, c.pu_l, p.y_qb, top)
    line(p.p1_left, c.pd_l, p.y_q, p.y_qb, mirrored=True)
    line(p.p1_left, c.pu_l, p.y_qb, top, mirrored=True)
    d.poly_contact(p.pad_qb, p.y_qb)
    d.poly_contact(p.pad_q, p.y_q)

    for mirrored in (False, True):
        line(p.ax_left, c.ax_l, p.a_bottom - rules.POLY_ENDCAP, p.y_wwl, mirrored)
    d.poly_contact(p.x_wwl_contact, p.y_wwl)
    d.poly_contact(m(p.x_wwl_contact), p.y_wwl)

    line(p.ra_left, c.ra_l, p.y_rwl, p.c_bottom + c.ra_w + rules.POLY_ENDCAP)
    d.poly_contact(p.x_rwl, p.y_rwl)

    # METAL1
    d.pin("Metal1", "VSS", 0, 0, w, RAIL)
    d.pin("Metal1", "VDD", 0, h - RAIL, w, h)
    endcap = HALF + rules.M1_ENDCAP
    d.rect(rules.METAL1, p.x_vss - HALF, 0, p.x_vss + HALF, p.y_c + HALF)
    d.rect(rules.METAL1, p.x_vss - endcap, p.y_c - HALF, p.x_vss + endcap, p.y_c + HALF)
    d.rect(rules.METAL1, p.x_vss - HALF, p.y_b - HALF, p.x_vss + HALF, h)
    d.rect(rules.METAL1, p.x_vss - endcap, p.y_b - HALF, p.x_vss + endcap, p.y_b + HALF)

    # Q and QB: verticals, then Q under the storage row and QB in the well gap
    for x, bottom in ((p.x_q, p.y_q - HALF), (m(p.x_q), p.y_a - HALF)):
        d.rect(rules.METAL1, x - HALF, bottom, x + HALF, p.y_b + HALF)
        d.rect(rules.METAL1, x - endcap, p.y_b - HALF, x + endcap, p.y_b + HALF)
    d.rect(rules.METAL1, m(p.x_q) - endcap, p.y_a - HALF, m(p.x_q) + endcap, p.y_a + HALF)
    d.rect(rules.METAL1, p.x_q - HALF, p.y_q - HALF, p.pad_q + endcap, p.y_q + HALF)
    d.rect(rules.METAL1, p.pad_qb - HALF, p.y_qb - HALF, m(p.x_q) + HALF, p.y_qb + HALF)
    d.rect(rules.METAL1, p.pad_qb - HALF, p.y_qb - endcap, p.pad_qb + HALF, p.y_qb + endcap)

    # write bitlines and word line
    left, right = p.wwl_pad
    for x, mirror in ((p.x_wbl, False), (m(p.x_wbl), True)):
        d.rect(rules.METAL1, x - CONTACTED / 2, p.y_a - LANDING, x + CONTACTED / 2, p.y_a + LANDING)
        d.via(rules.VIA1, x, p.y_a)
        x0, x1 = p.x_wbl - CONTACTED / 2, p.x_wbl - CONTACTED / 2 + p.island
        if mirror:
            x0, x1 = m(x1), m(x0)
        d.rect(rules.METAL2, x0, p.y_a - rules.MN_W / 2, x1, p.y_a + rules.MN_W / 2)
        d.via(rules.VIA2, x, p.y_a)

        x0, x1 = (left, right) if not mirror else (m(right), m(left))
        d.rect(rules.METAL1, x0, p.y_wwl - p.wwl_pad_height / 2, x1, p.y_wwl + p.wwl_pad_height / 2)
        d.via(rules.VIA1, (x0 + x1) / 2, p.y_wwl)
    d.pin("Metal2", "WWL", 0, p.y_wwl - rules.MN_W / 2, w, p.y_wwl + rules.MN_W / 2)
    d.pin("Metal3", "WBL", p.x_wbl3 - rules.MN_W / 2, 0, p.x_wbl3 + rules.MN_W / 2, h)
    d.pin("Metal3", "WBLB", p.x_wblb3 - rules.MN_W / 2, 0, p.x_wblb3 + rules.MN_W / 2, h)

    # read bitline and word line
    bottom, top_pad = p.rbl_pad
    d.rect(rules.METAL1, p.x_rbl - p.rbl_pad_width / 2, bottom, p.x_rbl + p.rbl_pad_width / 2, top_pad)
    d.via(rules.VIA1, p.x_rbl, p.y_rbl_via)
    d.rect(rules.METAL2, p.rbl_island[0], p.y_rbl_via - rules.MN_W / 2, p.rbl_island[1], p.y_rbl_via + rules.MN_W / 2)
    d.via(rules.VIA2, p.x_rbl3, p.y_rbl_via)
    d.pin("Metal3", "RBL", p.x_rbl3 - rules.MN_W / 2, 0, p.x_rbl3 + rules.MN_W / 2, h)

    rwl_width = up(rules.M1_AREA / (2 * VIA_PAD) + rules.GRID)
    d.rect(rules.METAL1, p.x_rwl - rwl_width / 2, p.y_rwl - VIA_PAD, p.x_rwl + rwl_width / 2, p.y_rwl + VIA_PAD)
    d.via(rules.VIA1, p.x_rwl, p.y_rwl)
    d.pin("Metal2", "RWL", 0, p.y_rwl - rules.MN_W / 2, w, p.y_rwl + rules.MN_W / 2)

    d.boundary(w, h)
    return d, plan
