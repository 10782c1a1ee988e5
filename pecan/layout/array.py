from pecan import lef, rules
from pecan.layout.drawing import LayoutError
from pecan.layout.floorplan import HALF_WIRE, Floorplan, _centre, _part, _widest

ARRAY = "array_16x16"
GAP = 1.0  # um between the array's own blocks and the slice's
PAD = rules.VIA_W / 2 + rules.MN_ENDCAP  # wire end beyond a via centre
LANDING = 0.40  # side of a square landing that holds a via on either face, with Mn.d's area


class ArrayFloorplan(Floorplan):
    """The slice's floorplan at the array's size, with the blocks that the array holds alone: the sleep
    header above the column periphery feeding the VVDD spine, and below it the SAE chain from RE, whose
    SAE reaches the latches' line at the middle of the strips on Metal5, and the VREF decoupling capacitor
    under the VREF line."""

    def __init__(self, cell, plan, drawings, tap_width, tiers, rows, words):
        super().__init__(cell, plan, drawings, tap_width, tiers, rows, words, name=ARRAY)
        for name in ("sleep_header", "sae_chain", "vref_cap"):
            if name not in drawings:
                raise LayoutError(f"{ARRAY}: no {name} to place")
        latch = self.latches[0]
        self.sae_x = _centre(_widest(latch.pin("SAE", "Metal3")))[0]
        self.vref_x = _centre(_widest(latch.pin("VREF", "Metal3")))[0]

        # header above the latches, clear of the turn of WE
        y = round(self.array_top + 2 * GAP, 4)
        self.header = _part("sleep_header", drawings["sleep_header"], self.latch_x, y, False)

        # chain under the write driver and the latch, capacitor under the VREF line
        chain_size = self._size("sae_chain")
        cap_size = self._size("vref_cap")
        band = self.below - GAP
        if max(chain_size[1], cap_size[1]) > band + 1e-6:
            raise LayoutError(f"{ARRAY}: the SAE chain and the VREF capacitor must fit the {band:g} um under "
                              "the column periphery")
        chain_x = round(self.periphery + GAP, 4)
        self.chain = _part("sae_chain", drawings["sae_chain"], chain_x, round(band - chain_size[1], 4), False)
        cap_x = round(max(self.vref_x - cap_size[0] / 2, chain_x + chain_size[0] + GAP), 4)
        self.cap = _part("vref_cap", drawings["vref_cap"], cap_x, round(band - cap_size[1], 4), False)
        self.total_width = round(max(self.total_width, cap_x + cap_size[0], self.header.x + self.header.size[0]), 4)
        self.total_height = round(max(self.total_height, y + self.header.size[1]), 4)

    def _size(self, name):
        return lef.abstract(self.drawings[name].cell)[0]

    def extras(self, d):
        for part in (self.header, self.chain, self.cap):
            d.cell.add(part.reference())
        self._header(d)
        self._chain(d)
        self._reference(d)

    # SLEEP HEADER
    def _header(self, d):
        # VVDD from the header's plate over Via2 and Metal4 to the spine over the right tap, grown up to meet it
        plate = _widest(self.header.pin("VVDD", "Metal2"))
        x, y = round(plate[0] + 1.0, 4), rules.snap((plate[1] + plate[3]) / 2)
        spine = self.spines[-1]
        spine_x = round((spine[0] + spine[2]) / 2, 4)
        d.via(rules.VIA2, x, y)
        d.box(rules.METAL3, x, y, LANDING, LANDING)
        d.via(rules.VIA3, x, y)
        d.rect(rules.METAL4, spine_x - PAD, y - HALF_WIRE, x + PAD, y + HALF_WIRE)
        d.via(rules.VIA3, spine_x, y)
        d.rect(rules.METAL3, spine[0], spine[3], spine[2], y + PAD)

        # SLEEP from the write driver's line up and over to the header's Metal1 bar, which reaches its side
        line = _widest(self.writers[-1].pin("SLEEP", "Metal3"))
        bar = _widest(self.header.pin("SLEEP", "Metal1"))
        line_x = _centre(line)[0]
        bar_y = _centre(bar)[1]
        if line_x + LANDING / 2 > self.header.x - rules.M1_SPACE:
            raise LayoutError(f"{ARRAY}: no room for the SLEEP vias beside the header")
        d.rect(rules.METAL3, line[0], self.array_top - HALF_WIRE, line[2], bar_y + PAD)
        d.via(rules.VIA2, line_x, bar_y)
        d.box(rules.METAL2, line_x, bar_y, LANDING, LANDING)
        d.via(rules.VIA1, line_x, bar_y)
        d.rect(rules.METAL1, line_x - LANDING / 2, bar[1], bar[0] + PAD, bar[3])

    # SAE CHAIN
    def _chain(self, d):
        # RE from the line over the right tap to the chain's RE pad
        enable = self.enable_pins["RE"]
        pad = _widest(self.chain.pin("RE", "Metal3"))
        x, y = _centre(pad)
        d.rect(rules.METAL3, enable[0], y - HALF_WIRE, x, y + HALF_WIRE)
        if y + HALF_WIRE > enable[3]:
            d.rect(rules.METAL3, enable[0], enable[3] - HALF_WIRE, enable[2], y + HALF_WIRE)

        # SAE up on Metal5 and in at the middle of the strips, where rows meet on a VSS edge and no DIN runs
        pad = _widest(self.chain.pin("SAE", "Metal3"))
        x, y = _centre(pad)
        middle = self.row_origin(self.rows // 2)[0]
        for level in (y, middle):
            landing_x = x if level == y else self.sae_x
            d.box(rules.METAL3, landing_x, level, LANDING, LANDING)
            d.via(rules.VIA3, landing_x, level)
            d.box(rules.METAL4, landing_x, level, LANDING, LANDING)
            d.via(rules.VIA4, landing_x, level)
        d.rect(rules.METAL5, x - PAD, y - PAD, x + PAD, middle + HALF_WIRE)
        d.rect(rules.METAL5, min(x, self.sae_x) - PAD, middle - HALF_WIRE, max(x, self.sae_x) + PAD,
               middle + HALF_WIRE)

    # VREF CAPACITOR
    def _reference(self, d):
        # down from the VREF line, along under the periphery's edge where a wide chain pushes the capacitor
        # aside, and down onto its bar
        bar = _widest(self.cap.pin("VREF", "Metal3"))
        turn = round(self.below - GAP / 2, 4)
        x = _centre(bar)[0]
        d.rect(rules.METAL3, self.vref_x - HALF_WIRE, turn - HALF_WIRE, self.vref_x + HALF_WIRE, self.below + HALF_WIRE)
        d.rect(rules.METAL3, min(x, self.vref_x) - HALF_WIRE, turn - HALF_WIRE, max(x, self.vref_x) + HALF_WIRE,
               turn + HALF_WIRE)
        d.rect(rules.METAL3, x - HALF_WIRE, bar[1], x + HALF_WIRE, turn + HALF_WIRE)

    def _labels(self, d, block):
        super()._labels(d, block)
        for part, names in ((self.header, {"VDD": "VDD", "VSS": "VSS", "VVDD": "VVDD"}),
                            (self.chain, {"VDD": "VDD", "VSS": "VSS", "RE": "RE", "SAE": "SAE"}),
                            (self.cap, {"VSS": "VSS", "VREF": "VREF"})):
            for name, net in names.items():
                for metal, box in part.pin(name):
                    d.pin(metal, net, *box)


def draw(cell, plan, drawings, tap_width, tiers, rows, words):
    return ArrayFloorplan(cell, plan, drawings, tap_width, tiers, rows, words).draw()
