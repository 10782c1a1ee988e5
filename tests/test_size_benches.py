from pathlib import Path

import pytest

from pecan import devices, spice
from pecan.size import benches
from pecan.size.rows import EXTRACTION_GUARD, HARDEST, constraints
from pecan.size.search import Search
from pecan.size.space import DIMENSIONS, bitcell_space

from toy import GAIN, LEAK, TOY, bitcell


# BENCHES ON NGSPICE

# hold SNM, write margin and drv of the extracted thin cell of the tool's sizing, from signoff run
# signoff/pecan.toml as the Sizing report gives them (The sizing tool)
EXTRACTED = {
    "tt_27": (486.0, 371.66, 0.08), "ss_m40": (528.0, 314.67, 0.13), "ss_125": (480.0, 367.34, 0.09),
    "ff_m40": (481.0, 373.88, 0.07), "ff_125": (429.5, 428.51, 0.09), "sf_m40": (506.0, 299.49, 0.15),
    "fs_125": (443.0, 449.5, 0.11),
}


@pytest.mark.ngspice
def test_schematic_within_guard_of_extracted(tmp_path):
    rows = constraints()
    run = benches.BitcellRun("thin", tmp_path)
    cell = bitcell("thin")
    point = tuple(getattr(cell, name) for name in DIMENSIONS)
    search = Search(bitcell_space("thin"), rows, run, hardest=HARDEST, workers=6)
    smallest, margins = search.check(point)
    assert search.evaluations == 21
    assert smallest > 0
    for column, row in enumerate(rows):
        for corner in row.corners:
            figure = search.cache[(point, row.name, corner)]
            assert abs(figure - EXTRACTED[corner][column]) < EXTRACTION_GUARD[row.figure]


@pytest.mark.ngspice
def test_failed_ngspice_run_fails_evaluation(tmp_path):
    corners = {name: ("nokit", 27, 1.2) for name in devices.corners()}
    rows = constraints()
    run = benches.BitcellRun("thin", tmp_path, corners)
    cell = bitcell("thin")
    point = tuple(getattr(cell, name) for name in DIMENSIONS)
    search = Search(bitcell_space("thin"), rows, run)
    smallest, margins = search.check(point)
    assert smallest is None
    assert search.evaluations == 1
    assert list(margins.values()) == [None]


def test_garbled_bench_output_fails_evaluation(tmp_path):
    (tmp_path / "hold_q.txt").write_text("0.0 1.2\n0.005 garbled\n")
    (tmp_path / "hold_qb.txt").write_text("")
    search = Search(TOY, [GAIN, LEAK], lambda point, row, corner: benches._hold(tmp_path))
    smallest, _ = search.check((0, 0, 0))
    assert smallest is None
    assert search.evaluations == 1


# COLUMN READ

def _log(text):
    return f"Circuit: column\n{text}\n"


@pytest.mark.parametrize("text", ["swing_mv = \n", "swing_mv = nan mV\n", "", "swing_mv = 1\nswing_mv = 2\n"],
                         ids=["empty", "garbled", "missing", "twice"])
def test_garbled_column_output_fails_evaluation(tmp_path, text):
    search = Search(TOY, [GAIN, LEAK], lambda point, row, corner: benches._column(tmp_path, _log(text)))
    smallest, _ = search.check((0, 0, 0))
    assert smallest is None


def test_column_output_read():
    assert benches._column(Path("."), _log("rbl_low_v = 0.2\nswing_mv = 512.5\n")) == 512.5


def test_cell_load_scales_to_extraction():
    # the sixteen cells' load plus the schematic bitline give the extracted bitline of the committed cell
    table = devices.load()
    load = benches.cell_load(bitcell("thin"), table["tt_27"]["nmos"])
    total = benches.SCHEMATIC_RBL_FF + 16 * load * 1e15
    assert total == pytest.approx(benches.EXTRACTED_RBL_FF, rel=0.01)


COLUMN_READ_TIME = 0.2e-9


def _column_deck(cell, read_time, corner="tt_27"):
    text = benches.deck(cell, "column.swing_mv", corner, devices.corners())
    return text.replace("t_read = 1.000000e-09", f"t_read = {read_time:.6e}")


@pytest.mark.ngspice
def test_column_swing_against_hand_calculation(tmp_path):
    # a second simulation: the read stack's current with RBL held at VDD, and the bitline's capacitance from
    # the admittance of the same column with the word line low; half of I t / C is the swing early in a read
    cell = bitcell("thin")
    text = _column_deck(cell, COLUMN_READ_TIME)
    assert f"t_read = {COLUMN_READ_TIME:.6e}" in text
    swing = spice.figure(spice.run(text, tmp_path / "bench"), "swing_mv")

    head, rest = text.split(".control", 1)
    current_deck = head.replace("Vrwl RWL 0 PWL(0 0 1n 0 1.1n {vdd})", "Vrwl RWL 0 {vdd}")
    current_deck = current_deck.replace("Xdrv0 0 WE PREB", "Vhold0 RBL0 0 {vdd}\nXdrv0 0 WE PREB")
    # the operating point takes the stored states as node sets, since .ic holds only in a transient
    assert current_deck.count("\n.ic ") == 1
    current_deck = current_deck.replace("\n.ic ", "\n.nodeset ")
    current_deck += ".control\nset num_threads=1\nop\nlet current = -i(Vhold0)\nlet state = v(xc0r0.qb)\n"
    current_deck += "echo \"read_a = $&current\"\necho \"qb_v = $&state\"\n.endc\n.end\n"
    log = spice.run(current_deck, tmp_path / "current")
    current = spice.figure(log, "read_a")
    assert spice.figure(log, "qb_v") > 1.0  # the read cell holds the 0 whose read discharges RBL

    load_deck = head.replace("Vrwl RWL 0 PWL(0 0 1n 0 1.1n {vdd})", "Vrwl RWL 0 0")
    load_deck = load_deck.replace("Vpreb PREB 0 PWL(0 0 0.9n 0 0.95n {vdd})", "Vpreb PREB 0 {vdd}")
    load_deck += "Rbias0 RBL0 VDD 1G\nIprobe 0 RBL0 dc 0 ac 1\n.control\nset num_threads=1\nac lin 1 1meg 1meg\n"
    load_deck += "let farad = imag(1 / v(RBL0)) / (2 * pi * 1e6)\necho \"c_rbl_f = $&farad\"\n.endc\n.end\n"
    load = spice.figure(spice.run(load_deck, tmp_path / "load"), "c_rbl_f")

    hand = 1000 * current * COLUMN_READ_TIME / load / 2
    print(f"swing {swing:.1f} mV, hand {hand:.1f} mV, current {current * 1e6:.2f} uA, load {load * 1e15:.2f} fF")
    assert 0.05 * hand < swing
    assert swing == pytest.approx(hand, rel=0.25)
