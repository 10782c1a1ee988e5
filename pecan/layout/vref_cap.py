from pecan import rules
from pecan.layout.bitcell import CONTACTED, EDGE_ACT, HALF, PAD, VIA_PAD
from pecan.layout.drawing import Drawing, LayoutError, up
from pecan.layout.logic import VIA_END, spread
from pecan.layout.sleep_header import Device
from pecan.params import VrefCap, finger

EDGE_M3 = rules.MN_SPACE / 2
BAR = PAD  # half height of the poly and Metal3 bars on VREF


def _check(cell):
    if not isinstance(cell, VrefCap):
        raise TypeError(f"expected VrefCap, got {type(cell).__name__}")
    width = finger(cell, "cap")
    if width < CONTACTED - 1e-9:
        raise LayoutError(f"{cell.cell}: cap fingers of {width:g} um are under the contacted Activ height of "
                          f"{CONTACTED:g} um")
    return width


def draw(cell):
    finger_w = _check(cell)
    d = Drawing(cell.cell)
    device = Device(EDGE_ACT, finger_w, cell.cap_l, cell.cap_fingers)
    w = round(device.right + EDGE_ACT, 4)

    # ROWS FROM THE BOTTOM
    # substrate tie under the VSS rail, the fingers, then the VREF bars
    tie_bottom = up(rules.PSD_SPACE / 2 + rules.PSD_TIE_ENC)
    tie_top = round(tie_bottom + CONTACTED, 4)
    vss_top = round(tie_bottom + CONTACTED / 2 + HALF, 4)
    bottom = up(max(
        tie_top + rules.ACT_SPACE,
        tie_top + rules.PSD_TIE_ENC + max(rules.PSD_NACT_SPACE, rules.PSD_NGATE_SPACE),
        tie_top + rules.POLY_ACT_SPACE + rules.POLY_ENDCAP,
    ))
    top = round(bottom + finger_w, 4)
    contacts = spread(bottom, top)
    column_top = round(contacts[-1] + HALF + rules.M1_ENDCAP, 4)
    y_bar = up(max(
        top + rules.POLYCONT_ACT_SPACE + HALF,
        top + rules.POLY_ACT_SPACE + BAR,
        column_top + rules.M1_SPACE + VIA_PAD,
    ))
    h = up(y_bar + max(
        BAR + rules.POLY_SPACE / 2,
        BAR + EDGE_M3,
        VIA_PAD + rules.M1_SPACE / 2,
    ))

    # every Activ must lie within the latch-up distance of the substrate tie
    reach = round(top - tie_top, 4)
    if reach > rules.LATCHUP_TIE_UM + 1e-9:
        raise LayoutError(f"{cell.cell}: LU.b, the cap Activ reaches {reach:g} um from the substrate tie, over "
                          f"{rules.LATCHUP_TIE_UM:g} um")

    # SUBSTRATE TIE
    tie_left = tie_bottom  # pSD.b at the sides as at the bottom edge
    d.rect(rules.ACTIV, tie_left, tie_bottom, w - tie_left, tie_top)
    d.rect(rules.PSD, tie_left - rules.PSD_TIE_ENC, tie_bottom - rules.PSD_TIE_ENC,
           w - tie_left + rules.PSD_TIE_ENC, tie_top + rules.PSD_TIE_ENC)
    for x in spread(tie_left, w - tie_left):
        d.contact(x, tie_bottom + CONTACTED / 2)
    d.pin("Metal1", "VSS", 0, 0, w, vss_top)

    # FINGERS
    # every source and drain column is on VSS and strapped down into the rail
    d.rect(rules.ACTIV, device.left, bottom, device.right, top)
    for index in range(cell.cap_fingers + 1):
        x = device.column(index)
        for y in contacts:
            d.contact(x, y)
        d.rect(rules.METAL1, x - HALF, vss_top - HALF, x + HALF, column_top)
    for index in range(cell.cap_fingers):
        gate = device.gate(index)
        d.rect(rules.GATPOLY, gate, bottom - rules.POLY_ENDCAP, gate + cell.cap_l, y_bar)

    # VREF
    # Gate contacts stay on the gate lines, Via1 sits over the columns and Via2 over the gate centres, to avoid
    # stacking a via on a contact or on another via.
    gate_contacts = [x for index in range(cell.cap_fingers)
                     for x in spread(device.gate(index), device.gate(index) + cell.cap_l, rules.CONT_POLY_ENC)]
    last = device.gate(cell.cap_fingers - 1) + cell.cap_l
    d.rect(rules.GATPOLY, min(device.gate(0), gate_contacts[0] - PAD), y_bar - BAR,
           max(last, gate_contacts[-1] + PAD), y_bar + BAR)
    for x in gate_contacts:
        d.contact(x, y_bar)

    columns = [device.column(index) for index in range(cell.cap_fingers + 1)]
    d.rect(rules.METAL1, columns[0] - VIA_END, y_bar - VIA_PAD, columns[-1] + VIA_END, y_bar + VIA_PAD)
    d.rect(rules.METAL2, columns[0] - VIA_END, y_bar - rules.MN_W / 2, columns[-1] + VIA_END, y_bar + rules.MN_W / 2)
    for x in columns:
        d.via(rules.VIA1, x, y_bar)
    for index in range(cell.cap_fingers):
        d.via(rules.VIA2, device.gate(index) + cell.cap_l / 2, y_bar)
    d.pin("Metal3", "VREF", EDGE_M3, y_bar - BAR, w - EDGE_M3, y_bar + BAR)

    d.boundary(w, h)
    return d
