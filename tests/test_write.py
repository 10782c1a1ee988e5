from pathlib import Path

import numpy as np
import pytest

from pecan import netlist, params, spice, trip

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "write.sp"
SUPPLY = 1.2
SLOPE = 20.0  # Q - QB against WWL near a synthetic trip, V/V
OFFSET = 0.010  # V, WWL above and below each trip level in the held transients
HOLD = 1000  # ns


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


# SECOND METHOD

def _cell():
    return netlist.subcircuit(params.load_bitcell(ROOT / "sizing" / "bitcell_8t.toml"))


def _bench_body():
    return BENCH.read_text().split("\n", 1)[1]


def _bench(folder, subcircuit, body=None):
    spice.run(spice.header("write trip") + subcircuit + (body or _bench_body()), folder)
    return Path(folder) / trip.CURVES


def _held(subcircuit, level, write_zero):
    """WWL ramped in 10 ns to level and held, against the state that is written over."""
    q, qb = ("{vdd}", "0") if write_zero else ("0", "{vdd}")
    wbl, wblb = ("0", "{vdd}") if write_zero else ("{vdd}", "0")
    return spice.header("held word line") + subcircuit + f"""
Xdut WWL 0 WBL WBLB VDD VDD 0 bitcell_8t
Vdd VDD 0 {{vdd}}
Vwwl WWL 0 PWL(0 0 10n {level:.6f})
Vwbl WBL 0 {wbl}
Vwblb WBLB 0 {wblb}
.ic v(xdut.q)={q} v(xdut.qb)={qb}

.control
set num_threads=1
tran 100p {10 + HOLD}n
wrdata held.txt v(xdut.q) v(xdut.qb)
.endc
.end
"""


@pytest.mark.ngspice
def test_trip_levels_against_held_word_line(tmp_path):
    """The cell flips with WWL held 10 mV above each trip level of the bench and keeps its state
    10 mV below, for the write of a 0 and of a 1. WWL is held for 1 us because the cell moves
    slowly this close to its static trip level."""
    subcircuit = _cell()
    write_zero, write_one, vdd = trip.read_ramps(_bench(tmp_path / "bench", subcircuit))
    levels = {True: trip.trip(write_zero, starts_high=True), False: trip.trip(write_one, starts_high=False)}
    assert all(level is not None and 0.3 < level < vdd - 0.1 for level in levels.values()), levels

    cases = [(state, sign) for state in (True, False) for sign in (1, -1)]
    decks = [_held(subcircuit, levels[state] + sign * OFFSET, state) for state, sign in cases]
    spice.run_all(decks, tmp_path / "held")
    for index, (writes_zero, sign) in enumerate(cases):
        data = np.loadtxt(tmp_path / "held" / f"run{index}" / "held.txt")
        final = data[-1, 1] - data[-1, 3]
        ends_high = writes_zero != (sign == 1)  # flipped when WWL is above the trip level
        assert (final > 0) == ends_high and abs(final) > vdd / 2, (writes_zero, sign, data[-1])


# PLANTED FAULTS

@pytest.mark.ngspice
def test_wide_pull_up_lowers_margin(tmp_path):
    subcircuit = _cell()
    wide = subcircuit
    for name in ("XMPU1", "XMPU2"):
        line = next(line for line in subcircuit.splitlines() if line.startswith(name + " "))
        width = next(word for word in line.split() if word.startswith("w="))
        wider = f"w={float(width[2:-1]) * 3:.3f}u"
        wide = wide.replace(line, line.replace(width, wider))
    assert wide.count("w=0.900u") == 2, wide

    nominal = trip.margin(_bench(tmp_path / "nominal", subcircuit))
    planted = trip.margin(_bench(tmp_path / "wide", wide))
    assert nominal > 100
    assert 0 <= planted < nominal - 100, (nominal, planted)


@pytest.mark.ngspice
def test_unswapped_bitlines_never_write_the_one(tmp_path):
    # deliberate test bug: the second ramp keeps WBL low and WBLB high, so it writes a 0 again
    body = _bench_body()
    swapped = body.replace("Vwbl WBL 0 PWL(0 0 203n 0 203.1n {vdd})", "Vwbl WBL 0 0")
    swapped = swapped.replace("Vwblb WBLB 0 PWL(0 {vdd} 203n {vdd} 203.1n 0)", "Vwblb WBLB 0 {vdd}")
    assert swapped.count("Vwbl") == 2 and "PWL(0 0 203n" not in swapped and "203.1n" not in swapped

    path = _bench(tmp_path, _cell(), swapped)
    write_zero, write_one, _ = trip.read_ramps(path)
    assert trip.trip(write_zero, starts_high=True) is not None
    assert trip.trip(write_one, starts_high=False) is None
    assert trip.margin(path) == 0.0
