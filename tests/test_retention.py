from pathlib import Path

import numpy as np
import pytest

from pecan import netlist, params, retention, snm, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "retention.sp"
SUPPLY = 1.2
LEVELS = [round(0.30 - 0.01 * step, 2) for step in range(26)]  # 0.30 V down to 0.05 V
FORCED = 0.002  # V, step of the forced node as in the bench
KNEE = 0.078  # V, supply where the gain of the linear half-cell falls to 1
MARGIN = 0.020  # V, supply above and below drv_v in the hold transients
RAMP = 10  # us
HOLD = 10000  # us


# SYNTHETIC HALF-CELLS

def _linear(supply, gain, threshold=None):
    """Half-cell with a straight transfer of the given gain through (threshold, threshold), clipped at
    the rails. A symmetric butterfly of two such curves has lobes of supply / 2 * (1 - 1 / gain)."""
    threshold = supply / 2 if threshold is None else threshold
    corners = [threshold - (supply - threshold) / gain, threshold + threshold / gain]
    forced = np.arange(0.0, supply + 1e-9, FORCED)
    # the corners go on the grid so that interpolation between samples stays exact
    forced = np.unique(np.round(np.concatenate([forced, [c for c in corners if 0 < c < supply]]), 9))
    return forced, np.clip(threshold - gain * (forced - threshold), 0.0, supply)


def _tanh(supply, gain):
    # gain is the slope at the switching point
    forced = np.arange(0.0, supply + 1e-9, FORCED)
    return forced, supply / 2 * (1 - np.tanh(2 * gain / supply * (forced - supply / 2)))


def _falling_gain(supply):
    return _linear(supply, supply / KNEE)


def _steep(supply):
    return _linear(supply, 20.0)


def _lobe(supply, gain):
    return supply / 2 * (1 - 1 / gain)


def _gain_for(supply, lobe):
    return 1 / (1 - 2 * lobe / supply)


def _butterflies(cell):
    """Both curves per level; cell gives the curve against forced Q and the one against forced QB."""
    pairs = {}
    for level in LEVELS:
        pair = cell(level)
        pairs[level] = pair if isinstance(pair[0], tuple) else (pair, pair)
    return pairs


def _text(blocks):
    # wrdata's layout: the scale before every vector, one block per supply step
    lines = []
    for supply, (forced, response) in blocks:
        lines += [f" {x:.8e}  {y:.8e}  {x:.8e}  {supply:.8e} \n" for x, y in zip(forced, response)]
    return "".join(lines)


def _save(folder, pairs):
    # the bench steps the supply by repeated subtraction, so its levels carry float noise
    noisy = {level: 0.30 - sum([0.01] * step) for step, level in enumerate(LEVELS)}
    folder = Path(folder)
    (folder / retention.FORCED_Q).write_text(_text((noisy[level], pair[0]) for level, pair in pairs.items()))
    (folder / retention.FORCED_QB).write_text(_text((noisy[level], pair[1]) for level, pair in pairs.items()))
    return folder


def _drv(folder):
    return retention.drv(retention.lobes_by_level(retention.read_steps(folder / retention.FORCED_Q),
                                                  retention.read_steps(folder / retention.FORCED_QB)))


def _with(level, pair, base=_falling_gain):
    # base everywhere, pair at one level
    return lambda supply: pair if supply == level else base(supply)


# LOBES

def test_symmetric_linear_cell_gives_known_lobes():
    for supply, gain in ((1.2, 12.0), (0.3, 3.0), (0.1, 1.25), (0.09, 0.09 / KNEE)):
        curve = _linear(supply, gain)
        lobes = retention.closed_lobes(curve, curve)
        # the rotated frame is resampled on 4001 points, which sets the tolerance
        assert lobes == (pytest.approx(_lobe(supply, gain), abs=supply / 2000),) * 2


def test_middle_crossing_on_an_exact_zero_counts():
    curve = _linear(0.3, 3.0)
    u, difference = snm.rotated_difference(curve, curve)
    assert u[len(u) // 2] == 0.0 and difference[len(u) // 2] == 0.0
    assert retention.closed_lobes(curve, curve) == (pytest.approx(0.1, abs=2e-4),) * 2


@pytest.mark.parametrize("supply, gain", [(1.2, 30.0), (0.3, 4.0), (0.1, 1.5)])
def test_tanh_cell_matches_square_fit(supply, gain):
    curve = _tanh(supply, gain)
    upper, lower = snm.lobes(curve, curve)
    lobes = retention.closed_lobes(curve, curve)
    assert lobes == (pytest.approx(upper, abs=0.001), pytest.approx(lower, abs=0.001))
    assert min(lobes) > retention.RESOLUTION


@pytest.mark.parametrize("curve", [_linear(0.3, 0.5), _tanh(0.1, 0.9), _linear(0.09, 0.07 / KNEE)],
                         ids=["linear_gain_half", "tanh_gain_0.9", "linear_below_knee"])
def test_single_crossing_gives_no_lobes(curve):
    assert retention.closed_lobes(curve, curve) == (0.0, 0.0)


@pytest.mark.parametrize("first, second", [(0.13, 0.17), (0.17, 0.13)])
def test_unequal_lobes_in_both_orders_match_square_fit(first, second):
    # the square fit of the SNM code works in the unrotated frame, so it is a second method
    a, b = _linear(0.3, 4.0, first), _linear(0.3, 4.0, second)
    lobes = retention.closed_lobes(a, b)
    assert lobes == (pytest.approx(snm.lobes(a, b)[0], abs=0.001), pytest.approx(snm.lobes(a, b)[1], abs=0.001))
    assert abs(lobes[0] - lobes[1]) > 0.04
    assert (lobes[0] < lobes[1]) == (first < second)


# RETENTION VOLTAGE

def test_lowest_holding_level_of_falling_gain(tmp_path):
    expected = min(level for level in LEVELS if level > KNEE and _lobe(level, level / KNEE) >= retention.RESOLUTION)
    assert expected == 0.09
    assert _drv(_save(tmp_path, _butterflies(_falling_gain))) == expected


def test_tanh_cell_holds_down_to_its_gain_drop(tmp_path):
    def cell(supply):
        return _tanh(supply, 4.0 if supply > 0.125 else 0.8)

    assert _drv(_save(tmp_path, _butterflies(cell))) == 0.13


@pytest.mark.parametrize("lobe, expected", [(0.0021, 0.09), (0.0019, 0.21)], ids=["above", "below"])
def test_lobes_at_resolution(tmp_path, lobe, expected):
    pair = _linear(0.2, _gain_for(0.2, lobe))
    assert retention.closed_lobes(pair, pair) == (pytest.approx(lobe, abs=5e-5),) * 2
    assert _drv(_save(tmp_path, _butterflies(_with(0.2, pair)))) == expected


@pytest.mark.parametrize("first, second", [(0.046, 0.054), (0.054, 0.046)])
def test_smaller_lobe_decides(tmp_path, first, second):
    pair = _linear(0.1, 1.2, first), _linear(0.1, 1.2, second)
    lobes = retention.closed_lobes(*pair)
    assert min(lobes) < retention.RESOLUTION < max(lobes), lobes
    assert _drv(_save(tmp_path, _butterflies(_with(0.1, pair)))) == 0.11


def test_unequal_lobes_above_resolution_keep_the_run(tmp_path):
    pair = _linear(0.1, 1.2, 0.048), _linear(0.1, 1.2, 0.052)
    assert min(retention.closed_lobes(*pair)) > retention.RESOLUTION
    assert _drv(_save(tmp_path, _butterflies(_with(0.1, pair)))) == 0.09


def test_drv_takes_smaller_lobe_in_both_orders():
    for small in ((0.0019, 0.01), (0.01, 0.0019)):
        assert retention.drv({0.3: (0.1, 0.1), 0.29: small, 0.28: (0.1, 0.1)}) == 0.3
    assert retention.drv({0.3: (0.1, 0.1), 0.29: (0.002, 0.01), 0.28: (0.01, 0.002)}) == 0.28


def test_break_in_the_run_stops_it(tmp_path):
    # every level but 0.20 V holds, and the levels below it do not count
    cell = _with(0.2, _linear(0.2, 0.5), base=_steep)
    assert _drv(_save(tmp_path, _butterflies(cell))) == 0.21


def test_failing_top_level_gives_top_level(tmp_path, capsys):
    _save(tmp_path, _butterflies(_with(0.3, _linear(0.3, 0.5), base=_steep)))
    assert _drv(tmp_path) == 0.3
    assert retention.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "drv_v = 0.300\n"


# POST SCRIPT

def test_main_prints_drv(tmp_path, capsys):
    _save(tmp_path, _butterflies(_falling_gain))
    assert retention.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "drv_v = 0.090\n"


def test_read_steps_groups_by_supply(tmp_path):
    _save(tmp_path, _butterflies(_falling_gain))
    steps = retention.read_steps(tmp_path / retention.FORCED_Q)
    assert list(steps) == LEVELS
    forced, response = steps[0.1]
    assert forced[0] == 0.0 and forced[-1] == pytest.approx(0.1) and response[0] == pytest.approx(0.1)


def _edited(text, edit):
    lines = text.splitlines(keepends=True)
    return "".join(edit(lines))


def _garbled(lines):
    lines[40] = lines[40].replace("e-", "e~", 1)
    return lines


def _three_columns(lines):
    lines[40] = " ".join(lines[40].split()[:3]) + "\n"
    return lines


def _not_rising(lines):
    lines[40], lines[41] = lines[41], lines[40]
    return lines


def _short_step(lines):
    # the last level keeps two points
    return lines[:-24]


@pytest.mark.parametrize("edit", [_garbled, _three_columns, _not_rising, _short_step, lambda lines: []],
                         ids=["garbled", "three_columns", "not_rising", "short_step", "empty"])
def test_bad_curves_fail(tmp_path, edit, capsys):
    _save(tmp_path, _butterflies(_falling_gain))
    path = tmp_path / retention.FORCED_QB
    path.write_text(_edited(path.read_text(), edit))
    with pytest.raises(retention.RetentionError):
        retention.read_steps(path)
    assert retention.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_different_supply_steps_fail(tmp_path, capsys):
    pairs = _butterflies(_falling_gain)
    _save(tmp_path, pairs)
    kept = (tmp_path / retention.FORCED_Q).read_text()
    _save(tmp_path, {level: pair for level, pair in pairs.items() if level != 0.2})
    (tmp_path / retention.FORCED_Q).write_text(kept)
    with pytest.raises(retention.RetentionError, match="same supply steps"):
        _drv(tmp_path)
    assert retention.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_curves_or_folder_fail(tmp_path, monkeypatch):
    _save(tmp_path, _butterflies(_falling_gain))
    (tmp_path / retention.FORCED_QB).unlink()
    with pytest.raises(retention.RetentionError, match="not found"):
        retention.read_steps(tmp_path / retention.FORCED_QB)
    assert retention.main([str(tmp_path)]) == 1
    assert retention.main([str(tmp_path / "absent")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert retention.main([]) == 1


# SECOND METHOD

def _hold(subcircuit, level, high):
    """The supply ramps down to level, is held there and ramps back to VDD, with the word lines and
    write bitlines low as in the retention bench."""
    q, qb = ("{vdd}", "0") if high else ("0", "{vdd}")
    down, back, stop = RAMP, RAMP + HOLD, 2 * RAMP + HOLD
    return spice.header("hold and restore") + subcircuit + f"""
Xdut 0 0 0 0 RBL VVDD 0 bitcell_8t
Vvvdd VVDD 0 PWL(0 {{vdd}} {down}u {level:.4f} {back}u {level:.4f} {stop}u {{vdd}} {stop + RAMP}u {{vdd}})
.ic v(xdut.q)={q} v(xdut.qb)={qb}

.control
set num_threads=1
tran 1u {stop + RAMP}u
wrdata hold.txt v(xdut.q) v(xdut.qb)
.endc
.end
"""


def _kept(path, high):
    q, qb = np.loadtxt(path)[-1, [1, 3]]
    return abs(q - qb) > SUPPLY / 2 and (q > qb) == high


@pytest.mark.ngspice
def test_drv_against_hold_and_restore(tmp_path):
    """Both stored states survive a hold 20 mV above drv_v, and at least one is lost 20 mV below.
    The hold lasts 10 ms because the nodes move on leakage currents at these supplies, and a
    lost state took about 1 ms to collapse at 60 mV on the schematic at tt_27."""
    subcircuit = netlist.subcircuit(params.load_bitcell(ROOT / "sizing" / "bitcell_8t.toml"))
    bench = tmp_path / "bench"
    spice.run(spice.header("retention") + subcircuit + BENCH.read_text().split("\n", 1)[1], bench)
    level = _drv(bench)
    assert 0.04 < level < SUPPLY / 2, level

    cases = [(sign, high) for sign in (1, -1) for high in (True, False)]
    spice.run_all([_hold(subcircuit, level + sign * MARGIN, high) for sign, high in cases], tmp_path / "hold")
    kept = {case: _kept(tmp_path / "hold" / f"run{index}" / "hold.txt", case[1]) for index, case in enumerate(cases)}
    assert kept[(1, True)] and kept[(1, False)], kept
    assert not (kept[(-1, True)] and kept[(-1, False)]), kept
