import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pecan import netlist, params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "sizing"

# device: (drain, gate, source, bulk, model, field prefix)
DEVICES = {
    "XMPD1": ("Q", "QB", "VSS", "VSS", "sg13_lv_nmos", "pd"),
    "XMPD2": ("QB", "Q", "VSS", "VSS", "sg13_lv_nmos", "pd"),
    "XMPU1": ("Q", "QB", "VDD", "VDD", "sg13_lv_pmos", "pu"),
    "XMPU2": ("QB", "Q", "VDD", "VDD", "sg13_lv_pmos", "pu"),
    "XMAX1": ("WBL", "WWL", "Q", "VSS", "sg13_lv_nmos", "ax"),
    "XMAX2": ("WBLB", "WWL", "QB", "VSS", "sg13_lv_nmos", "ax"),
    "XMRD": ("X", "QB", "VSS", "VSS", "sg13_lv_nmos", "rd"),
    "XMRA": ("RBL", "RWL", "X", "VSS", "sg13_lv_nmos", "ra"),
}
DEVICE_LINE = re.compile(r"(X\w+) (\w+) (\w+) (\w+) (\w+) (\w+) w=(\d+\.\d{3})u l=(\d+\.\d{3})u ng=1")


def parse(text):
    lines = text.splitlines()
    header = lines[0].split()
    assert header[0] == ".subckt" and lines[-1] == ".ends"
    devices = {}
    for line in lines[1:-1]:
        match = DEVICE_LINE.fullmatch(line)
        assert match, f"unparsed line {line!r}"
        name, *nodes, model, width, length = match.groups()
        assert name not in devices
        devices[name] = (*nodes, model, float(width), float(length))
    return header[1], header[2:], devices


# BITCELL

@pytest.mark.parametrize("path", [SIZING / "bitcell_8t.toml", CASES / "sizing_second" / "bitcell_8t.toml"])
def test_bitcell_devices(path):
    cell = params.load_bitcell(path)
    name, ports, devices = parse(netlist.subcircuit(cell))

    assert name == "bitcell_8t"
    assert ports == ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"]
    assert devices.keys() == DEVICES.keys()
    for device, (*nodes, model, prefix) in DEVICES.items():
        width = getattr(cell, f"{prefix}_w")
        length = getattr(cell, f"{prefix}_l")
        assert devices[device] == (*nodes, model, pytest.approx(width, abs=5e-4), pytest.approx(length, abs=5e-4))


def test_sizings_give_different_netlists():
    first = netlist.subcircuit(params.load_bitcell(SIZING / "bitcell_8t.toml"))
    second = netlist.subcircuit(params.load_bitcell(CASES / "sizing_second" / "bitcell_8t.toml"))
    assert first != second
    assert "w=0.420u l=0.150u" in second and "l=0.135u" in second


def test_no_multiplier():
    for path in (SIZING / "bitcell_8t.toml", CASES / "sizing_second" / "bitcell_8t.toml"):
        assert "m=" not in netlist.subcircuit(params.load_bitcell(path)).lower()
    assert "m=" not in netlist.subcircuit(params.load_tap(SIZING / "bitcell_tap.toml")).lower()


def test_write(tmp_path):
    cell = params.load_bitcell(SIZING / "bitcell_8t.toml")
    path = netlist.write(cell, tmp_path)
    assert path == tmp_path / "bitcell_8t.spice"
    assert path.read_text() == netlist.subcircuit(cell)
    assert path.read_text().startswith(".subckt bitcell_8t ")


def test_refuses_other_object():
    with pytest.raises(TypeError):
        netlist.subcircuit({"pd_w": 0.3})


# TAP

@pytest.mark.parametrize("path", [SIZING / "bitcell_tap.toml", CASES / "sizing_second" / "bitcell_tap.toml"])
def test_tap(path, tmp_path):
    cell = params.load_tap(path)
    name, ports, devices = parse(netlist.subcircuit(cell))
    assert (name, ports) == ("bitcell_tap", ["VDD", "VSS"])
    assert devices == {"XMCAP": ("VSS", "VDD", "VSS", "VSS", "sg13_lv_nmos",
                                 pytest.approx(cell.cap_w, abs=5e-4), pytest.approx(cell.cap_l, abs=5e-4))}
    assert netlist.write(cell, tmp_path) == tmp_path / "bitcell_tap.spice"


# WRITE DRIVER

@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_write_driver_repeats_each_pull_down_finger(fingers):
    committed = params.load(params.WriteDriver, SIZING / "write_driver.toml")
    cell = params.WriteDriver(**{**vars(committed), "wd_w": committed.wd_w * fingers, "wd_fingers": fingers})
    text = netlist.subcircuit(cell)
    name, ports, devices = parse(text)
    assert (name, ports) == ("write_driver", ["DIN", "WE", "PREB", "SLEEP", "WBL", "WBLB", "RBL", "VDD", "VSS"])
    assert "m=" not in text.lower()
    for index in range(fingers):
        stacks = {f"XMWN1_{index}": ("WBL", "WE", f"N1_{index}", "VSS"),
                  f"XMWN2_{index}": (f"N1_{index}", "DINB", "VSS", "VSS"),
                  f"XMWN3_{index}": ("WBLB", "WE", f"N2_{index}", "VSS"),
                  f"XMWN4_{index}": (f"N2_{index}", "DIN", "VSS", "VSS")}
        for device, nodes in stacks.items():
            assert devices[device] == (*nodes, "sg13_lv_nmos", pytest.approx(committed.wd_w, abs=5e-4),
                                       pytest.approx(committed.wd_l, abs=5e-4))
    assert len(devices) == 8 + 4 * fingers


# NGSPICE HOLD

HOLD_DECK = """bitcell_8t hold at tt
.lib cornerMOSlv.lib mos_tt
.include bitcell_8t.spice
VVDD VDD 0 1.2
VVSS VSS 0 0
VWWL WWL 0 0
VRWL RWL 0 0
VWBL WBL 0 1.2
VWBLB WBLB 0 1.2
VRBL RBL 0 1.2
XCELL WWL RWL WBL WBLB RBL VDD VSS bitcell_8t
.ic v(XCELL.Q)={q} v(XCELL.QB)={qb}
.control
set num_threads=1
tran 10p 2n
meas tran q_end find v(xcell.q) at=2n
meas tran qb_end find v(xcell.qb) at=2n
echo "HOLD q=$&q_end qb=$&qb_end"
.endc
.end
"""


# The start points sit off the rails, so only a working cross-coupled pair reaches the rails.
@pytest.mark.ngspice
@pytest.mark.parametrize("q_start, qb_start, q_high", [(0.8, 0.4, True), (0.4, 0.8, False)])
def test_bitcell_holds_state(tmp_path, q_start, qb_start, q_high):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    netlist.write(params.load_bitcell(SIZING / "bitcell_8t.toml"), tmp_path)
    (tmp_path / "hold.cir").write_text(HOLD_DECK.format(q=q_start, qb=qb_start))
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", "hold.cir"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr

    assert run.returncode == 0, log
    match = re.search(r"^HOLD q=(\S+) qb=(\S+)$", log, re.MULTILINE)
    assert match, log
    q_end, qb_end = float(match[1]), float(match[2])
    high, low = (q_end, qb_end) if q_high else (qb_end, q_end)
    assert high > 1.15 and low < 0.05, log
