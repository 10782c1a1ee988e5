from pecan import rules
from pecan.layout.bitcell import HALF, VIA_PAD
from pecan.layout.drawing import LayoutError, up
from pecan.layout.logic import (ENDCAP, LINE_CLEAR, PAD, PAD_CLEAR, PAD_OVERLAP, PAD_PITCH, VIA_END, Column, Gate,
                                RailTieBlock)
from pecan.layout.thin import ThinFrame
from pecan.params import WordlineDriver

BAR_PITCH = rules.MN_W + rules.MN_SPACE  # Metal2 pin bars
BAR_INSET = rules.MN_SPACE / 2  # SEL and WL bars stop short of the sides, which copies abut
# The EN via landing on the lower track lies under the NB line on the upper one.
TRACK_PITCH = VIA_PAD + rules.M1_SPACE + HALF
EN_CLEAR = HALF + rules.M1_SPACE + VIA_END  # SEL line to the EN via
EN_LANDING = up(rules.M1_AREA / (2 * VIA_PAD) + rules.GRID)  # the EN net's only Metal1, grown right for M1.d
DEVICES = ["XMN1 and XMP1 (SEL)", "XMN2 and XMP2 (EN)", "XMIN and XMIP (the inverter)"]


def plan(cell, frame):
    if not isinstance(cell, WordlineDriver):
        raise TypeError(f"expected WordlineDriver, got {type(cell).__name__}")
    if not isinstance(frame, ThinFrame):
        raise LayoutError(f"the word-line driver is drawn at the thin cell's pitch, not from {type(frame).__name__}")
    c = cell
    gates = [
        Gate("SEL", c.nand_n_w, c.wl_l, c.nand_p_w, c.wl_l),
        Gate("EN", c.nand_n_w, c.wl_l, c.nand_p_w, c.wl_l),
        Gate("NB", c.inv_n_w, c.wl_l, c.inv_p_w, c.wl_l),
    ]
    # NAND stack NB-SEL-N1-EN-VSS, parallel pull-ups, then the inverter
    columns = [Column("NB", "VDD"), Column(None, "NB"), Column("VSS", "VDD"), Column("WL", "WL")]
    width = round(c.tiers * frame.width, 4)
    b = RailTieBlock(cell.cell, columns, gates, width, DEVICES, vias=[3])

    b.x[0] = b.first_column()
    b.left[0] = b.gate_after(0)
    b.x[1] = b.column_after(0)

    # SEL and EN pads on the lower track, SEL joined to a line down the uncontacted column 1
    b.pads["SEL"] = b.pad(0, b.target(0), low=b.x[0] + LINE_CLEAR)
    en_low = max(b.x[1] + EN_CLEAR, b.pads["SEL"] + PAD_PITCH)
    length = gates[1].length
    b.left[1] = up(max(b.gate_after(1), b.pads["SEL"] + PAD_CLEAR, en_low - PAD - length + PAD_OVERLAP))
    b.pads["EN"] = b.pad(1, b.target(1), low=en_low)
    b.x[2] = b.column_after(1)

    # NB pad on the upper track, clear of the EN line and of the EN pad below it
    nb_low = max(b.right_of(1) + PAD_CLEAR, b.pads["EN"] + PAD_PITCH)
    gate = gates[2]
    b.left[2] = up(max(
        b.gate_after(2),
        b.pads["EN"] + PAD_CLEAR,
        nb_low + LINE_CLEAR - gate.length - b.clearance(2, 3) - HALF,
        nb_low - PAD - gate.length + PAD_OVERLAP,
    ))
    en_right = b.pads["EN"] - VIA_END + EN_LANDING
    b.x[3] = up(max(b.column_after(2), nb_low + LINE_CLEAR, en_right + rules.M1_SPACE + HALF))
    b.pads["NB"] = b.pad(2, b.target(2), nb_low, b.x[3] - LINE_CLEAR)
    b.finish(TRACK_PITCH)

    # Metal2 pin bars: SEL below EN, WL on the via at the top WL contact
    b.y_en = b.y_low
    b.y_sel = round(b.y_en - BAR_PITCH, 4)
    b.y_wl = b.contacts("pmos", 3)[-1]
    if b.y_sel - VIA_END < b.vss_top + rules.M1_WIDE_SPACE - 1e-9:
        raise LayoutError(f"{cell.cell}: no room for the SEL via above the VSS rail")
    if b.y_wl - b.y_en < BAR_PITCH - 1e-9:
        raise LayoutError(f"{cell.cell}: the WL bar is too close to the EN bar")
    return b


def draw(cell, frame):
    b = plan(cell, frame)
    d = b.draw([b.y_up, b.y_up, b.y_low])
    b.rails(d)
    w = b.width

    # SEL from its pad along the lower track and down column 1 to its via
    x, y = b.pads["SEL"], b.y_low
    d.poly_contact(x, y)
    d.rect(rules.METAL1, x - ENDCAP, y - HALF, b.x[1] + HALF, y + HALF)
    d.rect(rules.METAL1, b.x[1] - HALF, b.y_sel, b.x[1] + HALF, y + HALF)
    d.rect(rules.METAL1, b.x[1] - VIA_PAD, b.y_sel - VIA_END, b.x[1] + VIA_PAD, b.y_sel + VIA_END)
    d.via(rules.VIA1, b.x[1], b.y_sel)
    d.pin("Metal2", "SEL", BAR_INSET, b.y_sel - rules.MN_W / 2, w - BAR_INSET, b.y_sel + rules.MN_W / 2)

    # EN via on its pad
    x = b.pads["EN"]
    d.poly_contact(x, b.y_en)
    d.rect(rules.METAL1, x - VIA_END, b.y_en - VIA_PAD, x - VIA_END + EN_LANDING, b.y_en + VIA_PAD)
    d.via(rules.VIA1, x, b.y_en)
    d.pin("Metal2", "EN", 0, b.y_en - rules.MN_W / 2, w, b.y_en + rules.MN_W / 2)

    # NB from the NMOS drain and the PMOS drains to the inverter gate
    d.poly_contact(b.pads["NB"], b.y_up)
    b.column_strap(d, "nmos", 0, b.y_up + HALF)
    b.column_strap(d, "pmos", 1, b.y_up - HALF)
    d.rect(rules.METAL1, b.x[0] - HALF, b.y_up - HALF, b.pads["NB"] + ENDCAP, b.y_up + HALF)

    # WL from the via on the top PMOS contact
    b.through(d, 3)
    d.pin("Metal2", "WL", BAR_INSET, b.y_wl - rules.MN_W / 2, w - BAR_INSET, b.y_wl + rules.MN_W / 2)
    return d
