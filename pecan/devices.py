import math
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from pecan import spice
from pecan.limits import LIMITS, corners

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = Path(__file__).resolve().parent / "devices.toml"
GENERATED = "# Written by python -m pecan.devices from ngspice runs of sg13_lv_nmos and sg13_lv_pmos. Do not edit."
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
WIDTH = 1.0  # um
LENGTH = 0.13  # um
LINEAR = 0.05  # V, drain bias of the linear sweep
STEP = 0.005  # V, gate sweep step
JUNCTION = 0.6  # V, drain-to-body bias of the capacitance probe
THERMAL = 8.617333e-5  # Boltzmann constant over q, V/K
# drain area (pm2) and perimeter (um) of the three capacitance probes
PROBES = ((0.3, 1.6), (0.6, 1.6), (0.3, 3.2))


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    vt: float  # V, linear extrapolation at peak gm
    kp: float  # A/V2, mobility-oxide product
    esat: float  # V/um, velocity-saturation field; inf where the square law already holds
    ioff: float  # A/um at Vgs = 0, |Vds| = VDD
    slope: float  # subthreshold slope factor n
    dibl: float  # V/V
    cj: float  # F/um2, drain junction
    cjsw: float  # F/um, drain junction sidewall


# CORNERS

def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise DeviceError(f"no corner {name}, expected one of {', '.join(table)}")
    return table[name]


# EXTRACTION

def deck(process, temp, vdd):
    """Gate sweeps of both devices at a low and a full drain bias, and drain capacitance probes."""
    lines = []
    for kind, model in MODELS.items():
        sign = 1 if kind == "nmos" else -1
        lines += [
            f"X{kind} d{kind} g{kind} 0 0 {model} w={WIDTH}u l={LENGTH}u ng=1",
            f"Vd{kind} d{kind} 0 {sign * LINEAR}",
            f"Vg{kind} g{kind} 0 0",
        ]
        for index, (area, perimeter) in enumerate(PROBES):
            node = f"c{kind}{index}"
            lines += [
                f"Xc{kind}{index} {node} 0 0 0 {model} w={WIDTH}u l={LENGTH}u ng=1 "
                f"ad={area}p pd={perimeter}u as={area}p ps={perimeter}u",
                f"Vb{node} b{node} 0 {sign * JUNCTION}",
                f"Rb{node} b{node} {node} 1G",
                f"I{node} 0 {node} dc 0 ac 1",
            ]
    control = ["", ".control", "set num_threads=1"]
    for kind in MODELS:
        sign = 1 if kind == "nmos" else -1
        control += [
            f"alter Vd{kind} dc = {sign * LINEAR}",
            f"dc Vg{kind} 0 {sign * vdd} {sign * STEP}",
            f"wrdata {kind}_linear.txt {-sign}*i(Vd{kind})",
            f"alter Vd{kind} dc = {sign * vdd}",
            f"dc Vg{kind} 0 {sign * vdd} {sign * STEP}",
            f"wrdata {kind}_saturated.txt {-sign}*i(Vd{kind})",
        ]
    control += ["ac lin 1 1meg 1meg"]
    for kind in MODELS:
        for index in range(len(PROBES)):
            control.append(f"let cap = imag(1 / v(c{kind}{index})) / (2 * pi * 1e6)")
            control.append(f'echo "c_{kind}{index} = $&cap"')
    control += [".endc", ".end", ""]
    return spice.header("device parameters", corner=process, temp=temp, vdd=vdd) + "\n".join(lines + control)


def _curve(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise DeviceError(f"{path}: unreadable sweep ({error})") from error
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 20 or not np.all(np.isfinite(data[:, :2])):
        raise DeviceError(f"{path}: garbled sweep")
    return np.abs(data[:, 0]), np.abs(data[:, 1])


def fit(linear, saturated, capacitances, temp, vdd):
    """Device parameters from the two gate sweeps (|Vg|, |Id| per um) and the three probe capacitances."""
    gate, current = linear
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    vt = gate[peak] - current[peak] / gm[peak] - LINEAR / 2
    kp = gm[peak] / (WIDTH / LENGTH * LINEAR)

    gate_sat, current_sat = saturated
    overdrive = vdd - vt
    ratio = kp / 2 * WIDTH / LENGTH * overdrive ** 2 / current_sat[-1]
    # a saturated current at or above the square law shows no velocity saturation
    esat = overdrive / (LENGTH * (ratio - 1)) if ratio > 1 else math.inf

    # subthreshold: steepest decade of the linear sweep below the threshold
    below = (gate > 0.02) & (gate < vt - 0.1)
    if np.count_nonzero(below) < 5:
        raise DeviceError("too few points below the threshold")
    decades = np.gradient(np.log10(current[below]), gate[below])
    thermal = THERMAL * (temp + 273.15)
    slope = 1 / (decades.max() * thermal * math.log(10))

    # DIBL: gate shift between the sweeps at the current of the linear sweep 0.15 V below vt
    level = math.log10(np.interp(vt - 0.15, gate, current))
    shifted = np.interp(level, np.log10(current_sat), gate_sat)
    dibl = (vt - 0.15 - shifted) / (vdd - LINEAR)

    (a0, p0), (a1, _), (_, p2) = PROBES
    c0, c1, c2 = capacitances
    cj = (c1 - c0) / (a1 - a0)  # per um2, with areas in pm2
    cjsw = (c2 - c0) / (p2 - p0)
    device = Device(vt=vt, kp=kp, esat=esat, ioff=current_sat[0] / WIDTH, slope=slope, dibl=dibl, cj=cj, cjsw=cjsw)
    _validate(device, "fit")
    return device


def extract(name, folder, path=LIMITS):
    process, temp, vdd = corner(name, path)
    folder = Path(folder)
    log = spice.run(deck(process, temp, vdd), folder)
    found = {}
    for kind in MODELS:
        capacitances = [spice.figure(log, f"c_{kind}{index}") for index in range(len(PROBES))]
        found[kind] = fit(_curve(folder / f"{kind}_linear.txt"), _curve(folder / f"{kind}_saturated.txt"),
                          capacitances, temp, vdd)
    return found


# FILE

def _validate(device, where):
    for field in fields(device):
        value = getattr(device, field.name)
        infinite = field.name == "esat" and value == math.inf
        if not isinstance(value, float) or not (math.isfinite(value) or infinite) or value <= 0:
            raise DeviceError(f"{where}: {field.name} = {value!r} is not a positive number")


def write(table, path=OUTPUT):
    lines = [GENERATED]
    for name, devices in table.items():
        for kind, device in devices.items():
            lines.append(f"[{name}.{kind}]")
            lines += [f"{field.name} = {getattr(device, field.name):.6g}".replace("= inf", "= inf  # square law")
                      for field in fields(device)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def load(path=OUTPUT, limits=LIMITS):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise DeviceError(f"{path}: device file not found") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeviceError(f"{path}: garbled device file ({error})") from error
    names = [field.name for field in fields(Device)]
    table = {}
    for name in corners(limits):
        if name not in document:
            raise DeviceError(f"{path}: missing corner {name}")
        table[name] = {}
        for kind in MODELS:
            entry = document[name].get(kind) if isinstance(document[name], dict) else None
            if not isinstance(entry, dict):
                raise DeviceError(f"{path}: missing table [{name}.{kind}]")
            missing = [key for key in names if key not in entry]
            unknown = sorted(set(entry) - set(names))
            if missing or unknown:
                raise DeviceError(f"{path}: [{name}.{kind}] missing {missing} unknown {unknown}")
            values = {key: float(entry[key]) if isinstance(entry[key], (int, float))
                      and not isinstance(entry[key], bool) else entry[key] for key in names}
            device = Device(**values)
            _validate(device, f"{path} [{name}.{kind}]")
            table[name][kind] = device
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else ROOT / "build" / "devices"
    names = list(corners())
    decks = [deck(*corner(name)) for name in names]
    spice.run_all(decks, folder)
    table = {}
    for index, name in enumerate(names):
        run = folder / f"run{index}"
        process, temp, vdd = corner(name)
        log = (run / "run.log").read_text()
        table[name] = {}
        for kind in MODELS:
            capacitances = [spice.figure(log, f"c_{kind}{probe}") for probe in range(len(PROBES))]
            table[name][kind] = fit(_curve(run / f"{kind}_linear.txt"), _curve(run / f"{kind}_saturated.txt"),
                                    capacitances, temp, vdd)
    print(write(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
