from pecan import rules
from pecan.layout.bitcell import HALF
from pecan.layout.drawing import up
from pecan.layout.logic import ENDCAP, LINE_CLEAR, PAD_CLEAR, PAD_PITCH, PIN_LENGTH, Block, Column, Gate
from pecan.params import SaeDelay


def plan(cell):
    if not isinstance(cell, SaeDelay):
        raise TypeError(f"expected SaeDelay, got {type(cell).__name__}")
    c = cell
    gates = [Gate("IN", c.n_w, c.n_l, c.p_w, c.p_l), Gate("MID", c.n_w, c.n_l, c.p_w, c.p_l)]
    columns = [Column("MID", "MID"), Column("VSS", "VDD"), Column("OUT", "OUT")]
    b = Block(cell.cell, columns, gates)

    b.x[0] = up(b.first_column())
    b.left[0] = b.gate_after(0)
    b.x[1] = b.column_after(0)

    # IN pad on the upper track right of the MID strap in column 0
    b.pads["IN"] = b.pad(0, b.target(0), low=b.x[0] + LINE_CLEAR)

    # MID pad on the lower track, clear of the IN line and of the IN pad above it
    mid_low = max(b.right_of(0) + PAD_CLEAR, b.pads["IN"] + PAD_PITCH)
    gate = gates[1]
    b.left[1] = up(max(
        b.gate_after(1),
        b.pads["IN"] + PAD_CLEAR,
        mid_low + LINE_CLEAR - gate.length - b.clearance(1, 2) - HALF,
    ))
    b.x[2] = up(max(b.column_after(1), b.pads["IN"] - ENDCAP + PIN_LENGTH + rules.M1_SPACE + HALF))
    b.pads["MID"] = b.pad(1, b.target(1), mid_low, b.x[2] - LINE_CLEAR)
    b.finish()
    return b


def draw(cell):
    b = plan(cell)
    d = b.draw([b.y_up, b.y_low])
    b.rails(d)

    b.input_pin(d, "IN", b.pads["IN"], b.y_up, b.width)

    # MID from both drains to the second gate
    d.poly_contact(b.pads["MID"], b.y_low)
    b.through(d, 0)
    d.rect(rules.METAL1, b.x[0] - HALF, b.y_low - HALF, b.pads["MID"] + ENDCAP, b.y_low + HALF)

    b.through(d, 2, pin="OUT")
    return d
