import pytest

from pecan.limits import LimitsError
from pecan.size import SizeError
from pecan.size.rows import OFFSET_3SIGMA_MV, column_row, constraints, guarded, search_rows


# BITCELL ROWS

def test_constraints_from_limits():
    rows = {row.name: row for row in constraints()}
    assert set(rows) == {"hold_snm", "write_margin", "drv"}
    assert (rows["hold_snm"].sense, rows["hold_snm"].limit) == ("min", 250)
    assert (rows["write_margin"].sense, rows["write_margin"].limit) == ("min", 200)
    assert (rows["drv"].sense, rows["drv"].limit) == ("max", 0.6)
    assert all(len(row.corners) == 7 for row in rows.values())
    assert rows["drv"].margin(0.3) == pytest.approx(0.5)
    assert rows["hold_snm"].margin(300) == pytest.approx(0.2)


CORNER = '[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\nvdd = 1.2\n'
GARBLED = {
    "toml": '[[corner]\nname = "tt_27"\n',
    "incomplete_corner": '[[corner]]\nname = "tt_27"\n[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\n'
                         'cell = "bitcell_8t"\nmin = 250\n',
    "no_corner": '[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\ncell = "bitcell_8t"\nmin = 250\n',
    "no_row": CORNER,
    "text_limit": CORNER + '[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\n'
                  'cell = "bitcell_8t"\nmin = "250"\n',
    "two_senses": CORNER + '[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\n'
                  'cell = "bitcell_8t"\nmin = 250\nmax = 900\n',
    "unknown_corner": CORNER + '[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\n'
                      'cell = "bitcell_8t"\nmin = 250\ncorners = ["tt_99"]\n',
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "pecan.limits.toml"
    path.write_text(text)
    with pytest.raises((LimitsError, SizeError)):
        constraints(path, names=("hold_snm",))


def test_complete_limits_read(tmp_path):
    # the garbled files above differ from this one in one place each
    path = tmp_path / "pecan.limits.toml"
    path.write_text(CORNER + '[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\ncell = "bitcell_8t"\nmin = 250\n')
    (row,) = constraints(path, names=("hold_snm",))
    assert (row.sense, row.limit, row.corners) == ("min", 250, ("tt_27",))


def test_missing_limits_fail(tmp_path):
    with pytest.raises((LimitsError, SizeError)):
        constraints(tmp_path / "absent.toml")


def test_guard_moves_limits_inwards():
    rows = {row.name: row for row in guarded(constraints())}
    assert rows["hold_snm"].limit == 255
    assert rows["write_margin"].limit == 205
    assert rows["drv"].limit == pytest.approx(0.59)


# COLUMN READ

def test_column_row_from_limits():
    row, read_time = column_row()
    assert (row.name, row.figure, row.sense) == ("column_read", "column.swing_mv", "min")
    # twice the sense latch's three-sigma offset, the goal swing_to_offset
    assert row.limit == pytest.approx(2 * OFFSET_3SIGMA_MV)
    assert read_time == pytest.approx(1e-9)  # a quarter of the 4 ns access row
    assert len(row.corners) == 7
    guarded_rows = {item.name: item for item in search_rows()}
    assert guarded_rows["column_read"].limit == pytest.approx(2 * OFFSET_3SIGMA_MV + 5)


COLUMN_GARBLED = {
    "no_goal": CORNER + '[[spec]]\nname = "read_access"\nfigure = "read.access_ns"\nmax = 4.0\n',
    "no_access": CORNER + '[[goal]]\nfigure = "swing_to_offset"\nmin = 2\n',
    "min_access": CORNER + '[[goal]]\nfigure = "swing_to_offset"\nmin = 2\n'
                  '[[spec]]\nname = "read_access"\nfigure = "read.access_ns"\nmin = 4.0\n',
    "text_goal": CORNER + '[[goal]]\nfigure = "swing_to_offset"\nmin = "2"\n'
                 '[[spec]]\nname = "read_access"\nfigure = "read.access_ns"\nmax = 4.0\n',
}


@pytest.mark.parametrize("text", COLUMN_GARBLED.values(), ids=COLUMN_GARBLED.keys())
def test_garbled_column_limits_fail(tmp_path, text):
    path = tmp_path / "pecan.limits.toml"
    path.write_text(text)
    with pytest.raises((LimitsError, SizeError)):
        column_row(path)


def test_column_swing_just_under_guarded_limit_refused():
    row = {item.name: item for item in search_rows()}["column_read"]
    assert row.margin(row.limit - 0.01) < 0
    assert row.margin(row.limit + 0.01) > 0
