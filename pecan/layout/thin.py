from dataclasses import dataclass

from pecan import rules
from pecan.layout.drawing import CONTACTED, HALF, PAD, Drawing, LayoutError, down, gap, strip
from pecan.params import Bitcell8T

WIRE = rules.M1_W / 2
M1_END = HALF + rules.M1_ENDCAP  # contact to the end of its Metal1
LANDING_X = CONTACTED / 2  # via landing on an edge contact, 0.30 x 0.31 for M1_AREA
LANDING_Y = 0.155
VIA_PAD = rules.VIA_W / 2 + rules.M1_VIA_ENC
VIA_END = rules.VIA_W / 2 + rules.MN_ENDCAP
STACK_M1 = round(rules.M1_AREA / (2 * VIA_PAD) + 2 * rules.GRID, 2)  # word-line landing length
STACK_MN = round(rules.MN_AREA / rules.MN_W + rules.GRID, 3)  # word-line island length
TRACK = rules.MN_W + rules.MN_SPACE
PAD_CLEAR = max(PAD + rules.POLY_ACT_SPACE, HALF + rules.POLYCONT_ACT_SPACE)
WELL_GAP = rules.NWELL_NACT_SPACE + rules.NWELL_PACT_ENC
PSD_OVERHANG = round(CONTACTED / 2 + rules.PSD_PACT_ENC, 4)  # pSD around a PMOS contact on the edge
OVERHANG_X = PSD_OVERHANG
OVERHANG_Y = round(PAD, 4)  # word-line poly pads on the top and bottom edges
SITE_LIMIT = 0.10


def clear(gap_x, space):
    """Vertical space needed between two shapes whose x extents are gap_x apart."""
    return space if gap_x < space - 1e-9 else 0.0


def site_width(width):
    steps = round(width / rules.GRID)
    for count in range(round(SITE_LIMIT / rules.GRID), 0, -1):
        if steps % count == 0:
            return round(count * rules.GRID, 4)


def pad_x(left, length):
    return down(left + length / 2)


@dataclass(frozen=True)
class Frame:
    width: float
    height: float
    site: float
    vss: tuple  # y of the two VSS tracks
    vdd: tuple
    nwell: tuple  # bottom and top
    psd: tuple
    psd_overhang: float  # pSD of the edge PMOS contacts reaching into the tap


class Plan:
    """Coordinates of a thin bitcell as it stands in signoff's row. Diffusion strips run
    along the row, from the bottom: storage NMOS (QB side), PMOS, PMOS, storage NMOS
    (Q side), read stack. Contacts sit on the two side edges and in the middle."""

    def __init__(self, cell):
        if not isinstance(cell, Bitcell8T):
            raise TypeError(f"expected Bitcell8T, got {type(cell).__name__}")
        if cell.arrangement != "thin":
            raise LayoutError(f"arrangement = {cell.arrangement!r} is not drawn by the thin plan")
        self.cell = cell
        self._heights()
        self._columns()
        self._wires()
        self._rows()
        self.site = site_width(self.width)
        self.overhang = (OVERHANG_X, OVERHANG_Y)

    # STRIP HEIGHTS
    def _heights(self):
        c = self.cell
        self.h_na = (max(CONTACTED, c.pd_w), max(CONTACTED, c.pd_w, c.ax_w), max(CONTACTED, c.ax_w))
        self.h_p = max(CONTACTED, c.pu_w)
        self.h_nb = (max(CONTACTED, c.ax_w), max(CONTACTED, c.ax_w, c.pd_w), max(CONTACTED, c.pd_w))
        self.h_rs = (max(CONTACTED, c.ra_w), max(c.ra_w, c.rd_w), max(CONTACTED, c.rd_w))

    # COLUMNS
    def _columns(self):
        c = self.cell
        # (w, l, region on the left, region on the right) of each gate; None is the read node X
        first = [(c.pd_w, c.pd_l, self.h_na[0], self.h_na[1]), (c.pu_w, c.pu_l, self.h_p, self.h_p),
                 (c.ax_w, c.ax_l, self.h_nb[0], self.h_nb[1]), (c.ra_w, c.ra_l, self.h_rs[0], None)]
        second = [(c.ax_w, c.ax_l, self.h_na[1], self.h_na[2]), (c.pu_w, c.pu_l, self.h_p, self.h_p),
                  (c.pd_w, c.pd_l, self.h_nb[1], self.h_nb[2]), (c.rd_w, c.rd_l, None, self.h_rs[2])]

        self.a1 = round(HALF + max(gap(w, left) for w, _, left, _ in first), 4)
        self.xm = round(max(self.a1 + length + gap(w, right) for w, length, _, right in first if right) + HALF, 4)
        self.a2 = round(self.xm + HALF + max(gap(w, left) for w, _, left, _ in second if left), 4)
        self.width = round(max(self.a2 + length + gap(w, right) for w, length, _, right in second) + HALF, 4)

        # the read node X is uncontacted, so the read access gate may reach into the middle column
        node = self.a2 - self.a1 - c.ra_l
        if node < rules.POLY_SPACE - 1e-9:
            raise LayoutError(f"ra_l = {c.ra_l:g} um leaves {node:.3f} um between the read gates, under Gat.b "
                              f"({rules.POLY_SPACE:g} um)")
        if abs(c.ra_w - c.rd_w) > 1e-9 and node < rules.ACT_EXT + rules.POLY_ACT_SPACE - 1e-9:
            raise LayoutError(f"ra_l = {c.ra_l:g} um leaves the step in node X within Act.c "
                              f"({rules.ACT_EXT:g} um) of the wider read gate")

        self.x_q = pad_x(self.a1, c.pu_l)
        self.x_qb = pad_x(self.a2, c.pu_l)
        self.x_ax1 = pad_x(self.a1, c.ax_l)
        self.x_rwl = pad_x(self.a1, c.ra_l)
        self.x_wwl = pad_x(self.a2, c.ax_l)
        w = self.width
        if self.x_wwl - self.x_rwl - rules.MN_W < rules.MN_SPACE - 1e-9 or 2 * self.x_rwl - rules.MN_W < rules.MN_SPACE \
                or 2 * (w - self.x_wwl) - rules.MN_W < rules.MN_SPACE - 1e-9:
            raise LayoutError("the word lines on Metal3 do not keep Mn.b")
        if self.x_qb - self.x_q - 2 * PAD < rules.POLY_SPACE - 1e-9:
            raise LayoutError("the cross-couple pads do not keep Gat.b")

    # STACK WIRES
    def _wires(self):
        w = self.width
        edge_m1, edge_mn = rules.M1_SPACE / 2, rules.MN_SPACE / 2
        self.landing_ax2 = self._span([self.x_wwl], STACK_M1, edge_m1, w - edge_m1, "M1.b")
        self.landing_ax1 = self._span([self.x_ax1], STACK_M1, edge_m1, w - edge_m1, "M1.b")
        self.landing_ra = self._span([self.x_rwl], STACK_M1, edge_m1, w - edge_m1, "M1.b")
        self.island_ax2 = self._span([self.x_wwl], STACK_MN, edge_mn, w - edge_mn, "Mn.b")
        self.island_ax1 = self._span([self.x_ax1, self.x_wwl], STACK_MN, edge_mn, w - edge_mn, "Mn.b")
        self.island_ra = self._span([self.x_rwl], STACK_MN, edge_mn, w - edge_mn, "Mn.b")

    @staticmethod
    def _span(vias, length, low, high, rule):
        need = (min(vias) - VIA_END, max(vias) + VIA_END)
        length = max(length, need[1] - need[0])
        left = max(low, need[0] - (length - (need[1] - need[0])) / 2)
        left = min(left, high - length)
        left = down(left)
        right = round(left + length, 4)
        if left < low - 1e-9 or right > high + 1e-9 or left > need[0] + 1e-9 or right < need[1] - 1e-9:
            raise LayoutError(f"no room for a word-line landing between the mirrored neighbours ({rule})")
        return left, right

    # ROWS
    def _rows(self):
        c = self.cell
        w = self.width
        space = rules.M1_SPACE
        xm, x_q, x_qb = self.xm, self.x_q, self.x_qb

        # storage NMOS, QB side, above the WWL stack shared with the cell below
        left, right = self.landing_ax2
        self.yb_na = max(
            rules.POLY_SPACE / 2 + rules.POLY_ENDCAP,
            PAD_CLEAR,
            TRACK - CONTACTED / 2,
            VIA_PAD + clear(abs(xm - (left + right) / 2) - WIRE - (right - left) / 2, space) + M1_END - CONTACTED / 2,
            VIA_PAD + clear(w - WIRE - right, space) + M1_END - CONTACTED / 2,
            VIA_PAD + clear(left - LANDING_X, space) + LANDING_Y - CONTACTED / 2,
        )
        self.yb_na = round(self.yb_na, 4)
        self.y_na = round(self.yb_na + CONTACTED / 2, 4)
        self.na_top = round(self.yb_na + max(self.h_na), 4)
        self.nwell_bottom = round(self.na_top + rules.NWELL_NACT_SPACE, 4)

        # first PMOS
        self.yb_pa = round(self.na_top + WELL_GAP, 4)
        self.y_pa = round(self.yb_pa + CONTACTED / 2, 4)
        self.pa_top = round(self.yb_pa + self.h_p, 4)
        low = self.y_na + TRACK
        high = min(self.y_pa - TRACK, self.y_pa - WIRE - clear(w - LANDING_X - x_qb - WIRE, space) - LANDING_Y)
        self.y_wblb = self._track(low, high, "WBLB")

        # cross-couple pads between the PMOS strips, Q above QB
        self.y_q = round(max(
            self.pa_top + PAD_CLEAR,
            self.y_pa + LANDING_Y + clear(x_q - WIRE - LANDING_X, space) + M1_END,
            self.y_pa + WIRE + clear(xm - M1_END - x_q - WIRE, space) + M1_END,
        ), 4)
        self.y_qb = round(self.pa_top + PAD_CLEAR, 4)
        if x_qb - x_q - 2 * WIRE < space - 1e-9:
            raise LayoutError("the cross-couple wires do not keep M1.b")
        self.yb_pb = round(max(
            self.y_q + PAD_CLEAR,
            self.y_qb + PAD_CLEAR,
            self.y_qb + M1_END + clear(w - LANDING_X - x_qb - WIRE, space) + LANDING_Y - CONTACTED / 2,
            self.y_qb + M1_END + clear(x_qb - WIRE - xm - M1_END, space) + WIRE - CONTACTED / 2,
            self.y_pa + TRACK - CONTACTED / 2,
        ), 4)
        self.y_pb = round(self.yb_pb + CONTACTED / 2, 4)
        self.pb_top = round(self.yb_pb + self.h_p, 4)
        self.nwell_top = round(self.pb_top + rules.NWELL_PACT_ENC, 4)

        # storage NMOS, Q side
        self.yb_nb = round(self.pb_top + WELL_GAP, 4)
        self.y_nb = round(self.yb_nb + CONTACTED / 2, 4)
        self.nb_top = round(self.yb_nb + max(self.h_nb), 4)
        low = max(self.y_pb + TRACK, self.y_pb + WIRE + clear(x_q - WIRE - LANDING_X, space) + LANDING_Y)
        self.y_wbl = self._track(low, self.y_nb - TRACK, "WBL")

        # WWL stack of the Q-side access gate in the split under the read stack
        left, right = self.landing_ax1
        self.y_s = round(max(
            self.nb_top + PAD_CLEAR,
            self.y_nb + TRACK,
            self.y_nb + M1_END + clear(max(xm - WIRE - right, left - xm - WIRE), space) + VIA_PAD,
            self.y_nb + M1_END + clear(left - WIRE, space) + VIA_PAD,
            self.y_nb + LANDING_Y + clear(w - LANDING_X - right, space) + VIA_PAD,
        ), 4)
        if w - WIRE - right < space - 1e-9:
            raise LayoutError("the VSS wire on the edge passes the WWL landing within M1.b")
        if self.a2 - (self.x_ax1 + PAD) < rules.POLY_SPACE - 1e-9:
            raise LayoutError("the WWL pad of the Q-side access gate is within Gat.b of the QB line")

        # read stack
        self.yb_rs = round(max(
            self.y_s + PAD + rules.POLY_SPACE + rules.POLY_ENDCAP,
            self.y_s + PAD_CLEAR,
            self.y_s + TRACK - CONTACTED / 2,
            self.y_s + VIA_PAD + clear(left - LANDING_X, space) + LANDING_Y - CONTACTED / 2,
        ), 4)
        self.y_rs = round(self.yb_rs + CONTACTED / 2, 4)
        self.rs_top = round(self.yb_rs + max(self.h_rs), 4)

        # RWL stack shared with the cell above
        left, right = self.landing_ra
        self.height = round(max(
            self.yb_rs + c.rd_w + rules.POLY_ENDCAP + rules.POLY_SPACE / 2,
            self.rs_top + PAD_CLEAR,
            self.y_rs + TRACK,
            self.y_rs + LANDING_Y + clear(left - LANDING_X, space) + VIA_PAD,
            self.y_rs + M1_END + clear(w - WIRE - right, space) + VIA_PAD,
        ), 4)
        if self.a2 - (self.x_rwl + PAD) < rules.POLY_SPACE - 1e-9:
            raise LayoutError("the RWL pad is within Gat.b of the read driver line")

    @staticmethod
    def _track(low, high, name):
        if high < low - 1e-9:
            raise LayoutError(f"no Metal2 track for {name} between its strips (Mn.b)")
        return max(round(low, 4), down((low + high) / 2))

    @property
    def frame(self):
        return Frame(self.width, self.height, self.site, (self.y_na, self.y_nb), (self.y_pa, self.y_pb),
                     (self.nwell_bottom, self.nwell_top),
                     (self.yb_pa - rules.PSD_PGATE_ENC, self.pb_top + rules.PSD_PGATE_ENC), PSD_OVERHANG)


def draw(cell):
    p = Plan(cell)
    c = cell
    d = Drawing(cell.cell)
    w, h = p.width, p.height

    # DIFFUSION
    strip(d, p.yb_na, [
        ("contact", 0.0, p.h_na[0]),
        ("gate", p.a1, c.pd_w, c.pd_l),
        ("contact", p.xm, p.h_na[1]),
        ("gate", p.a2, c.ax_w, c.ax_l),
        ("contact", w, p.h_na[2]),
    ])
    strip(d, p.yb_pa, [
        ("contact", 0.0, p.h_p),
        ("gate", p.a1, c.pu_w, c.pu_l),
        ("contact", p.xm, p.h_p),
    ])
    strip(d, p.yb_pb, [
        ("contact", p.xm, p.h_p),
        ("gate", p.a2, c.pu_w, c.pu_l),
        ("contact", w, p.h_p),
    ])
    strip(d, p.yb_nb, [
        ("contact", 0.0, p.h_nb[0]),
        ("gate", p.a1, c.ax_w, c.ax_l),
        ("contact", p.xm, p.h_nb[1]),
        ("gate", p.a2, c.pd_w, c.pd_l),
        ("contact", w, p.h_nb[2]),
    ])
    strip(d, p.yb_rs, [
        ("contact", 0.0, p.h_rs[0]),
        ("gate", p.a1, c.ra_w, c.ra_l),
        ("node", p.h_rs[1]),
        ("gate", p.a2, c.rd_w, c.rd_l),
        ("contact", w, p.h_rs[2]),
    ])

    # IMPLANT AND WELL
    # The n-well covers the PMOS contacts on the side edges, because with the well drawn to the
    # pitch their P+ Activ outside it tied VDD to the substrate in the lone cell's extraction.
    # The well stripe of the taps and neighbours gives the rest of NW.c.
    d.rect(rules.NWELL, -CONTACTED / 2, p.nwell_bottom, w + CONTACTED / 2, p.nwell_top)
    psd_bottom, psd_top = p.frame.psd
    d.rect(rules.PSD, -PSD_OVERHANG, psd_bottom, w + PSD_OVERHANG, psd_top)

    # POLY
    def line(left, length, bottom, top):
        d.rect(rules.GATPOLY, left, bottom, left + length, top)

    well_a = down((p.na_top + p.yb_pa) / 2)
    well_b = down((p.pb_top + p.yb_nb) / 2)
    split = down((p.nb_top + p.yb_rs) / 2)
    line(p.a1, c.pd_l, p.yb_na - rules.POLY_ENDCAP, well_a)
    line(p.a1, c.pu_l, well_a, p.y_q)
    line(p.a2, c.ax_l, 0, p.yb_na + c.ax_w + rules.POLY_ENDCAP)
    line(p.a2, c.pu_l, p.y_qb, well_b)
    line(p.a2, c.pd_l, well_b, split)
    line(p.a2, c.rd_l, split, p.yb_rs + c.rd_w + rules.POLY_ENDCAP)
    line(p.a1, c.ax_l, p.yb_nb - rules.POLY_ENDCAP, p.y_s)
    line(p.a1, c.ra_l, p.yb_rs - rules.POLY_ENDCAP, h)
    d.poly_contact(p.x_q, p.y_q)
    d.poly_contact(p.x_qb, p.y_qb)

    # WORD-LINE STACKS
    # the stacks on the bottom and top edges are drawn whole, so the mirrored cell there shares them
    for x_poly, y, x_mn, landing, island in (
            (p.x_wwl, 0.0, p.x_wwl, p.landing_ax2, p.island_ax2),
            (p.x_ax1, p.y_s, p.x_wwl, p.landing_ax1, p.island_ax1),
            (p.x_rwl, h, p.x_rwl, p.landing_ra, p.island_ra)):
        d.poly_contact(x_poly, y)
        d.rect(rules.METAL1, landing[0], y - VIA_PAD, landing[1], y + VIA_PAD)
        d.via(rules.VIA1, x_poly, y)
        d.rect(rules.METAL2, island[0], y - rules.MN_W / 2, island[1], y + rules.MN_W / 2)
        d.via(rules.VIA2, x_mn, y)
    half = rules.MN_W / 2
    d.pin("Metal3", "WWL", p.x_wwl - half, -VIA_END, p.x_wwl + half, h)
    d.pin("Metal3", "RWL", p.x_rwl - half, 0, p.x_rwl + half, h + VIA_END)

    # EDGE CONTACTS
    # each contact on a side edge is drawn whole and centred on it, with its Activ, Metal1 and via
    def landing(x, y):
        d.rect(rules.METAL1, x - LANDING_X, y - LANDING_Y, x + LANDING_X, y + LANDING_Y)
        d.via(rules.VIA1, x, y)

    for x, y in ((0, p.y_na), (0, p.y_pa), (w, p.y_pb), (w, p.y_nb), (0, p.y_rs), (w, p.y_wblb), (0, p.y_wbl)):
        landing(x, y)
    d.rect(rules.METAL1, w - WIRE, p.y_na - M1_END, w + WIRE, p.y_wblb)
    d.rect(rules.METAL1, -WIRE, p.y_wbl, WIRE, p.y_nb + M1_END)
    d.rect(rules.METAL1, w - WIRE, p.y_nb, w + WIRE, p.y_rs + M1_END)

    # CROSS-COUPLE
    xm = p.xm
    d.rect(rules.METAL1, xm - WIRE, p.y_na - M1_END, xm + WIRE, p.y_pa + WIRE)
    d.rect(rules.METAL1, xm - M1_END, p.y_pa - WIRE, p.x_qb + WIRE, p.y_pa + WIRE)
    d.rect(rules.METAL1, p.x_qb - WIRE, p.y_pa - WIRE, p.x_qb + WIRE, p.y_qb + M1_END)
    d.rect(rules.METAL1, xm - WIRE, p.y_pb - WIRE, xm + WIRE, p.y_nb + M1_END)
    d.rect(rules.METAL1, p.x_q - WIRE, p.y_pb - WIRE, xm + M1_END, p.y_pb + WIRE)
    d.rect(rules.METAL1, p.x_q - WIRE, p.y_q - M1_END, p.x_q + WIRE, p.y_pb + WIRE)

    # METAL2 TRACKS
    # a track runs past the edge that holds its via by the via's end cap
    for name, y, via_left in (("VSS", p.y_na, True), ("WBLB", p.y_wblb, False), ("VDD", p.y_pa, True),
                              ("VDD", p.y_pb, False), ("WBL", p.y_wbl, True), ("VSS", p.y_nb, False),
                              ("RBL", p.y_rs, True)):
        left, right = (-VIA_END, w) if via_left else (0, w + VIA_END)
        d.pin("Metal2", name, left, y - half, right, y + half)

    d.boundary(w, h)
    return d, p
