from pecan import rules
from pecan.layout.bitcell import HALF
from pecan.layout.drawing import LayoutError, up
from pecan.layout.logic import (ENDCAP, LINE_CLEAR, PAD, PAD_CLEAR, PAD_OVERLAP, PAD_PITCH, PIN_LENGTH, VIA_END, Block,
                                Column, Gate)
from pecan.params import SaeDriver, finger

RAIL = Column("VSS", "VDD")
MID = Column("MID", "MID")
OUT = Column("OUT", "OUT")


def _fingers(cell, stage):
    n, p = getattr(cell, f"{stage}_n_fingers"), getattr(cell, f"{stage}_p_fingers")
    if n != p:
        raise LayoutError(f"{cell.cell}: {stage}_n_fingers = {n} and {stage}_p_fingers = {p} differ, and every "
                          f"gate line holds one NMOS and one PMOS finger")
    return n


def plan(cell):
    if not isinstance(cell, SaeDriver):
        raise TypeError(f"expected SaeDriver, got {type(cell).__name__}")
    c = cell
    first, last = _fingers(c, "in"), _fingers(c, "out")
    gates = ([Gate("IN", finger(c, "in_n"), c.n_l, finger(c, "in_p"), c.p_l)] * first
             + [Gate("MID", finger(c, "out_n"), c.n_l, finger(c, "out_p"), c.p_l)] * last)
    # the first stage ends on the rail column that it shares with the last
    columns = [RAIL if (first - index) % 2 == 0 else MID for index in range(first + 1)]
    columns += [OUT if index % 2 else RAIL for index in range(1, last + 1)]
    b = Block(c.cell, columns, gates)
    b.first, b.last = first, last

    # IN pad on the upper track of the first gate. Its pin runs right over a rail column where the cell
    # starts on MID, and left over one where it starts on a rail.
    b.x[0] = up(b.first_column())
    b.left[0] = b.gate_after(0)
    b.pin_right = columns[0] == MID
    if b.pin_right:
        b.pads["IN"] = b.pad(0, b.target(0), low=b.x[0] + LINE_CLEAR)
        pin_end = b.pads["IN"] - ENDCAP + PIN_LENGTH + rules.M1_SPACE + HALF
    else:
        b.pads["IN"] = b.pad(0, b.target(0))
        pin_end = 0.0
    b.x[1] = up(max(b.column_after(0), b.pads["IN"] + LINE_CLEAR if columns[1] == MID else 0.0))
    if b.pin_right:
        # Keep room on the IN track beyond the rail column's landing for a Via1 landing, which sae_chain
        # needs to reach the pin from Metal2. Over the rail column the PMOS contact leaves too little.
        pin_end = max(pin_end, b.x[1] + ENDCAP + rules.M1_SPACE + 2 * VIA_END + rules.M1_SPACE + HALF)

    for index in range(1, len(gates)):
        if index == first:
            # MID pad on the lower track of the first MID gate, left of the first OUT strap
            mid_low = b.right_of(index - 1) + PAD_CLEAR
            if first == 1:
                mid_low = max(mid_low, b.pads["IN"] + PAD_PITCH)
            gate = gates[index]
            b.left[index] = up(max(
                b.gate_after(index),
                b.pads["IN"] + PAD_CLEAR if first == 1 else 0.0,
                mid_low + LINE_CLEAR - gate.length - b.clearance(index, index + 1) - HALF,
                mid_low - PAD - gate.length + PAD_OVERLAP,
            ))
            b.x[index + 1] = up(max(b.column_after(index), mid_low + LINE_CLEAR,
                                    pin_end if index + 1 == 2 else 0.0))
            b.pads["MID"] = b.pad(index, b.target(index), mid_low, b.x[index + 1] - LINE_CLEAR)
        else:
            b.left[index] = b.gate_after(index)
            b.x[index + 1] = up(max(b.column_after(index), pin_end if index + 1 == 2 else 0.0))
    b.finish()
    return b


def draw(cell):
    b = plan(cell)
    first, last = b.first, b.last
    d = b.draw([b.y_up] * first + [b.y_low] * last)
    b.rails(d)
    half_line = rules.POLY_W / 2

    # IN: pad and pin on the first gate, a poly bar across the others
    b.input_pin(d, "IN", b.pads["IN"], b.y_up, b.width if b.pin_right else 0)
    if first > 1:
        d.rect(rules.GATPOLY, b.left[0], b.y_up - half_line, b.right_of(first - 1), b.y_up + half_line)

    # MID: drains of the first stage along the lower track to the pad, a poly bar across the last stage
    mid = [index for index, column in enumerate(b.columns) if column == MID]
    for index in mid:
        b.through(d, index)
    d.poly_contact(b.pads["MID"], b.y_low)
    d.rect(rules.METAL1, b.x[mid[0]] - HALF, b.y_low - HALF, b.pads["MID"] + ENDCAP, b.y_low + HALF)
    if last > 1:
        d.rect(rules.GATPOLY, b.left[first], b.y_low - half_line, b.right_of(first + last - 1), b.y_low + half_line)

    # OUT: drains of the last stage joined on the upper track
    out = [index for index, column in enumerate(b.columns) if column == OUT]
    for number, index in enumerate(out):
        b.through(d, index, pin="OUT" if number == 0 else None)
    if len(out) > 1:
        d.rect(rules.METAL1, b.x[out[0]] - HALF, b.y_up - HALF, b.x[out[-1]] + HALF, b.y_up + HALF)
    return d
