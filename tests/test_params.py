from dataclasses import fields
from pathlib import Path

import pytest

from pecan import params
from pecan.params import Bitcell8T, BitcellTap, SizingError, SizingTypeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "sizing"

START = dict(pd_w=0.30, pd_l=0.13, pu_w=0.30, pu_l=0.13, ax_w=0.30,
             ax_l=0.13, rd_w=0.30, rd_l=0.13, ra_w=0.30, ra_l=0.13, arrangement="thin")
WIDTHS = [name for name in START if name.endswith("_w")]
LENGTHS = [name for name in START if name.endswith("_l")]


def with_value(name, value):
    return {**START, name: value}


# FIELDS

def test_field_order():
    assert [field.name for field in fields(Bitcell8T)] == list(START)
    assert [field.name for field in fields(BitcellTap)] == ["cap_w", "cap_l"]
    assert list(params.CELLS) == ["bitcell_8t", "bitcell_tap", "sense_latch", "sleep_header", "write_driver",
                                  "wordline_driver", "sae_delay", "sae_driver", "sae_chain", "vref_cap", "array_16x16"]
    assert params.CELLS["bitcell_8t"] is Bitcell8T and params.CELLS["bitcell_tap"] is BitcellTap


def test_values_stored_as_float():
    cell = Bitcell8T(**with_value("pd_l", 1))
    assert type(cell.pd_l) is float and cell.pd_l == 1.0
    with pytest.raises(AttributeError):
        cell.pd_w = 0.4


# LIMITS

@pytest.mark.parametrize("name", WIDTHS)
def test_width_just_under_minimum(name):
    with pytest.raises(ValueError, match=rf"{name} .*minimum width of 0\.15 um"):
        Bitcell8T(**with_value(name, 0.145))


@pytest.mark.parametrize("name", LENGTHS)
def test_length_just_under_minimum(name):
    with pytest.raises(ValueError, match=rf"{name} .*minimum length of 0\.13 um"):
        Bitcell8T(**with_value(name, 0.125))


@pytest.mark.parametrize("name", WIDTHS + LENGTHS)
def test_off_grid(name):
    with pytest.raises(ValueError, match=rf"{name} .*grid"):
        Bitcell8T(**with_value(name, 0.152))


@pytest.mark.parametrize("name, value", [("pd_w", 0.15), ("pu_w", 0.15), ("ax_l", 0.13),
                                         ("ra_l", 0.13), ("rd_w", 0.155), ("rd_l", 0.155),
                                         ("pd_w", 0.1 + 0.05)])
def test_just_inside_limits(name, value):
    assert getattr(Bitcell8T(**with_value(name, value)), name) == pytest.approx(value)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_not_finite(value):
    with pytest.raises(ValueError, match="ax_w"):
        Bitcell8T(**with_value("ax_w", value))


@pytest.mark.parametrize("value", ["0.15", True, None])
def test_wrong_type(value):
    with pytest.raises(TypeError, match="pu_w"):
        Bitcell8T(**with_value("pu_w", value))


# ARRANGEMENT

@pytest.mark.parametrize("value", ["rows", "thin"])
def test_arrangement_choices(value):
    assert Bitcell8T(**with_value("arrangement", value)).arrangement == value


@pytest.mark.parametrize("value", ["Thin", "columns", ""])
def test_wrong_arrangement(value):
    with pytest.raises(ValueError, match=r"arrangement = .* is none of rows, thin"):
        Bitcell8T(**with_value("arrangement", value))


@pytest.mark.parametrize("value", [1, None, True])
def test_arrangement_not_a_string(value):
    with pytest.raises(TypeError, match="arrangement must be a string"):
        Bitcell8T(**with_value("arrangement", value))


def test_arrangement_read_from_file(tmp_path):
    text = (SIZING / "bitcell_8t.toml").read_text()
    path = tmp_path / "bitcell_8t.toml"
    path.write_text(text.replace('arrangement = "thin"', 'arrangement = "rows"'))
    assert params.load_bitcell(path).arrangement == "rows"
    path.write_text(text.replace('arrangement = "thin"', 'arrangement = "diagonal"'))
    with pytest.raises(SizingError, match="arrangement = 'diagonal'") as caught:
        params.load_bitcell(path)
    assert str(path) in str(caught.value)
    path.write_text(text.replace('arrangement = "thin"', "arrangement = 2"))
    with pytest.raises(SizingTypeError, match="arrangement must be a string"):
        params.load_bitcell(path)
    path.write_text(text.replace('arrangement = "thin"\n', ""))
    with pytest.raises(SizingError, match="missing key arrangement"):
        params.load_bitcell(path)


def test_tap_limits():
    assert BitcellTap(cap_w=0.15, cap_l=0.13).cap_l == 0.13
    with pytest.raises(ValueError, match="cap_w"):
        BitcellTap(cap_w=0.145, cap_l=0.30)
    with pytest.raises(ValueError, match="cap_l"):
        BitcellTap(cap_w=0.30, cap_l=0.125)
    with pytest.raises(TypeError, match="cap_l"):
        BitcellTap(cap_w=0.30, cap_l=False)


def test_missing_field():
    arguments = dict(START)
    del arguments["rd_l"]
    with pytest.raises(TypeError, match="rd_l"):
        Bitcell8T(**arguments)


# LOADING

def test_committed_sizings_load():
    # the sizing tool's choice (runs/size.txt)
    assert params.load_bitcell(SIZING / "bitcell_8t.toml") == Bitcell8T(**{**START, "pu_l": 0.155, "rd_w": 0.305,
                                                                             "ra_w": 0.305})
    assert params.load_tap(SIZING / "bitcell_tap.toml") == BitcellTap(cap_w=0.30, cap_l=0.30)
    assert params.load(Bitcell8T, str(SIZING / "bitcell_8t.toml")).ax_w == 0.30


def test_every_cell_has_a_committed_sizing():
    for name, cls in params.CELLS.items():
        assert isinstance(params.load(cls, SIZING / f"{name}.toml"), cls)


@pytest.mark.parametrize("case, pattern", [
    ("sizing_missing_key.toml", "missing key ra_l"),
    ("sizing_unknown_key.toml", "unknown key pd_nf"),
    ("sizing_missing_table.toml", "bitcell_6t"),
    ("sizing_garbled.toml", "garbled TOML"),
    ("sizing_absent.toml", "not found"),
    ("sizing_extra_table.toml", "unknown table or key bitcell_tap"),
])
def test_bad_file(case, pattern):
    path = CASES / case
    with pytest.raises(SizingError, match=pattern) as caught:
        params.load_bitcell(path)
    assert str(path) in str(caught.value)


def test_missing_table_named():
    with pytest.raises(SizingError, match=r"missing table \[bitcell_tap\]"):
        params.load_tap(SIZING / "bitcell_8t.toml")


def test_string_value_is_type_error():
    path = CASES / "sizing_string_value.toml"
    with pytest.raises(TypeError, match="pu_w") as caught:
        params.load_bitcell(path)
    assert isinstance(caught.value, SizingError)
    assert str(path) in str(caught.value)


def test_file_value_off_grid():
    path = CASES / "sizing_tap_off_grid.toml"
    with pytest.raises(SizingError, match=r"cap_l = 0\.152 um is off") as caught:
        params.load_tap(path)
    assert str(path) in str(caught.value)


def test_load_refuses_other_class():
    with pytest.raises(TypeError):
        params.load(dict, SIZING / "bitcell_8t.toml")


# PERIPHERY

PERIPHERY = [params.SenseLatch, params.SleepHeader, params.WriteDriver, params.WordlineDriver, params.SaeDelay]


def _committed(cls):
    return params.load(cls, SIZING / f"{cls.cell}.toml")


@pytest.mark.parametrize("cls", PERIPHERY, ids=lambda cls: cls.cell)
def test_periphery_sizings_load(cls):
    for folder in (SIZING, CASES / "sizing_second"):
        assert isinstance(params.load(cls, folder / f"{cls.cell}.toml"), cls)


@pytest.mark.parametrize("cls", PERIPHERY, ids=lambda cls: cls.cell)
def test_periphery_lengths_just_past_minimum(cls):
    start = vars(_committed(cls)).copy()
    # one finger, so that a folded device's total width meets the minimum on its own
    start.update({f"{device}_fingers": 1 for device in getattr(cls, "folded", ())})
    for name, value in start.items():
        if isinstance(value, bool) or not isinstance(value, float):
            continue
        kind, limit = ("width", 0.15) if name.endswith("_w") else ("length", 0.13)
        assert getattr(cls(**{**start, name: limit}), name) == pytest.approx(limit)
        with pytest.raises(ValueError, match=rf"{name} .*minimum {kind}"):
            cls(**{**start, name: round(limit - 0.005, 3)})
        with pytest.raises(ValueError, match=rf"{name} .*grid"):
            cls(**{**start, name: limit + 0.002})


def test_header_finger_count():
    start = vars(_committed(params.SleepHeader)).copy()
    assert params.SleepHeader(**{**start, "hdr_fingers": 1}).hdr_fingers == 1
    with pytest.raises(ValueError, match="hdr_fingers = 0 is under the minimum count of 1"):
        params.SleepHeader(**{**start, "hdr_fingers": 0})
    for value in (2.0, True, "4"):
        with pytest.raises(TypeError, match="hdr_fingers must be a whole number"):
            params.SleepHeader(**{**start, "hdr_fingers": value})


def test_header_clamp_flag():
    start = vars(_committed(params.SleepHeader)).copy()
    assert params.SleepHeader(**{**start, "clamp": False}).clamp is False
    for value in (1, "true", None):
        with pytest.raises(TypeError, match="clamp must be true or false"):
            params.SleepHeader(**{**start, "clamp": value})


def test_header_file_with_string_count_fails(tmp_path):
    text = (SIZING / "sleep_header.toml").read_text()
    path = tmp_path / "sleep_header.toml"
    path.write_text(text.replace("hdr_fingers = 16", 'hdr_fingers = "16"'))
    with pytest.raises(SizingError, match="hdr_fingers"):
        params.load(params.SleepHeader, path)
    path.write_text(text.replace("clamp = true", "clamp = yes"))
    with pytest.raises(SizingError, match="garbled TOML"):
        params.load(params.SleepHeader, path)
    path.write_text(text.replace("clamp_l = 0.13\n", ""))
    with pytest.raises(SizingError, match="missing key clamp_l"):
        params.load(params.SleepHeader, path)
