from dataclasses import dataclass

from pecan import rules
from pecan.layout.drawing import LayoutError
from pecan.layout.thin import ThinFrame

# The tap's n-well stripe is on the cells' virtual supply, and a periphery well is on the true supply, so the
# two keep NW.b1 of p-well between them across the tap's side.
WELL_SPACE = 1.80  # NW.b1
RAIL = rules.M1_W


@dataclass(frozen=True)
class Strip:
    """Where a column periphery cell meets its row. The strip is exactly as high as the bitcell and is
    mirrored with its row, so its bottom edge is shared with the row below and its top edge with the row
    above. y is from the strip's bottom, x from its side towards the tap."""
    height: float
    bitlines: dict  # WBLB, WBL and RBL: Metal2 centre
    vss: float  # the row's Metal2 VSS rail
    virtual: tuple  # the row's Metal2 VVDD rails, which stop at the tap
    cell_well: tuple  # the row's n-well stripe, tied to VVDD in the taps

    # RAILS
    # VSS on Metal1 along the bottom edge meets the row's Metal1 VSS rail through the tap, and the true VDD
    # on Metal1 along the top edge is shared with the mirrored strip above. Each is at least RAIL wide.
    @property
    def vss_rail(self):
        return (0.0, RAIL)

    @property
    def vdd_rail(self):
        return (round(self.height - RAIL, 4), self.height)


def strip(frame):
    if not isinstance(frame, ThinFrame):
        raise LayoutError(f"the column periphery is drawn at the thin cell's pitch, not from {type(frame).__name__}")
    return Strip(frame.height, dict(frame.bitlines), frame.vss, frame.vdd, frame.nwell)
