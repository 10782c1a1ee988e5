from dataclasses import dataclass

from pecan import rules
from pecan.layout.bitcell import CONTACTED, HALF
from pecan.layout.drawing import Drawing, LayoutError, down, up
from pecan.params import SleepHeader

# RULES NOT IN pecan.rules
PSD_NTIE_SPACE = 0.03  # pSD.d1, N+Activ in NWell
MN_WIDE_SPACE = 0.24  # Mn.e, both straps are wider than 0.39
MN_HUGE_SPACE = 0.60  # Mn.f
MN_HUGE_W = 10.0  # Mn.f

COLUMN = 0.29  # source and drain Metal1, under the M1.e width of 0.30
PAD = CONTACTED / 2  # half side of a contact pad on poly or Metal1
REGION = round(rules.CONT_W + 2 * rules.CONT_GATE_SPACE, 4)  # shared source or drain between two gates
END = round(rules.CONT_ACT_ENC + rules.CONT_W + rules.CONT_GATE_SPACE, 4)  # outer source or drain
CONTACT_PITCH = round(rules.CONT_W + rules.CONT_SPACE, 4)
VIA_PITCH = round(rules.VIA_W + rules.VIA_SPACE, 4)
COLUMN_INSET = round(rules.CONT_ACT_ENC - rules.M1_ENDCAP, 4)  # column end inside the Activ edge


@dataclass(frozen=True)
class Device:
    left: float  # Activ
    width: float  # channel width, the Activ height
    length: float
    fingers: int

    @property
    def pitch(self):
        return round(self.length + REGION, 4)

    @property
    def right(self):
        return round(self.left + 2 * END + self.fingers * self.length + (self.fingers - 1) * REGION, 4)

    def column(self, index):
        return round(self.left + rules.CONT_ACT_ENC + HALF + index * self.pitch, 4)

    def gate(self, index):
        return round(self.column(index) + HALF + rules.CONT_GATE_SPACE, 4)


def _check(header):
    if not isinstance(header, SleepHeader):
        raise TypeError(f"expected SleepHeader, got {type(header).__name__}")
    widths = [("hdr_w", header.hdr_w)]
    if header.clamp:
        widths.append(("clamp_w", header.clamp_w))
    for name, value in widths:
        if value < CONTACTED - 1e-9:
            raise LayoutError(f"{name} = {value:g} um is under the contacted Activ height of {CONTACTED:g} um")


def _contacts(start, end):
    """Centres of contacts spread evenly between two opposite edges of an Activ."""
    span = end - start - 2 * rules.CONT_ACT_ENC - rules.CONT_W
    count = int(span / CONTACT_PITCH + 1e-6) + 1
    first = start + rules.CONT_ACT_ENC + HALF + down((span - (count - 1) * CONTACT_PITCH) / 2)
    return [round(first + index * CONTACT_PITCH, 4) for index in range(count)]


def _via_rows(bottom, top):
    """Centres of Via1 between the bottom and top of the metal that must enclose them."""
    rows = []
    y = bottom + rules.VIA_W / 2
    while y + rules.VIA_W / 2 <= top + 1e-9:
        rows.append(round(y, 4))
        y += VIA_PITCH
    return rows


def draw(header):
    _check(header)
    d = Drawing(header.cell)
    devices = [Device(rules.NWELL_PACT_ENC, header.hdr_w, header.hdr_l, header.hdr_fingers)]
    main = devices[0]
    tallest = max(header.hdr_w, header.clamp_w) if header.clamp else header.hdr_w

    # ROWS FROM THE BOTTOM
    # substrate tie, SLEEP bus over the poly bar, PMOS row, n-well tie
    ptie_bottom = rules.PSD_TIE_ENC
    ptie_top = round(ptie_bottom + CONTACTED, 4)
    y_sleep = up(ptie_top + rules.M1_WIDE_SPACE + PAD)
    bus_top = round(y_sleep + PAD, 4)
    act_bottom = up(max(
        bus_top + rules.POLY_ENDCAP,
        bus_top + rules.M1_WIDE_SPACE - COLUMN_INSET,
        ptie_top + rules.NWELL_PTIE_SPACE + rules.NWELL_PACT_ENC,
    ))
    act_top = round(act_bottom + tallest, 4)
    nwell_bottom = round(act_bottom - rules.NWELL_PACT_ENC, 4)
    psd_top = round(act_top + rules.PSD_PGATE_ENC, 4)
    ntie_bottom = up(max(
        psd_top + PSD_NTIE_SPACE,
        act_top + rules.POLY_ENDCAP + rules.POLY_ACT_SPACE,
        act_top + rules.ACT_SPACE,
    ))
    ntie_top = round(ntie_bottom + CONTACTED, 4)
    height = round(ntie_top + rules.NWELL_TIE_ENC, 4)

    # every P+ Activ must lie within the latch-up distance of the n-well tie above it
    reach = round(ntie_bottom - act_bottom, 4)
    if reach > rules.LATCHUP_TIE_UM + 1e-9:
        raise LayoutError(f"LU.a: the PMOS Activ reaches {reach:g} um from the n-well tie, over "
                          f"{rules.LATCHUP_TIE_UM:g} um")

    # COLUMNS FROM THE LEFT
    gate_contacts = [rules.snap(main.gate(index) + main.length / 2) for index in range(main.fingers)]
    bar = (min(main.gate(0), gate_contacts[0] - PAD),
           round(max(main.gate(main.fingers - 1) + main.length, gate_contacts[-1] + PAD), 4))
    bus_right = round(gate_contacts[-1] + HALF + rules.M1_ENDCAP, 4)
    right = main.right
    if header.clamp:
        # drain column and gate pad of the clamp clear the SLEEP bus and poly bar
        drain_offset = rules.CONT_ACT_ENC + HALF
        pad_offset = drain_offset + HALF + rules.CONT_GATE_SPACE + min(0.0, header.clamp_l / 2 - PAD)
        clamp_left = up(max(
            main.right + rules.ACT_SPACE,
            main.column(main.fingers) + COLUMN / 2 + rules.M1_WIDE_SPACE + COLUMN / 2 - drain_offset,
            bus_right + rules.M1_WIDE_SPACE + COLUMN / 2 - drain_offset,
            bar[1] + rules.POLY_SPACE + rules.GRID - pad_offset,  # one grid step for the snapped pad
        ))
        devices.append(Device(clamp_left, header.clamp_w, header.clamp_l, 1))
        right = devices[1].right
    width = round(right + rules.NWELL_PACT_ENC, 4)

    # WELL AND IMPLANT
    d.rect(rules.NWELL, 0, nwell_bottom, width, height)
    d.rect(rules.PSD, 0, 0, width, psd_top)

    # SUBSTRATE TIE
    d.rect(rules.ACTIV, rules.PSD_TIE_ENC, ptie_bottom, width - rules.PSD_TIE_ENC, ptie_top)
    for x in _contacts(rules.PSD_TIE_ENC, width - rules.PSD_TIE_ENC):
        d.contact(x, (ptie_bottom + ptie_top) / 2)
    d.pin("Metal1", "VSS", 0, ptie_bottom, width, ptie_top)

    # N-WELL TIE
    ntie_left, ntie_right = rules.NWELL_TIE_ENC, round(width - rules.NWELL_TIE_ENC, 4)
    d.rect(rules.ACTIV, ntie_left, ntie_bottom, ntie_right, ntie_top)
    for x in _contacts(ntie_left, ntie_right):
        d.contact(x, (ntie_bottom + ntie_top) / 2)
    d.rect(rules.METAL1, ntie_left, ntie_bottom, ntie_right, ntie_top)

    # HEADER FINGERS
    # even columns are sources on VDD, odd columns drains on VVDD
    vdd_columns, vvdd_columns = [], []
    d.rect(rules.ACTIV, main.left, act_bottom, main.right, act_bottom + main.width)
    for index in range(main.fingers):
        gate = main.gate(index)
        d.rect(rules.GATPOLY, gate, y_sleep, gate + main.length, act_bottom + main.width + rules.POLY_ENDCAP)
    for index in range(main.fingers + 1):
        (vvdd_columns if index % 2 else vdd_columns).append((main.column(index), main.width))
        for y in _contacts(act_bottom, act_bottom + main.width):
            d.contact(main.column(index), y)

    # SLEEP bar and bus
    d.rect(rules.GATPOLY, bar[0], y_sleep - PAD, bar[1], y_sleep + PAD)
    for x in gate_contacts:
        d.contact(x, y_sleep)
    d.pin("Metal1", "SLEEP", 0, y_sleep - PAD, bus_right, y_sleep + PAD)

    # CLAMP
    # drain on the left, gate tied to the drain through a pad at the SLEEP bus height
    if header.clamp:
        clamp = devices[1]
        drain, gate, source = clamp.column(0), clamp.gate(0), clamp.column(1)
        d.rect(rules.ACTIV, clamp.left, act_bottom, clamp.right, act_bottom + clamp.width)
        d.rect(rules.GATPOLY, gate, y_sleep, gate + clamp.length, act_bottom + clamp.width + rules.POLY_ENDCAP)
        pad_x = rules.snap(gate + clamp.length / 2)
        d.rect(rules.GATPOLY, min(gate, pad_x - PAD), y_sleep - PAD,
               max(gate + clamp.length, pad_x + PAD), y_sleep + PAD)
        d.contact(pad_x, y_sleep)
        for x in (drain, source):
            for y in _contacts(act_bottom, act_bottom + clamp.width):
                d.contact(x, y)
        d.rect(rules.METAL1, drain - COLUMN / 2, y_sleep - PAD, pad_x + HALF + rules.M1_ENDCAP, y_sleep + PAD)
        d.rect(rules.METAL1, drain - COLUMN / 2, y_sleep - PAD, drain + COLUMN / 2, act_bottom + COLUMN_INSET)
        vvdd_columns.append((drain, clamp.width))
        vdd_columns.append((source, clamp.width))

    # SOURCE AND DRAIN METAL1
    # VDD columns run up into the n-well tie strip. VVDD columns end on their own Activ, lengthened to
    # the M1.d area where the Activ is narrow.
    column_bottom = round(act_bottom + COLUMN_INSET, 4)
    shortest = up(rules.M1_AREA / COLUMN)
    vvdd_tops = []
    for x, _ in vdd_columns:
        d.rect(rules.METAL1, x - COLUMN / 2, column_bottom, x + COLUMN / 2, ntie_bottom)
    for x, device_width in vvdd_columns:
        top = max(round(act_bottom + device_width - COLUMN_INSET, 4), column_bottom + shortest)
        d.rect(rules.METAL1, x - COLUMN / 2, column_bottom, x + COLUMN / 2, top)
        vvdd_tops.append(top)

    # METAL2 STRAPS
    # The split sits halfway up the source and drain metal, so both nets get about as many vias,
    # but low enough that one row of VDD vias fits under the top of the n-well tie.
    lowest = column_bottom + rules.M1_VIA_ENC + rules.VIA_W + rules.MN_ENDCAP
    for gap in (MN_WIDE_SPACE, MN_HUGE_SPACE):
        highest = ntie_top - rules.M1_VIA_ENC - rules.VIA_W - rules.MN_ENDCAP - gap
        split = down(min((column_bottom + ntie_top) / 2, highest))
        if max(split, height - split - gap) <= MN_HUGE_W or width <= MN_HUGE_W:
            break
    if split < lowest - 1e-9:
        raise LayoutError("no room for both Metal2 straps over the source and drain metal")
    d.pin("Metal2", "VVDD", 0, 0, width, split)
    d.pin("Metal2", "VDD", 0, split + gap, width, height)

    for (x, _), top in zip(vvdd_columns, vvdd_tops):
        rows = _via_rows(column_bottom + rules.M1_VIA_ENC,
                         min(top - rules.M1_VIA_ENC, split - rules.MN_ENDCAP))
        if not rows:
            raise LayoutError("no room for a Via1 between a VVDD drain and the VVDD strap")
        for y in rows:
            d.via(rules.VIA1, x, y)
    for x, _ in vdd_columns:
        rows = _via_rows(split + gap + rules.MN_ENDCAP, ntie_top - rules.M1_VIA_ENC)
        if not rows:
            raise LayoutError("no room for a Via1 between a VDD source and the VDD strap")
        for y in rows:
            d.via(rules.VIA1, x, y)

    d.boundary(width, height)
    return d
