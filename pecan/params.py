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


def _check(instance):
    for field in fields(instance):
        name = field.name
        value = getattr(instance, name)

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


# CELL SIZINGS

@dataclass(frozen=True)
class Bitcell8T:
    cell: ClassVar[str] = "bitcell_8t"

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

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class BitcellTap:
    cell: ClassVar[str] = "bitcell_tap"

    cap_w: float  # decoupling nmos
    cap_l: float

    def __post_init__(self):
        _check(self)


CELLS = {"bitcell_8t": Bitcell8T, "bitcell_tap": BitcellTap}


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
