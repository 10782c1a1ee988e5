from pathlib import Path

import numpy as np
import pytest

from pecan import trip

SUPPLY = 1.2
SLOPE = 20.0  # Q - QB against WWL near a synthetic trip, V/V


# SYNTHETIC CELL

def _leaving(wwl, level, high):
    # Q - QB of a cell that leaves its state where WWL passes level, linear near the crossing
    if level is None:
        return np.full_like(wwl, SUPPLY if high else -SUPPLY)
    difference = np.clip(SLOPE * (level - wwl), -SUPPLY, SUPPLY)
    return difference if high else -difference


def _curves(zero=0.85, one=0.85, peak=SUPPLY, start_high=True, shape="full"):
    """Rows of write.txt: WWL ramps to peak, falls, rests and ramps again."""
    ramp = np.linspace(0.0, peak, 1201)
    fall = np.linspace(peak, 0.0, 11)[1:]
    rest = np.zeros(10)

    first = _leaving(ramp, zero, True) if start_high else np.full_like(ramp, -SUPPLY)
    held = first[-1]
    second = _leaving(ramp, one, False) if held < 0 else np.full_like(ramp, SUPPLY)

    pieces = [(ramp, first)]
    if shape != "ends_at_top":
        pieces += [(fall, np.full_like(fall, held)), (rest, np.full_like(rest, held))]
    if shape == "full":
        pieces.append((ramp, second))
    elif shape == "second_cut_short":
        short = ramp <= 0.9
        pieces.append((ramp[short], second[short]))

    wwl = np.concatenate([piece[0] for piece in pieces])
    difference = np.concatenate([piece[1] for piece in pieces])
    time = np.arange(len(wwl)) * 1e-10
    q, qb = SUPPLY / 2 + difference / 2, SUPPLY / 2 - difference / 2
    return np.column_stack([time, wwl, time, q, time, qb, time, np.full_like(time, SUPPLY)])


def _text(rows):
    # wrdata's layout: the scale before every vector
    return "".join("".join(f" {value:.8e} " for value in row) + "\n" for row in rows)


def _save(folder, rows):
    path = Path(folder) / trip.CURVES
    path.write_text(_text(rows))
    return path


# TRIP LEVELS AND MARGIN

def test_known_trip_levels_give_exact_margin(tmp_path):
    path = _save(tmp_path, _curves(0.85, 0.85))
    write_zero, write_one, vdd = trip.read_ramps(path)
    assert vdd == SUPPLY
    assert trip.trip(write_zero, starts_high=True) == pytest.approx(0.85, abs=1e-9)
    assert trip.trip(write_one, starts_high=False) == pytest.approx(0.85, abs=1e-9)
    assert trip.margin(path) == pytest.approx(350.0, abs=1e-6)


def test_ramps_split_where_word_line_falls_back(tmp_path):
    write_zero, write_one, _ = trip.read_ramps(_save(tmp_path, _curves()))
    for wwl, q, qb in (write_zero, write_one):
        assert wwl[0] < SUPPLY * 0.001 and wwl[-1] > SUPPLY * 0.999
        assert np.all(np.diff(wwl) > 0)
    assert write_zero[1][0] > write_zero[2][0]  # Q high before the write of a 0
    assert write_one[1][0] < write_one[2][0]


@pytest.mark.parametrize("zero, one", [(0.9, 0.8), (0.8, 0.9)], ids=["write0_higher", "write1_higher"])
def test_higher_trip_level_sets_margin(tmp_path, zero, one):
    path = _save(tmp_path, _curves(zero, one))
    write_zero, write_one, _ = trip.read_ramps(path)
    assert trip.trip(write_zero, starts_high=True) == pytest.approx(zero, abs=1e-9)
    assert trip.trip(write_one, starts_high=False) == pytest.approx(one, abs=1e-9)
    assert trip.margin(path) == pytest.approx(300.0, abs=1e-6)


@pytest.mark.parametrize("zero, one", [(1.195, 0.85), (0.85, 1.195)])
def test_trip_just_below_supply_gives_small_margin(tmp_path, zero, one):
    assert trip.margin(_save(tmp_path, _curves(zero, one))) == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("zero, one", [(None, 0.85), (0.85, None)], ids=["zero_stuck", "one_stuck"])
def test_state_that_never_flips_gives_zero(tmp_path, zero, one, capsys):
    assert trip.margin(_save(tmp_path, _curves(zero, one))) == 0.0
    assert trip.main([str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert captured.out == "wl_margin_mv = 0.00\n" and "never flipped" in captured.err


def test_ramp_from_wrong_state_has_no_trip(tmp_path):
    # the cell already holds 0, so the first ramp has nothing to write
    path = _save(tmp_path, _curves(start_high=False))
    write_zero, write_one, _ = trip.read_ramps(path)
    assert trip.trip(write_zero, starts_high=True) is None
    assert trip.trip(write_one, starts_high=False) == pytest.approx(0.85, abs=1e-9)
    assert trip.trip(write_zero, starts_high=False) is None  # starts low but never crosses
    assert trip.trip(write_one, starts_high=True) is None
    assert trip.margin(path) == 0.0


# POST SCRIPT

def test_main_prints_margin(tmp_path, capsys):
    _save(tmp_path, _curves(0.854, 0.8))
    assert trip.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "wl_margin_mv = 346.00\n"


def _garbled(rows):
    lines = _text(rows).splitlines(keepends=True)
    lines[500] = lines[500].replace("e-", "e~", 1)
    return "".join(lines)


def _seven_columns(rows):
    return _text(rows[:, :7])


def _with_nan(rows):
    rows = rows.copy()
    rows[500, 3] = np.nan
    return _text(rows)


@pytest.mark.parametrize("text", [
    _garbled(_curves()),
    _seven_columns(_curves()),
    _with_nan(_curves()),
    _text(_curves()[:9]),
    _text(_curves(peak=1.1)),
    _text(_curves(shape="ends_at_top")),
    _text(_curves(shape="no_second_ramp")),
    _text(_curves(shape="second_cut_short")),
], ids=["garbled", "seven_columns", "nan", "too_few", "never_reaches_vdd", "ends_at_top",
        "no_second_ramp", "second_cut_short"])
def test_bad_curves_fail(tmp_path, text, capsys):
    (tmp_path / trip.CURVES).write_text(text)
    with pytest.raises(trip.TripError):
        trip.margin(tmp_path / trip.CURVES)
    assert trip.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_curves_or_folder_fail(tmp_path, monkeypatch):
    with pytest.raises(trip.TripError, match="not found"):
        trip.read_ramps(tmp_path / trip.CURVES)
    assert trip.main([str(tmp_path)]) == 1
    assert trip.main([str(tmp_path / "absent")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trip.main([]) == 1

