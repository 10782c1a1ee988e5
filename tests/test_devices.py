import math
from pathlib import Path

import numpy as np
import pytest

from pecan import devices

ROOT = Path(__file__).resolve().parent.parent
THERMAL = devices.THERMAL * 300.15


def _synthetic(vt=0.5, kp=3e-4, esat=20.0, slope=1.4, vdd=1.2):
    """Curves of a made-up device: EKV-style linear sweep, velocity-saturated square law at full drain bias."""
    gate = np.round(np.arange(0, vdd + 1e-9, devices.STEP), 4)
    ratio = devices.WIDTH / devices.LENGTH

    def ekv(vds):
        forward = np.log1p(np.exp((gate - vt) / (2 * slope * THERMAL))) ** 2
        reverse = np.log1p(np.exp((gate - vt - slope * vds) / (2 * slope * THERMAL))) ** 2
        return 2 * slope * kp * ratio * THERMAL ** 2 * (forward - reverse)

    linear = ekv(devices.LINEAR)
    overdrive = np.maximum(gate - vt, 0)
    saturated = kp / 2 * ratio * overdrive ** 2 / (1 + overdrive / (esat * devices.LENGTH))
    # below the threshold, the linear sweep's current 60 mV earlier (DIBL of 0.052 V/V)
    shifted = np.interp(gate + 0.06, gate, linear, right=linear[-1])
    saturated = np.maximum(saturated, shifted)
    return (gate, linear), (gate, saturated)


def test_fit_recovers_a_known_device():
    linear, saturated = _synthetic()
    device = devices.fit(linear, saturated, [1.0e-15, 1.3e-15, 1.08e-15], 27.0, 1.2)
    assert device.vt == pytest.approx(0.5, abs=0.05)
    assert device.kp == pytest.approx(3e-4, rel=0.2)
    assert device.slope == pytest.approx(1.4, rel=0.1)
    assert device.dibl == pytest.approx(0.06 / (1.2 - devices.LINEAR), abs=0.02)
    # cj from the area step of 0.3 pm2, cjsw from the perimeter step of 1.6 um
    assert device.cj == pytest.approx(1e-15, rel=1e-6)
    assert device.cjsw == pytest.approx(5e-17, rel=1e-6)


def test_fit_sees_velocity_saturation_and_the_square_law():
    strong = devices.fit(*_synthetic(esat=5.0), [1e-15, 1.3e-15, 1.08e-15], 27.0, 1.2)
    weak = devices.fit(*_synthetic(esat=50.0), [1e-15, 1.3e-15, 1.08e-15], 27.0, 1.2)
    assert strong.esat < weak.esat
    square = devices.fit(*_synthetic(esat=math.inf), [1e-15, 1.3e-15, 1.08e-15], 27.0, 1.2)
    assert square.esat == math.inf


def test_fit_refuses_a_probe_in_the_wrong_order():
    # a perimeter probe smaller than the first gives a negative sidewall
    with pytest.raises(devices.DeviceError, match="cjsw"):
        devices.fit(*_synthetic(), [1.0e-15, 1.3e-15, 0.9e-15], 27.0, 1.2)


# FILE

def test_committed_file_covers_every_corner():
    table = devices.load()
    assert set(table) == set(devices.corners())
    for name, kinds in table.items():
        assert set(kinds) == {"nmos", "pmos"}
        assert kinds["nmos"].ioff > 0 and kinds["pmos"].vt > 0
    # leakage grows with temperature at the same process
    assert table["ss_125"]["nmos"].ioff > 100 * table["ss_m40"]["nmos"].ioff
    assert devices.GENERATED in devices.OUTPUT.read_text().splitlines()[0]


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("[fs_125.pmos]", "[fs_125.pmox]"), "missing table"),
    (lambda text: text.replace("kp = ", "kq = ", 1), "missing"),
    (lambda text: text.replace("vt = ", "vt = -", 1), "not a positive number"),
    (lambda text: text.replace("ioff = ", "ioff = nan #", 1), "not a positive number"),
    (lambda text: text.replace("[tt_27.nmos]", "[tt_27.nmos"), "garbled"),
    (lambda text: text.split("[ss_m40.nmos]")[0], "missing corner"),
])
def test_bad_file_fails(tmp_path, edit, words):
    path = tmp_path / "devices.toml"
    path.write_text(edit(devices.OUTPUT.read_text()))
    with pytest.raises(devices.DeviceError, match=words):
        devices.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="not found"):
        devices.load(tmp_path / "none.toml")


def test_unknown_corner_fails():
    with pytest.raises(devices.DeviceError, match="no corner nokit_27"):
        devices.corner("nokit_27")


@pytest.mark.ngspice
def test_committed_file_is_rebuilt_at_tt(tmp_path):
    fresh = devices.extract("tt_27", tmp_path)
    committed = devices.load()["tt_27"]
    for kind in ("nmos", "pmos"):
        for name, value in vars(committed[kind]).items():
            assert getattr(fresh[kind], name) == pytest.approx(value, rel=1e-3), (kind, name)


@pytest.mark.ngspice
def test_garbled_sweep_fails(tmp_path):
    devices.extract("tt_27", tmp_path)
    (tmp_path / "nmos_linear.txt").write_text("0 1\n0.1 x\n")
    with pytest.raises(devices.DeviceError, match="unreadable sweep|garbled sweep"):
        devices._curve(tmp_path / "nmos_linear.txt")
