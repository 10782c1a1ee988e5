import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path
from typing import ClassVar

from pecan import rules

# Limits compare with this margin because TOML floats such as 0.15 carry binary noise.
TOLERANCE = 1e-9


class SizingError(ValueError):
    pass


class SizingTypeError(SizingError, TypeError):
    pass


def _check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be a whole number, got {type(value).__name__} {value!r}")
    if value < 1:
        raise ValueError(f"{name} = {value} is under the minimum count of 1")


def _check_flag(name, value):
    if not isinstance(value, bool):
        raise TypeError(f"{name} must be true or false, got {type(value).__name__} {value!r}")


def _check_length(instance, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number in um, got {type(value).__name__} {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not a finite length")

    if name.endswith("_w"):
        limit, kind = rules.MIN_W, "width"
    else:
        limit, kind = rules.MIN_L, "length"
    if value < limit - TOLERANCE:
        raise ValueError(f"{name} = {value:g} um is under the minimum {kind} of {limit:g} um")

    if not rules.on_grid(value):
        raise ValueError(f"{name} = {value:g} um is off the {rules.GRID * 1000:g} nm grid")

    object.__setattr__(instance, name, value)


def _check_choice(name, value, choices):
    if not isinstance(value, str):
        raise TypeError(f"{name} must be a string, got {type(value).__name__} {value!r}")
    if value not in choices:
        raise ValueError(f"{name} = {value!r} is none of {', '.join(choices)}")


def _check_fingers(instance, name, count):
    # a device drawn in fingers keeps its total width in the sizing file, and each finger lies on the grid
    width_name = name.removesuffix("_fingers") + "_w"
    width = getattr(instance, width_name)
    finger = width / count
    if not rules.on_grid(finger):
        raise ValueError(f"{name} = {count} does not divide {width_name} = {width:g} um into fingers on the "
                         f"{rules.GRID * 1000:g} nm grid")
    if finger < rules.MIN_W - TOLERANCE:
        raise ValueError(f"{name} = {count} makes fingers of {finger:g} um, under the minimum width of "
                         f"{rules.MIN_W:g} um")


def _check(instance):
    # fields typed int are counts, bool are flags and str are choices; every other field is a length in um.
    # A device named in the class's folded tuple has a total width X_w split into X_fingers fingers.
    for field in fields(instance):
        value = getattr(instance, field.name)
        if field.type is int:
            _check_count(field.name, value)
        elif field.type is bool:
            _check_flag(field.name, value)
        elif field.type is str:
            _check_choice(field.name, value, instance.choices[field.name])
        else:
            _check_length(instance, field.name, value)
    for device in getattr(instance, "folded", ()):
        _check_fingers(instance, f"{device}_fingers", getattr(instance, f"{device}_fingers"))


def finger(instance, name):
    """Width in um of one finger of the device whose total width is name_w."""
    return round(getattr(instance, f"{name}_w") / getattr(instance, f"{name}_fingers"), 4)


# CELL SIZINGS

ARRANGEMENTS = ("rows", "thin")  # the first row cell, or the thin cell of five diffusion strips

@dataclass(frozen=True)
class Bitcell8T:
    cell: ClassVar[str] = "bitcell_8t"
    choices: ClassVar[dict] = {"arrangement": ARRANGEMENTS}

    pd_w: float  # pull-down
    pd_l: float
    pu_w: float  # pull-up
    pu_l: float
    ax_w: float  # write access
    ax_l: float
    rd_w: float  # read driver
    rd_l: float
    ra_w: float  # read access
    ra_l: float
    arrangement: str  # rows or thin

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class BitcellTap:
    cell: ClassVar[str] = "bitcell_tap"

    cap_w: float  # decoupling nmos
    cap_l: float

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class SenseLatch:
    cell: ClassVar[str] = "sense_latch"
    folded: ClassVar[tuple] = ("sa_in", "sa_tail", "sa_n", "sa_p")

    sa_in_w: float  # input pair, RBL and VREF, each device's total
    sa_in_l: float
    sa_in_fingers: int
    sa_tail_w: float  # tail, gated by SAE
    sa_tail_l: float
    sa_tail_fingers: int  # split evenly between the two halves
    sa_n_w: float  # cross-coupled nmos
    sa_n_l: float
    sa_n_fingers: int
    sa_p_w: float  # cross-coupled pmos, fingers on the nmos gate lines
    sa_p_l: float
    sa_p_fingers: int
    sa_rst_w: float  # reset pmos on outputs and internal nodes
    sa_rst_l: float
    sr_n_w: float  # output inverters and the nor2 hold stage
    sr_p_w: float
    sr_l: float

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class SleepHeader:
    cell: ClassVar[str] = "sleep_header"

    hdr_w: float  # one finger of the header pmos
    hdr_l: float
    hdr_fingers: int
    clamp: bool  # diode-connected pmos from VDD to VVDD
    clamp_w: float
    clamp_l: float

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class WriteDriver:
    cell: ClassVar[str] = "write_driver"
    folded: ClassVar[tuple] = ("wd",)

    wd_w: float  # pull-down stacks, data and enable, total of the fingers
    wd_l: float
    wd_fingers: int
    wpu_w: float  # write bitline pull-ups, WE and SLEEP in series
    wpu_l: float
    pre_w: float  # RBL precharge, PREB and SLEEP in series
    pre_l: float
    inv_n_w: float  # DIN inverter
    inv_p_w: float
    inv_l: float

    def __post_init__(self):
        _check(self)


MAX_TIERS = 4  # word-line driver tiers stacked beside the array


@dataclass(frozen=True)
class WordlineDriver:
    cell: ClassVar[str] = "wordline_driver"

    nand_n_w: float  # nand2 of select and enable
    nand_p_w: float
    inv_n_w: float  # word-line inverter
    inv_p_w: float
    wl_l: float
    tiers: int  # the driver is this many bitcell widths wide

    def __post_init__(self):
        _check(self)
        if self.tiers > MAX_TIERS:
            raise ValueError(f"tiers = {self.tiers} is over the maximum of {MAX_TIERS}")


@dataclass(frozen=True)
class SaeDelay:
    cell: ClassVar[str] = "sae_delay"

    n_w: float  # two inverters in series
    n_l: float
    p_w: float
    p_l: float

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class SaeDriver:
    cell: ClassVar[str] = "sae_driver"
    folded: ClassVar[tuple] = ("in_n", "in_p", "out_n", "out_p")

    in_n_w: float  # first inverter, total widths
    in_n_fingers: int
    in_p_w: float
    in_p_fingers: int
    out_n_w: float  # last inverter, on the SAE net
    out_n_fingers: int
    out_p_w: float
    out_p_fingers: int
    n_l: float
    p_l: float

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class VrefCap:
    cell: ClassVar[str] = "vref_cap"
    folded: ClassVar[tuple] = ("cap",)

    cap_w: float  # decoupling nmos on VREF, total of the fingers
    cap_l: float
    cap_fingers: int

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class Array:
    cell: ClassVar[str] = "array_16x16"
    # the sizing files the array is drawn from, beside its own
    parts: ClassVar[tuple] = ("bitcell_8t", "bitcell_tap", "write_driver", "sense_latch", "wordline_driver",
                              "sleep_header", "vref_cap", "sae_chain", "sae_delay", "sae_driver")

    words: int  # cells along a row, each a word across the rows
    bits: int  # rows, each one bit of every word

    def __post_init__(self):
        _check(self)
        if self.bits % 2:
            raise ValueError(f"bits = {self.bits} rows cannot be mirrored in pairs")
        if self.words < 2:
            raise ValueError(f"words = {self.words} is under the 2 words of one pair of mirrored cells")


MAX_STAGES = 6  # sae_delay cells ahead of the SAE driver


@dataclass(frozen=True)
class SaeChain:
    cell: ClassVar[str] = "sae_chain"

    stages: int  # sae_delay cells in series from RE

    def __post_init__(self):
        _check(self)
        if self.stages > MAX_STAGES:
            raise ValueError(f"stages = {self.stages} is over the maximum of {MAX_STAGES}")


CELLS = {cls.cell: cls for cls in (Bitcell8T, BitcellTap, SenseLatch, SleepHeader, WriteDriver, WordlineDriver,
                                   SaeDelay, SaeDriver, SaeChain, VrefCap, Array)}


# LOADING

def load(cls, path):
    if cls not in CELLS.values():
        raise TypeError(f"no sizing class {cls!r}, expected one of {', '.join(CELLS)}")
    path = Path(path)

    try:
        with path.open("rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing file not found") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read sizing file ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: garbled TOML ({error})") from error
    except UnicodeDecodeError as error:
        raise SizingError(f"{path}: garbled TOML ({error.reason})") from error

    extra = sorted(set(document) - {cls.cell})
    if cls.cell not in document:
        found = ", ".join(extra) or "nothing"
        raise SizingError(f"{path}: missing table [{cls.cell}], found {found}")
    if extra:
        raise SizingError(f"{path}: unknown table or key {', '.join(extra)} beside [{cls.cell}]")
    table = document[cls.cell]
    if not isinstance(table, dict):
        raise SizingError(f"{path}: {cls.cell} must be a table")

    names = [field.name for field in fields(cls)]
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise SizingError(f"{path}: unknown key {', '.join(unknown)} in [{cls.cell}]")
    missing = [name for name in names if name not in table]
    if missing:
        raise SizingError(f"{path}: missing key {', '.join(missing)} in [{cls.cell}]")

    try:
        return cls(**table)
    except TypeError as error:
        raise SizingTypeError(f"{path}: {error}") from error
    except ValueError as error:
        raise SizingError(f"{path}: {error}") from error


def load_bitcell(path):
    return load(Bitcell8T, path)


def load_tap(path):
    return load(BitcellTap, path)


def load_array(folder):
    """The array's sizing, refused when a sizing file that it is drawn from is missing."""
    folder = Path(folder)
    array = load(Array, folder / f"{Array.cell}.toml")
    missing = [name for name in Array.parts if name in CELLS and not (folder / f"{name}.toml").is_file()]
    if missing:
        raise SizingError(f"{folder / Array.cell}.toml: parts {', '.join(missing)} have no sizing file in {folder}")
    return array
