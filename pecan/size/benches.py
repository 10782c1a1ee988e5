import shutil
import tempfile
from pathlib import Path

from pecan import devices, equations, limits, netlist, params, retention, snm, spice, trip
from pecan.size.rows import column_row
from pecan.size.space import bitcell

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = ROOT / "benches"
SIZING = ROOT / "sizing"


# COLUMN LOAD
# The schematic holds no drain junction or wire, so each cell adds its read access drain and RBL wire from the
# drawn plan (pecan.equations), scaled to the extraction of the first layouts' cell (every device 0.30/0.13 um):
# c_rbl_ff of the bitline bench was 17.2 fF on the extracted cells (signoff sim at d80b7e0) and 4.35 fF on the
# schematic at tt_27, and the plan gave 0.629 fF a cell, so 12.85 fF / (16 x 0.629 fF).
EXTRACTED_RBL_FF = 17.2
SCHEMATIC_RBL_FF = 4.35
PLANNED_CELL_FF = 0.6297
WIRING_SCALE = (EXTRACTED_RBL_FF - SCHEMATIC_RBL_FF) / (equations.ROWS * PLANNED_CELL_FF)
VREF_RATIO = 0.5  # start value of the reference, which here only biases the latch inputs


def cell_load(cell, nmos):
    """Drain junction and wire of one cell on RBL, in F, from the drawn plan and scaled to extraction."""
    return WIRING_SCALE * (equations.rbl_junction(cell, nmos) + equations.rbl_wire(cell))


# BENCHES ON NGSPICE

def _hold(folder, log):
    return 1000 * snm.snm(snm.read_curve(folder / snm.FORCED_Q), snm.read_curve(folder / snm.FORCED_QB))


def _write(folder, log):
    return trip.margin(folder / trip.CURVES)


def _retention(folder, log):
    q_steps = retention.read_steps(folder / retention.FORCED_Q)
    qb_steps = retention.read_steps(folder / retention.FORCED_QB)
    return retention.drv(retention.lobes_by_level(q_steps, qb_steps))


def _column(folder, log):
    return spice.figure(log, "swing_mv")


READERS = {"hold.snm_mv": ("hold.sp", _hold), "write.wl_margin_mv": ("write.sp", _write),
           "retention.drv_v": ("retention.sp", _retention), "column.swing_mv": ("column.sp", _column)}


def periphery(name):
    return params.load(params.CELLS[name], SIZING / f"{name}.toml")


def deck(cell, figure, corner, corners, seed=None):
    """The product's bench deck for one figure at one corner, on the schematic netlist of the cell; a seed
    selects the kit's mismatch models."""
    name, _ = READERS[figure]
    title, body = (BENCHES / name).read_text().split("\n", 1)
    process, temp, vdd = corners[corner]
    text = spice.header(f"{title} at {corner}", corner=process, temp=temp, vdd=vdd, seed=seed)
    if figure == "column.swing_mv":
        _, read_time = column_row()
        load = cell_load(cell, devices.load()[corner]["nmos"])
        text += f".param c_cell = {load:.6e} t_read = {read_time:.6e} vref_ratio = {VREF_RATIO}\n"
        text += netlist.subcircuit(periphery("sense_latch")) + netlist.subcircuit(periphery("write_driver"))
    return text + netlist.subcircuit(cell) + body


def measure(cell, figure, corner, folder, corners=None, seed=None):
    corners = limits.corners() if corners is None else corners
    folder = Path(folder)
    log = spice.run(deck(cell, figure, corner, corners, seed), folder)
    return READERS[figure][1](folder, log)


class BitcellRun:
    """run(point, row, corner) of the search: one ngspice run of a bitcell sizing, in a folder of its own. With a
    seed the run takes the kit's mismatch models."""

    def __init__(self, arrangement, work, corners=None):
        self.arrangement = arrangement
        self.work = Path(work)
        self.corners = limits.corners() if corners is None else corners

    def __call__(self, point, row, corner, seed=None):
        self.work.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{row.name}_{corner}_", dir=self.work))
        try:
            return measure(bitcell(point, self.arrangement), row.figure, corner, folder, self.corners, seed)
        finally:
            shutil.rmtree(folder, ignore_errors=True)
