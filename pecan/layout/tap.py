from pecan import rules
from pecan.layout.bitcell import CONTACTED, HALF, PAD, VIA_PAD
from pecan.layout.drawing import Drawing, LayoutError, up
from pecan.layout.thin import CAP, LANDING_Y, ThinFrame
from pecan.lef import SITE_WIDTH
from pecan.params import BitcellTap

TIE_CONTACTS = 2
MARGIN = 0.11  # clear of the neighbouring row cell on either side


def _sizes(tap):
    if not isinstance(tap, BitcellTap):
        raise TypeError(f"expected BitcellTap, got {type(tap).__name__}")
    if tap.cap_w < CONTACTED - 1e-9:
        raise LayoutError(f"cap_w = {tap.cap_w:g} um is under the contacted Activ height of {CONTACTED:g} um")
    device = 2 * (CONTACTED + rules.CONT_GATE_SPACE - rules.CONT_ACT_ENC) + tap.cap_l
    tie = TIE_CONTACTS * rules.CONT_W + (TIE_CONTACTS - 1) * rules.CONT_SPACE + 2 * rules.CONT_ACT_ENC
    return device, tie


def draw(tap, frame):
    if isinstance(frame, ThinFrame):
        return draw_thin(tap, frame)
    device, tie = _sizes(tap)
    d = Drawing(tap.cell)
    h = frame.height

    # decoupling NMOS across the gate, contacted on both sides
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


def draw_thin(tap, frame):
    """Tap of the thin cell: substrate tie under the VSS rail, n-well tie across both VDD rails and the
    decoupling NMOS between the upper VDD rail and the VSS rail on Metal2."""
    device, tie = _sizes(tap)
    d = Drawing(tap.cell)
    h = frame.height
    width = up(max(device, tie) + 2 * MARGIN)
    centre = width / 2
    pitch = rules.CONT_W + rules.CONT_SPACE
    first = centre - (TIE_CONTACTS - 1) * pitch / 2
    reach = centre - first + CAP
    nwell_bottom, nwell_top = frame.nwell
    lower, upper = frame.vdd

    # RAILS
    d.pin("Metal1", "VSS", 0, 0, width, rules.M1_W)
    half = rules.MN_W / 2
    for name, y in (("VDD", lower), ("VDD", upper), ("VSS", frame.vss)):
        d.pin("Metal2", name, 0, y - half, width, y + half)

    # SUBSTRATE TIE
    tie_bottom = rules.ACT_SPACE / 2
    tie_y = tie_bottom + CONTACTED / 2
    if tie_bottom + CONTACTED > nwell_bottom - rules.NWELL_PTIE_SPACE + 1e-9:
        raise LayoutError("NW.f leaves no room for the substrate tie under the n-well")
    d.rect(rules.ACTIV, centre - tie / 2, tie_bottom, centre + tie / 2, tie_bottom + CONTACTED)
    d.rect(rules.PSD, centre - tie / 2 - rules.PSD_TIE_ENC, 0, centre + tie / 2 + rules.PSD_TIE_ENC,
           tie_bottom + CONTACTED + rules.PSD_TIE_ENC)
    for index in range(TIE_CONTACTS):
        d.contact(first + index * pitch, tie_y)
    d.rect(rules.METAL1, centre - reach, 0, centre + reach, tie_y + HALF)

    # WELL TIE
    d.rect(rules.NWELL, 0, nwell_bottom, width, nwell_top)
    well_bottom, well_top = lower - CONTACTED / 2, upper + CONTACTED / 2
    if well_bottom < nwell_bottom + rules.NWELL_TIE_ENC - 1e-9 or well_top > nwell_top - rules.NWELL_TIE_ENC + 1e-9:
        raise LayoutError("NW.e leaves no room for the n-well tie inside the stripe")
    d.rect(rules.ACTIV, centre - tie / 2, well_bottom, centre + tie / 2, well_top)
    for y in (lower, upper):
        for index in range(TIE_CONTACTS):
            d.contact(first + index * pitch, y)
        d.via(rules.VIA1, centre, y)
    d.rect(rules.METAL1, centre - reach, lower - LANDING_Y, centre + reach, upper + LANDING_Y)

    # DECOUPLING NMOS
    # the gate contact sits below the device, between it and the well tie, and its Metal1 drops onto the tie
    cap_bottom = up(max(nwell_top + rules.NWELL_NACT_SPACE,
                        well_top + 2 * (HALF + rules.POLYCONT_ACT_SPACE)))
    cap_height = max(CONTACTED, tap.cap_w)
    cap_y = cap_bottom + CONTACTED / 2
    gate_y = cap_bottom - HALF - rules.POLYCONT_ACT_SPACE
    if cap_bottom + tap.cap_w + rules.POLY_ENDCAP > h - rules.POLY_SPACE / 2 + 1e-9:
        raise LayoutError("Gat.c leaves no room for the decoupling NMOS above the n-well")
    d.rect(rules.ACTIV, centre - device / 2, cap_bottom, centre + device / 2, cap_bottom + cap_height)
    d.rect(rules.GATPOLY, centre - tap.cap_l / 2, gate_y, centre + tap.cap_l / 2,
           cap_bottom + tap.cap_w + rules.POLY_ENDCAP)
    d.poly_contact(centre, gate_y)
    d.rect(rules.METAL1, centre - HALF, upper, centre + HALF, gate_y)
    d.rect(rules.METAL1, centre - CAP, gate_y - HALF, centre + CAP, gate_y + HALF)

    side = device / 2 - CONTACTED / 2
    for x in (centre - side, centre + side):
        d.contact(x, cap_y)
        d.rect(rules.METAL1, x - CAP, cap_y - HALF, x + CAP, cap_y + HALF)
        d.rect(rules.METAL1, x - HALF, cap_y, x + HALF, frame.vss)
    d.rect(rules.METAL1, centre - side - HALF, frame.vss - VIA_PAD, centre + side + HALF, frame.vss + VIA_PAD)
    d.via(rules.VIA1, centre, frame.vss)

    d.boundary(width, h)
    return d, width
