import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pecan.limits.toml"
CONFIG = ROOT / "signoff" / "pecan.toml"


class LimitsError(ValueError):
    pass


def document(path=LIMITS):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise LimitsError(f"{path}: cannot read the limits ({error})") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitsError(f"{path}: garbled limits ({error})") from error


# CORNERS

def corners(path=LIMITS):
    """Corner name to (process, temperature, supply), in the file's order."""
    found = {}
    for entry in document(path).get("corner", []):
        try:
            name = entry["name"]
            if not isinstance(name, str) or not isinstance(entry["process"], str):
                raise TypeError("name and process must be text")
            found[name] = (entry["process"], _number(entry["temp"]), _number(entry["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise LimitsError(f"{path}: corner entry {entry!r} is incomplete ({error})") from error
    if not found:
        raise LimitsError(f"{path}: no [[corner]] entries")
    return found


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a number")
    return float(value)


# ROWS

def number(value, what, path):
    try:
        return _number(value)
    except ValueError:
        raise LimitsError(f"{path}: {what} has no numeric limit") from None


def spec(document, name, path):
    """The one [[spec]] entry of that name."""
    matches = [entry for entry in document.get("spec", []) if isinstance(entry, dict) and entry.get("name") == name]
    if len(matches) != 1:
        raise LimitsError(f"{path}: expected one row {name}, found {len(matches)}")
    return matches[0]


def sense(entry, name, path):
    """('min' or 'max', limit) of a row that has a figure and exactly one bound."""
    senses = [key for key in ("min", "max") if key in entry]
    if len(senses) != 1:
        raise LimitsError(f"{path}: row {name} needs exactly one of min and max")
    if not isinstance(entry.get("figure"), str):
        raise LimitsError(f"{path}: row {name} has no figure")
    return senses[0], number(entry[senses[0]], f"row {name}", path)


def goal(document, figure, path):
    """The lower bound of the one [[goal]] entry of that figure."""
    goals = [entry for entry in document.get("goal", []) if isinstance(entry, dict) and entry.get("figure") == figure]
    if len(goals) != 1 or "min" not in goals[0]:
        raise LimitsError(f"{path}: expected one goal {figure} with a min")
    return number(goals[0]["min"], f"goal {figure}", path)
