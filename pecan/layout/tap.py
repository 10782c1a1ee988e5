from pecan import rules
from pecan.layout import thin
from pecan.layout.drawing import CONTACTED, HALF, PAD, Drawing, LayoutError, down, up
from pecan.lef import SITE_WIDTH
from pecan.params import BitcellTap

TIE_CONTACTS = 2
MARGIN = 0.11  # clear of the neighbouring row cell on either side


def draw(tap, frame):
    if not isinstance(tap, BitcellTap):
        raise TypeError(f"expected BitcellTap, got {type(tap).__name__}")
    if tap.cap_w < CONTACTED - 1e-9:
        raise LayoutError(f"cap_w = {tap.cap_w:g} um is under the contacted Activ height of {CONTACTED:g} um")
    if isinstance(frame, thin.Frame):
        return _draw_thin(tap, frame)
    d = Drawing(tap.cell)
    h = frame.height

    # decoupling NMOS across the gate, contacted on both sides
    device = 2 * (CONTACTED + rules.CONT_GATE_SPACE - rules.CONT_ACT_ENC) + tap.cap_l
    tie = TIE_CONTACTS * rules.CONT_W + (TIE_CONTACTS - 1) * rules.CONT_SPACE + 2 * rules.CONT_ACT_ENC
    width = up(max(device, tie) + 2 * MARGIN, SITE_WIDTH)  # whole sites
    centre = width / 2

    # RAILS
    d.pin("Metal1", "VSS", 0, 0, width, frame.rail)
    d.pin("Metal1", "VDD", 0, h - frame.rail, width, h)

    # SUBSTRATE TIE
    tie_bottom = rules.ACT_SPACE / 2
    tie_y = tie_bottom + CONTACTED / 2
    d.rect(rules.ACTIV, centre - tie / 2, tie_bottom, centre + tie / 2, tie_bottom + CONTACTED)
    psd_top = tie_bottom + CONTACTED + rules.PSD_TIE_ENC
    d.rect(rules.PSD, centre - tie / 2 - rules.PSD_TIE_ENC, 0, centre + tie / 2 + rules.PSD_TIE_ENC, psd_top)
    pitch = rules.CONT_W + rules.CONT_SPACE
    first = centre - (TIE_CONTACTS - 1) * pitch / 2
    for index in range(TIE_CONTACTS):
        d.contact(first + index * pitch, tie_y)
    tie_metal = HALF + rules.M1_ENDCAP

    # DECOUPLING NMOS
    cap_bottom = up(psd_top + rules.PSD_NGATE_SPACE)
    cap_height = max(CONTACTED, tap.cap_w)
    cap_y = cap_bottom + CONTACTED / 2
    d.rect(rules.ACTIV, centre - device / 2, cap_bottom, centre + device / 2, cap_bottom + cap_height)
    d.rect(rules.GATPOLY, centre - tap.cap_l / 2, cap_bottom - rules.POLY_ENDCAP,
           centre + tap.cap_l / 2, cap_bottom + tap.cap_w)
    side = device / 2 - CONTACTED / 2
    # one piece of Metal1 over the tie and both capacitor straps
    reach = max(centre - first + tie_metal, side + HALF)
    d.rect(rules.METAL1, centre - reach, 0, centre + reach, tie_y + HALF)
    for x in (centre - side, centre + side):
        d.contact(x, cap_y)
        d.rect(rules.METAL1, x - HALF, 0, x + HALF, cap_y + HALF + rules.M1_ENDCAP)
    gate_y = up(max(
        cap_bottom + cap_height + rules.POLYCONT_ACT_SPACE + HALF,
        cap_y + HALF + rules.M1_ENDCAP + rules.M1_SPACE + HALF + rules.M1_ENDCAP,
    ))
    d.rect(rules.GATPOLY, centre - tap.cap_l / 2, cap_bottom + tap.cap_w, centre + tap.cap_l / 2, gate_y)
    d.poly_contact(centre, gate_y)
    d.rect(rules.METAL1, centre - HALF, gate_y - HALF - rules.M1_ENDCAP, centre + HALF, h)

    # WELL TIE
    d.rect(rules.NWELL, 0, frame.nwell_bottom, width, h)
    well_bottom = up(max(frame.nwell_bottom + rules.NWELL_TIE_ENC, gate_y + PAD + rules.POLY_ACT_SPACE))
    if well_bottom + CONTACTED > h - rules.NWELL_TIE_ENC + 1e-9:
        raise LayoutError("no room for the n-well tie under the VDD rail")
    well_y = well_bottom + CONTACTED / 2
    d.rect(rules.ACTIV, centre - tie / 2, well_bottom, centre + tie / 2, well_bottom + CONTACTED)
    for index in range(TIE_CONTACTS):
        d.contact(first + index * pitch, well_y)
    d.rect(rules.METAL1, first - HALF - rules.M1_ENDCAP, well_y - HALF,
           first + (TIE_CONTACTS - 1) * pitch + HALF + rules.M1_ENDCAP, h)

    d.boundary(width, h)
    return d, width


# THIN ARRANGEMENT
# The cell's shapes on its side edges reach into the tap. Activ and Metal1 keep their
# spacing from that strip, and N+ Activ keeps pSD.d from the cell's pSD, so the tap's own
# devices stand in the middle.

def _draw_thin(tap, frame):
    d = Drawing(tap.cell)
    h = frame.height
    clear_act = CONTACTED / 2 + rules.ACT_SPACE
    clear_nplus = frame.psd_overhang + rules.PSD_NACT_SPACE
    device = 2 * (CONTACTED + rules.CONT_GATE_SPACE - rules.CONT_ACT_ENC) + tap.cap_l
    pitch = 0.40  # substrate tie contacts, leaving room for the via between them
    tie = pitch / 2 + HALF + rules.CONT_ACT_ENC
    width = up(max(device + 2 * clear_act, CONTACTED + 2 * clear_nplus, 2 * (clear_act + tie)), frame.site)
    centre = down(width / 2)
    vss_a, vss_b = frame.vss
    vdd_a, vdd_b = frame.vdd
    landing_x, landing_y = CONTACTED / 2, 0.155
    via_pad = rules.VIA_W / 2 + rules.M1_VIA_ENC

    # RAILS
    for name, y in (("VSS", vss_a), ("VDD", vdd_a), ("VDD", vdd_b), ("VSS", vss_b)):
        d.pin("Metal2", name, 0, y - rules.MN_W / 2, width, y + rules.MN_W / 2)
    d.rect(rules.NWELL, 0, frame.nwell[0], width, frame.nwell[1])

    # SUBSTRATE TIE on the lower VSS track
    d.rect(rules.ACTIV, centre - tie, vss_a - CONTACTED / 2, centre + tie, vss_a + CONTACTED / 2)
    enclosure = rules.PSD_TIE_ENC
    d.rect(rules.PSD, centre - tie - enclosure, vss_a - CONTACTED / 2 - enclosure,
           centre + tie + enclosure, vss_a + CONTACTED / 2 + enclosure)
    for x in (centre - pitch / 2, centre + pitch / 2):
        d.contact(x, vss_a)
    d.rect(rules.METAL1, centre - pitch / 2 - HALF - rules.M1_ENDCAP, vss_a - via_pad,
           centre + pitch / 2 + HALF + rules.M1_ENDCAP, vss_a + via_pad)
    d.via(rules.VIA1, centre, vss_a)
    if vss_a + CONTACTED / 2 + rules.NWELL_PTIE_SPACE > frame.nwell[0] + 1e-9:
        raise LayoutError("the substrate tie is within NW.f of the n-well")

    # WELL TIE between the VDD tracks
    middle = down((vdd_a + vdd_b) / 2)
    reach = rules.CONT_SPACE / 2 + rules.CONT_W + rules.CONT_ACT_ENC
    d.rect(rules.ACTIV, centre - CONTACTED / 2, middle - reach, centre + CONTACTED / 2, middle + reach)
    for y in (middle - (rules.CONT_SPACE + rules.CONT_W) / 2, middle + (rules.CONT_SPACE + rules.CONT_W) / 2):
        d.contact(centre, y)
    for y in (vdd_a, vdd_b):
        d.rect(rules.METAL1, centre - landing_x, y - landing_y, centre + landing_x, y + landing_y)
        d.via(rules.VIA1, centre, y)
        d.via(rules.VIA2, centre, y)
    if middle - reach < frame.nwell[0] + rules.NWELL_TIE_ENC - 1e-9 or middle + reach > frame.nwell[1] - rules.NWELL_TIE_ENC + 1e-9:
        raise LayoutError("the n-well tie does not keep NW.e inside the well")

    # DECOUPLING NMOS on the upper VSS track, its gate reaching down to the well tie's wire
    bottom = vss_b - CONTACTED / 2
    top = bottom + max(CONTACTED, tap.cap_w)
    gate_left = down(centre - tap.cap_l / 2)
    gate_right = round(gate_left + tap.cap_l, 4)
    sides = (gate_left - rules.CONT_GATE_SPACE - HALF, gate_right + rules.CONT_GATE_SPACE + HALF)
    d.rect(rules.ACTIV, sides[0] - CONTACTED / 2, bottom, sides[1] + CONTACTED / 2, top)
    for x in sides:
        d.contact(x, vss_b)
        d.rect(rules.METAL1, x - landing_x, vss_b - landing_y, x + landing_x, vss_b + landing_y)
        d.via(rules.VIA1, x, vss_b)
    side_gap = max(0.0, rules.M1_SPACE - (sides[1] - landing_x - centre - HALF))
    pad_y = down(min(bottom - PAD - rules.POLY_ACT_SPACE, bottom - HALF - rules.POLYCONT_ACT_SPACE,
                     vss_b - landing_y - (rules.M1_SPACE if side_gap else 0) - HALF - rules.M1_ENDCAP))
    gate_top = bottom + tap.cap_w + rules.POLY_ENDCAP
    if gate_top > h - rules.POLY_SPACE / 2 + 1e-9:
        raise LayoutError(f"cap_w = {tap.cap_w:g} um leaves no room for the decoupling gate's end cap (Gat.c) under the top edge")
    if pad_y - PAD < middle + reach + rules.POLY_ACT_SPACE - 1e-9:
        raise LayoutError("the decoupling gate pad is within Gat.d of the n-well tie")
    d.rect(rules.GATPOLY, gate_left, pad_y, gate_right, gate_top)
    d.poly_contact(centre, pad_y)
    d.rect(rules.METAL1, centre - HALF, vdd_a, centre + HALF, pad_y + HALF + rules.M1_ENDCAP)

    # STRAPS on Metal3 join the tracks of stacked rows
    half = rules.MN_W / 2
    d.pin("Metal3", "VDD", centre - half, 0, centre + half, h)
    strap = round(centre - rules.MN_W - rules.MN_SPACE, 4)
    d.pin("Metal3", "VSS", strap - half, 0, strap + half, h)
    for y in (vss_a, vss_b):
        d.via(rules.VIA2, strap, y)

    d.boundary(width, h)
    return d, width
