from pecan import rules
from pecan.layout.bitcell import HALF
from pecan.layout.drawing import up
from pecan.layout.logic import (ENDCAP, LINE_CLEAR, PAD_CLEAR, PAD_PITCH, PIN2_LENGTH, PIN_LENGTH, VIA_END,
                                Block, Column, Gate)
from pecan.params import WordlineDriver


def plan(cell):
    if not isinstance(cell, WordlineDriver):
        raise TypeError(f"expected WordlineDriver, got {type(cell).__name__}")
    c = cell
    gates = [
        Gate("SEL", c.nand_n_w, c.wl_l, c.nand_p_w, c.wl_l),
        Gate("EN", c.nand_n_w, c.wl_l, c.nand_p_w, c.wl_l),
        Gate("NB", c.inv_n_w, c.wl_l, c.inv_p_w, c.wl_l),
    ]
    # NAND stack NB-SEL-N1-EN-VSS, parallel pull-ups, then the inverter
    columns = [Column("NB", "VDD"), Column(None, "NB"), Column("VSS", "VDD"), Column("WL", "WL")]
    b = Block(cell.cell, columns, gates, vias=[3])

    b.x[0] = up(b.first_column())
    b.left[0] = b.gate_after(0)
    b.x[1] = b.column_after(0)
    b.left[1] = b.gate_after(1)
    b.x[2] = b.column_after(1)

    # SEL and EN pads on the upper track, either side of the NB strap in column 1
    b.pads["SEL"] = b.pad(0, b.target(0), high=b.x[1] - LINE_CLEAR)
    b.pads["EN"] = b.pad(1, b.target(1), low=b.x[1] + LINE_CLEAR)

    # NB pad on the lower track, clear of the EN line and of the EN pad above it
    nb_low = max(b.right_of(1) + PAD_CLEAR, b.pads["EN"] + PAD_PITCH)
    gate = gates[2]
    b.left[2] = up(max(
        b.gate_after(2),
        b.pads["EN"] + PAD_CLEAR,
        nb_low + LINE_CLEAR - gate.length - b.clearance(2, 3) - HALF,
    ))
    b.x[3] = up(max(b.column_after(2), b.pads["EN"] - ENDCAP + PIN_LENGTH + rules.M1_SPACE + HALF))
    b.pads["NB"] = b.pad(2, b.target(2), nb_low, b.x[3] - LINE_CLEAR)
    b.finish()
    return b


def draw(cell):
    b = plan(cell)
    steps = [b.y_up, b.y_up, b.y_low]
    d = b.draw(steps)
    b.rails(d)

    # SEL and EN
    b.input_pin(d, "SEL", b.pads["SEL"], b.y_up, 0)
    b.input_pin(d, "EN", b.pads["EN"], b.y_up, b.width)

    # NB from the NMOS drain and the PMOS drains to the inverter gate
    d.poly_contact(b.pads["NB"], b.y_low)
    b.column_strap(d, "nmos", 0, b.y_low + HALF)
    b.column_strap(d, "pmos", 1, b.y_low - HALF)
    d.rect(rules.METAL1, b.x[0] - HALF, b.y_low - HALF, b.pads["NB"] + ENDCAP, b.y_low + HALF)

    # WL on Metal2 out of the right side, from the via on the top PMOS contact
    b.through(d, 3)
    x, y = b.x[3], b.contacts("pmos", 3)[-1]
    left = min(x - VIA_END, b.width - PIN2_LENGTH)
    d.pin("Metal2", "WL", left, y - rules.MN_W / 2, b.width, y + rules.MN_W / 2)
    return d
