from pathlib import Path

import numpy as np
import pytest

from pecan import netlist, params, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bitline.sp"
CURRENT = 1e-6


def _cell():
    return netlist.subcircuit(params.load_bitcell(ROOT / "sizing" / "bitcell_8t.toml"))


def _ramp(folder, cell):
    # a second simulation: 1 uA into RBL from the same bias, capacitance from the slope
    body = BENCH.read_text().split("\n", 1)[1].split(".control")[0]
    body = body.replace("Iprobe 0 RBL dc 0 ac 1", f"Iprobe 0 RBL PWL(0 0 1n 0 1.001n {CURRENT})")
    control = """
.control
set num_threads=1
tran 5p 1.6n
wrdata ramp.txt v(RBL)
.endc
.end
"""
    spice.run(spice.header("bitline ramp") + cell + body + control, folder)
    data = np.loadtxt(Path(folder) / "ramp.txt")
    window = (data[:, 0] > 1.1e-9) & (data[:, 0] < 1.5e-9)
    slope = np.polyfit(data[window, 0], data[window, 1], 1)[0]
    return CURRENT / slope * 1e15


@pytest.mark.ngspice
def test_bench_equals_current_ramp(tmp_path):
    cell = _cell()
    bench = spice.figure(spice.run(spice.header("bitline") + cell + BENCH.read_text().split("\n", 1)[1],
                                   tmp_path / "ac"), "c_rbl_ff")
    ramp = _ramp(tmp_path / "ramp", cell)
    assert bench == pytest.approx(ramp, rel=0.1)
    # sixteen drains of a minimum read access device, each well under a femtofarad on the schematic
    assert 16 * 0.1 < bench < 16 * 1.0
