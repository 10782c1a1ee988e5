import math
import re
from pathlib import Path

import numpy as np
import pytest

from pecan import netlist, offset, params, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"
SUPPLY = 1.2
SEED = 3  # a sample whose offset is well clear of zero at tt_27
PERIOD = 20.0  # ns, long enough for VREF to settle between decisions


def _latch():
    return params.load(params.SenseLatch, ROOT / "sizing" / "sense_latch.toml")


def _body():
    return BENCH.read_text().split("\n", 1)[1]


def _deck(subcircuit, seed=None):
    return spice.header("offset", seed=seed) + subcircuit + _body()


def _swapped(subcircuit):
    # deliberate test bug: RBL and VREF exchanged on the input pair of a copy
    text = re.sub(r"^(XMIN1_\d+ DP) RBL ", r"\1 VREF ", subcircuit, flags=re.MULTILINE)
    text = re.sub(r"^(XMIN2_\d+ DN) VREF ", r"\1 RBL ", text, flags=re.MULTILINE)
    assert text != subcircuit
    return text


def _levels(folder, subcircuit, seed=None):
    """Flip levels less VREF with a held 0 and a held 1, in mV."""
    return offset.levels(spice.run(_deck(subcircuit, seed), folder))


def _offset(folder, subcircuit, seed=None):
    return offset.worse(*_levels(folder, subcircuit, seed))


def _ramp(folder, subcircuit, seed, start, stop, cycles):
    """Flip level from one transient in which the precharge level rises slowly, cycle by cycle."""
    total = cycles * PERIOD
    body = _body().split(".control")[0]
    sources = {
        "Vlevel": f"Vlevel LEVEL 0 PWL(0 {start} {total}n {stop})",
        "Vhold": f"Vhold HOLD 0 PULSE(1 0 0.5n 20p 20p 1n {PERIOD}n)",
        "Vsae": f"Vsae SAE 0 PULSE(0 {SUPPLY} 0.6n 20p 20p 2.4n {PERIOD}n)",
    }
    lines = [sources.get(line.split(" ")[0], line) for line in body.splitlines()]
    control = f"""
.control
set num_threads=1
op
let reference = v(VREF)
echo "reference = $&reference"
tran 100p {total}n
wrdata ramp.txt v(DOUT)
.endc
.end
"""
    deck = spice.header("offset ramp", seed=seed) + subcircuit + "\n".join(lines) + control
    log = spice.run(deck, folder)
    data = np.loadtxt(Path(folder) / "ramp.txt")
    samples = 3.0 + PERIOD * np.arange(cycles)
    decisions = np.interp(samples * 1e-9, data[:, 0], data[:, 1]) > SUPPLY / 2
    levels = start + (stop - start) * (0.5 + PERIOD * np.arange(cycles)) / total
    changes = np.flatnonzero(decisions[1:] != decisions[0])
    assert len(changes) > 0, "the latch never flipped during the ramp"
    first = changes[0] + 1
    flip = (levels[first - 1] + levels[first]) / 2
    return (flip - spice.figure(log, "reference")) * 1000, decisions


# SECOND METHOD

@pytest.mark.ngspice
def test_binary_search_equals_slow_ramp(tmp_path):
    subcircuit = netlist.subcircuit(_latch())
    # the ramp starts from a held 0, as the first search does
    searched, _ = _levels(tmp_path / "search", subcircuit, SEED)
    reference = SUPPLY * 0.5
    ramped, decisions = _ramp(tmp_path / "ramp", subcircuit, SEED, reference - 0.02, reference + 0.04, 120)
    assert abs(searched) > 4, "pick a sample with a clear offset"
    assert ramped == pytest.approx(searched, abs=2.0)
    # one clean step: the ramp crosses the flip level once
    assert np.count_nonzero(decisions[1:] != decisions[:-1]) == 1


def _kit_delvto():
    models = spice.kit_models() / "models" / "sg13g2_moslv_mismatch.lib"
    match = re.search(r"^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", models.read_text(), re.MULTILINE)
    assert match, f"no threshold mismatch parameter in {models}"
    return float(match[1])


@pytest.mark.ngspice
def test_sigma_near_pelgrom(tmp_path):
    latch = _latch()
    subcircuit = netlist.subcircuit(latch)
    logs = spice.run_all([_deck(subcircuit, seed) for seed in range(1, 21)], tmp_path)
    offsets = np.array([offset.worse(*offset.levels(log)) for log in logs])
    # the pair's threshold difference alone, in mV, with the kit's coefficient in V um
    estimate = math.sqrt(2) * _kit_delvto() * 1000 / math.sqrt(latch.sa_in_w * latch.sa_in_l)
    assert 0.5 < offsets.std(ddof=1) / estimate < 2.0, (offsets, estimate)


# PLANTED FAULTS

@pytest.mark.ngspice
def test_swapped_inputs_flip_the_offset(tmp_path):
    subcircuit = netlist.subcircuit(_latch())
    nominal, _ = _levels(tmp_path / "nominal", subcircuit)
    sample, _ = _levels(tmp_path / "sample", subcircuit, SEED)
    # the swapped latch inverts, so its held 1 stands where the intact one holds a 0 before each decision
    _, swapped = _levels(tmp_path / "swapped", _swapped(subcircuit), SEED)
    # mismatch changes sign with the swap, and the loads of the bench stay where they are
    assert math.copysign(1, sample - nominal) != math.copysign(1, swapped - nominal)
    assert sample + swapped == pytest.approx(2 * nominal, abs=1.5)


@pytest.mark.ngspice
def test_latch_deaf_to_rbl_gives_no_figure(tmp_path):
    # deliberate test bug: the RBL input device sees VDD, so the window never brackets a flip
    subcircuit = re.sub(r"^(XMIN1_\d+ DP) RBL ", r"\1 VDD ", netlist.subcircuit(_latch()), flags=re.MULTILINE)
    log = spice.run(_deck(subcircuit), tmp_path)
    assert "same output at both ends" in log
    with pytest.raises(offset.OffsetError, match="offset_held0_mv"):
        offset.levels(log)


@pytest.mark.ngspice
def test_both_held_bits_searched(tmp_path):
    # deliberate test bug: a leak from DOUT into the RBL side's internal node, so the held bit moves the flip level
    subcircuit = netlist.subcircuit(_latch())
    coupled = subcircuit.replace("\n.ends", "\nRplant DOUT DP 500k\n.ends")
    assert coupled != subcircuit
    held0, held1 = _levels(tmp_path / "intact", subcircuit)
    assert held1 == pytest.approx(held0, abs=1.0)
    held0, held1 = _levels(tmp_path / "coupled", coupled)
    assert abs(held1 - held0) > 3.0
    assert offset.worse(held0, held1) == max(held0, held1, key=abs)


# POST SCRIPT

@pytest.mark.parametrize("order", [0, 1])
def test_worse_level_in_both_orders(order):
    pair = (3.5, -7.25) if order == 0 else (-7.25, 3.5)
    assert offset.worse(*pair) == -7.25
    assert offset.worse(*(pair[::-1])) == -7.25
    assert offset.worse(2.0, -2.0) == 2.0


LOGS = {
    "missing_held1": "offset_held0_mv = 1.5\n",
    "missing_both": "offset: the latch gives the same output at both ends of the window, held bit 0\n",
    "garbled": "offset_held0_mv = 1.5\noffset_held1_mv = nan mV\n",
    "twice": "offset_held0_mv = 1.5\noffset_held0_mv = 1.6\noffset_held1_mv = 1.0\n",
}


@pytest.mark.parametrize("text", LOGS.values(), ids=LOGS.keys())
def test_missing_or_garbled_level_fails(tmp_path, text, capsys):
    (tmp_path / "run.log").write_text(text)
    assert offset.main([str(tmp_path)]) == 1
    assert "offset_mv" not in capsys.readouterr().out


def test_post_script_prints_worse_level_and_shift(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Circuit: offset\noffset_held0_mv = -4.25\noffset_held1_mv = 6.5\n")
    assert offset.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert spice.figure(out, "offset_mv") == 6.5
    assert spice.figure(out, "held_shift_mv") == 10.75


def test_post_script_without_log_or_folder_fails(tmp_path, monkeypatch):
    assert offset.main([str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main([]) == 1


# RUNNER

def test_figure_must_be_single_and_numeric():
    assert spice.figure("a = 1\noffset_mv = -2.5\n", "offset_mv") == -2.5
    for log in ("", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan mV\n", "offset_mv = \n"):
        with pytest.raises(spice.SpiceError):
            spice.figure(log, "offset_mv")


@pytest.mark.ngspice
def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(spice.header("garbled") + "Xbad 1 2 no_such_cell\n.end\n", tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.kit_models()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.kit_models()


def test_header_selects_mismatch_with_a_seed():
    assert "mos_ss_mismatch" in spice.header("t", corner="ss", seed=4) and ".option seed=4" in spice.header("t", seed=4)
    assert "mismatch" not in spice.header("t") and "seed" not in spice.header("t")
