import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pecan import netlist, params, retention, snm, trip

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SUPPLY = 1.2
GRID = np.round(np.arange(0.0, SUPPLY + 1e-9, 0.005), 4)


def _step(threshold):
    return GRID, np.where(GRID < threshold, SUPPLY, 0.0)


def _smooth(threshold, gain=12.0):
    return GRID, SUPPLY / 2 * (1 - np.tanh(gain * (GRID - threshold)))


# HAND CASES

def test_ideal_symmetric_inverters_give_half_supply():
    # a step at VDD/2 leaves two lobes of VDD/2 by VDD/2
    upper, lower = snm.lobes(_step(0.6), _step(0.6))
    assert upper == pytest.approx(0.6, abs=0.006)
    assert lower == pytest.approx(0.6, abs=0.006)


def test_unequal_lobes_in_both_orders():
    # fa steps at 0.5 and fb at 0.7: the Q-low lobe is 0.5 wide, the Q-high lobe 0.7
    upper, lower = snm.lobes(_step(0.5), _step(0.7))
    assert (upper, lower) == (pytest.approx(0.5, abs=0.006), pytest.approx(0.7, abs=0.006))
    upper, lower = snm.lobes(_step(0.7), _step(0.5))
    assert (upper, lower) == (pytest.approx(0.7, abs=0.006), pytest.approx(0.5, abs=0.006))
    assert snm.snm(_step(0.5), _step(0.7)) == pytest.approx(0.5, abs=0.006)
    assert snm.snm(_step(0.7), _step(0.5)) == pytest.approx(0.5, abs=0.006)


def test_rotated_method_agrees_on_unequal_lobes():
    for first, second in ((0.5, 0.7), (0.7, 0.5), (0.55, 0.62)):
        direct = snm.lobes(_smooth(first), _smooth(second))
        rotated = snm.lobes_rotated(_smooth(first), _smooth(second))
        assert direct == (pytest.approx(rotated[0], abs=0.002), pytest.approx(rotated[1], abs=0.002))
        assert direct[0] != pytest.approx(direct[1], abs=0.02)


def test_monostable_cell_has_no_margin():
    # both inverters stuck low: one lobe vanishes
    stuck = (GRID, np.zeros_like(GRID))
    assert snm.snm(stuck, _smooth(0.6)) == 0.0


# FILES

def _write(folder, name, text):
    (folder / name).write_text(text)


def _curve_text(curve):
    return "".join(f" {x:.8e}  {y:.8e} \n" for x, y in zip(*curve))


def test_main_prints_figure(tmp_path, capsys):
    _write(tmp_path, snm.FORCED_Q, _curve_text(_step(0.5)))
    _write(tmp_path, snm.FORCED_QB, _curve_text(_step(0.7)))
    assert snm.main([str(tmp_path)]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "snm_mv" and float(value) == pytest.approx(500, abs=6)


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.2\n 0.1 1.2\n",
    " 0.0 1.2\n 0.1 nan\n 0.2 0.0\n",
    " 0.0 1.2\n 0.1 1.1\n 0.2 l.0\n",
    " 0.0 1.2\n 0.2 1.1\n 0.1 0.0\n",
    " 0.0 1.2 7\n 0.1 1.1 7\n 0.2 0.0 7\n",
], ids=["empty", "short", "nan", "garbled", "not_rising", "three_columns"])
def test_bad_curve_fails(tmp_path, text):
    _write(tmp_path, snm.FORCED_Q, text)
    _write(tmp_path, snm.FORCED_QB, _curve_text(_step(0.6)))
    with pytest.raises(snm.CurveError):
        snm.read_curve(tmp_path / snm.FORCED_Q)
    assert snm.main([str(tmp_path)]) == 1


def test_missing_curve_or_folder_fails(tmp_path):
    _write(tmp_path, snm.FORCED_Q, _curve_text(_step(0.6)))
    assert snm.main([str(tmp_path)]) == 1
    assert snm.main([str(tmp_path / "absent")]) == 1


# SECOND SIMULATION

def _ngspice(folder, deck):
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def _header(title):
    return f"{title}\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd={SUPPLY}\n"


def _broken_loop(cell):
    # the schematic subcircuit with each inverter input fed through a series noise source
    body = netlist.subcircuit(cell).splitlines()[1:-1]
    lines = []
    for line in body:
        words = line.split()
        if words[0] in ("XMPD1", "XMPU1"):
            words[2] = "QBN"
        elif words[0] in ("XMPD2", "XMPU2"):
            words[2] = "QN"
        lines.append(" ".join(words))
    return "\n".join(lines).replace(" WWL ", " 0 ").replace(" RWL ", " 0 ") + "\n"


@pytest.mark.ngspice
def test_butterfly_equals_noise_source_flip(tmp_path):
    """The butterfly squares of the hold bench match the series noise voltage that flips
    the same schematic cell (Seevinck's definition), lobe by lobe."""
    cell = params.load_bitcell(ROOT / "sizing" / "bitcell_8t.toml")

    butterfly = tmp_path / "butterfly"
    butterfly.mkdir()
    deck = (ROOT / "benches" / "hold.sp").read_text().split("\n", 1)[1]
    _ngspice(butterfly, _header("hold butterfly") + netlist.subcircuit(cell) + deck)
    curves = snm.read_curve(butterfly / snm.FORCED_Q), snm.read_curve(butterfly / snm.FORCED_QB)
    upper, lower = snm.lobes(*curves)

    flips = []
    for sign, start in ((1, "v(Q)=0 v(QB)={0}"), (-1, "v(Q)={0} v(QB)=0")):
        folder = tmp_path / f"flip{sign}"
        folder.mkdir()
        deck = _header("noise source flip") + _broken_loop(cell) + f"""
WBL WBL 0 {{vdd}}
VWBLB WBLB 0 {{vdd}}
VRBL RBL 0 {{vdd}}
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VS S 0 0
EQ QN Q S 0 {sign}
EQB QB QBN S 0 {sign}
.nodeset {start.format(SUPPLY)}
.control
dc VS 0 0.6 0.001
wrdata flip.txt v(Q)-v(QB)
.endc
.end
"""
        deck = deck.replace("\nWBL WBL", "\nVWBL WBL")
        _ngspice(folder, deck)
        data = np.loadtxt(folder / "flip.txt")
        difference = data[:, 1] * (1 if sign == 1 else -1)
        flipped = np.flatnonzero(difference > 0)
        assert len(flipped), "the cell never flipped"
        flips.append(data[flipped[0], 0])

    # Q low is held by the upper left lobe, Q high by the lower right one
    assert flips[0] == pytest.approx(upper, abs=0.01)
    assert flips[1] == pytest.approx(lower, abs=0.01)



def test_no_folder_named_fails(monkeypatch, tmp_path):
    # good curves in the working folder must not be read when no run folder is named
    _write(tmp_path, snm.FORCED_Q, _curve_text(_step(0.5)))
    _write(tmp_path, snm.FORCED_QB, _curve_text(_step(0.7)))
    monkeypatch.chdir(tmp_path)
    for value in (None, ""):
        if value is None:
            monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_DIR", value)
        for program in (snm, trip, retention):
            assert program.main([]) == 1, program.__name__
    assert snm.main([str(tmp_path)]) == 0
