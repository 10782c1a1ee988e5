import csv
import math
from dataclasses import replace
from pathlib import Path

import pytest

from pecan import devices, equations, netlist, params, rules, spice
from pecan.params import Bitcell8T

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
BITLINE = ROOT / "benches" / "bitline.sp"
CORNER = "tt_27"
PROCESS, TEMP, SUPPLY = devices.corner(CORNER)
ROWS = 16
COLUMNS = 16

# pull-down twice the access device and pull-up half of it, so an inverted ratio is a factor of 4 off
UNEQUAL = Bitcell8T(pd_w=0.60, pd_l=0.13, pu_w=0.15, pu_l=0.13, ax_w=0.30, ax_l=0.13,
                    rd_w=0.45, rd_l=0.13, ra_w=0.30, ra_l=0.13, arrangement="thin")


# DEVICE TABLE

@pytest.fixture(scope="module")
def table():
    return devices.load()


@pytest.fixture(scope="module")
def pair(table):
    return table[CORNER]


def _bitcell():
    return params.load_bitcell(SIZING / "bitcell_8t.toml")


def _header():
    return params.load(params.SleepHeader, SIZING / "sleep_header.toml")


# DECKS

def _deck(title, *parts):
    return spice.header(title, corner=PROCESS, temp=TEMP, vdd=SUPPLY) + "\n".join(parts) + "\n"


def _printed(names):
    lines = [".control", "set num_threads=1", "op"]
    for name, expression in names.items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return "\n".join(lines + [".endc", ".end"])


def ratio_deck(cell):
    """Pull-down, write access and pull-up alone at |Vgs| = VDD and |Vds| = 0.1 V."""
    vds = equations.LINEAR_VDS
    return _deck(
        "linear currents of the storage devices",
        "Vg G 0 {vdd}",
        "Vgp GP 0 {-vdd}",
        f"Xpd DPD G 0 0 sg13_lv_nmos w={cell.pd_w}u l={cell.pd_l}u ng=1",
        f"Vpd DPD 0 {vds}",
        f"Xax DAX G 0 0 sg13_lv_nmos w={cell.ax_w}u l={cell.ax_l}u ng=1",
        f"Vax DAX 0 {vds}",
        f"Xpu DPU GP 0 0 sg13_lv_pmos w={cell.pu_w}u l={cell.pu_l}u ng=1",
        f"Vpu DPU 0 {-vds}",
        _printed({"i_pd": "abs(i(Vpd))", "i_ax": "abs(i(Vax))", "i_pu": "abs(i(Vpu))"}),
    )


def read_deck(cell):
    """One schematic bitcell holding Q = 0, RWL and RBL at VDD."""
    return _deck(
        "read-stack current",
        netlist.subcircuit(cell),
        "Xcell 0 RWL VDD VDD RBL VDD 0 bitcell_8t",
        "Vdd VDD 0 {vdd}",
        "Vrwl RWL 0 {vdd}",
        "Vrbl RBL 0 {vdd}",
        f".nodeset v(xcell.q)=0 v(xcell.qb)={SUPPLY}",
        _printed({"i_read": "abs(i(Vrbl))"}),
    )


def bitline_deck(cell):
    return spice.header("bitline", corner=PROCESS, temp=TEMP, vdd=SUPPLY) + netlist.subcircuit(cell) \
        + BITLINE.read_text().split("\n", 1)[1]


def discharge_deck(cell, wire):
    """Sixteen schematic bitcells on RBL and the wire as one capacitor. Row 0 holds Q = 0 and is read once
    RBL, precharged to VDD, has been released."""
    rows = []
    for row in range(ROWS):
        word = "RWL0" if row == 0 else "0"
        rows.append(f"Xrow{row} 0 {word} VDD VDD RBL VDD 0 bitcell_8t")
        high = row % 2 == 1
        rows.append(f".nodeset v(xrow{row}.q)={SUPPLY if high else 0} v(xrow{row}.qb)={0 if high else SUPPLY}")
    swing = SUPPLY - equations.SWING
    control = f"""
.control
set num_threads=1
tran 0.2p 1n
meas tran t_word when v(RWL0)={SUPPLY / 2} rise=1
meas tran t_swing when v(RBL)={swing} fall=1
let t_discharge = t_swing - t_word
echo "t_discharge = $&t_discharge"
.endc
.end"""
    return _deck(
        "read-bitline discharge",
        netlist.subcircuit(cell),
        *rows,
        "Vdd VDD 0 {vdd}",
        f"Cwire RBL 0 {wire}",
        "Srelease VDD RBL HOLD 0 release",
        ".model release sw vt=0.5 vh=0.1 ron=100 roff=1e15",
        "Vhold HOLD 0 PWL(0 1 0.3n 1 0.31n 0)",
        "Vrwl RWL0 0 PWL(0 0 0.4n 0 0.405n {vdd})",
        control,
    )


def write_deck(cell):
    """A row of sixteen schematic bitcells holding Q = 1, written to 0 from ideal bitline drivers. The figure is
    the peak of the current that the cells draw from VDD, which the header would carry."""
    rows = []
    for column in range(COLUMNS):
        rows.append(f"Xcol{column} WWL 0 0 WBLB RBL VDD 0 bitcell_8t")
        rows.append(f".nodeset v(xcol{column}.q)={SUPPLY} v(xcol{column}.qb)=0")
    control = """
.control
set num_threads=1
tran 0.2p 0.5n
meas tran lowest min i(Vdd)
let i_write = -lowest
echo "i_write = $&i_write"
.endc
.end"""
    return _deck(
        "row write current",
        netlist.subcircuit(cell),
        *rows,
        "Vdd VDD 0 {vdd}",
        "Vwblb WBLB 0 {vdd}",
        "Vrbl RBL 0 {vdd}",
        "Vwwl WWL 0 PWL(0 0 0.1n 0 0.11n {vdd})",
        control,
    )


def drop_deck(header, current):
    return _deck(
        "active header drop",
        netlist.subcircuit(header),
        "Xheader 0 VDD VVDD 0 sleep_header",
        "Vdd VDD 0 {vdd}",
        f"Isink VVDD 0 {current}",
        _printed({"drop": "v(VDD) - v(VVDD)"}),
    )


def sleep_deck(header, cell):
    """Header in sleep and 256 schematic bitcells in a checkerboard on VVDD, word lines and write bitlines at
    0 V, each column's RBL floating."""
    cells = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            name = f"xr{row}c{column}"
            cells.append(f"{name.upper()} 0 0 0 0 RBL{column} VVDD 0 bitcell_8t")
            high = (row + column) % 2 == 1
            cells.append(f".nodeset v({name}.q)={0.6 if high else 0} v({name}.qb)={0 if high else 0.6}")
    return _deck(
        "sleep level",
        netlist.subcircuit(header),
        netlist.subcircuit(cell),
        "Xheader VDD VDD VVDD 0 sleep_header",
        *cells,
        "Vdd VDD 0 {vdd}",
        _printed({"vvdd": "v(VVDD)"}),
    )


# SIMULATIONS

def _wide(pair):
    """The committed header without its clamp, widened until the equation puts the sleep level over the floor."""
    header = replace(_header(), clamp=False)
    for fingers in range(header.hdr_fingers, equations.MAX_STEPS):
        wide = replace(header, hdr_fingers=fingers)
        if equations.sleep_level(wide, _bitcell(), pair, TEMP, SUPPLY) > equations.SLEEP_FLOOR:
            return wide
    raise AssertionError("no header reaches the sleep floor")


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, pair):
    cell, header = _bitcell(), _header()
    sink = equations.row_write_current(cell, pair, SUPPLY)
    wide = _wide(pair)
    decks = {
        "ratios": ratio_deck(cell),
        "ratios_unequal": ratio_deck(UNEQUAL),
        "read": read_deck(cell),
        "read_unequal": read_deck(UNEQUAL),
        "bitline": bitline_deck(cell),
        "discharge": discharge_deck(cell, ROWS * equations.rbl_wire(cell)),
        "discharge_unequal": discharge_deck(UNEQUAL, ROWS * equations.rbl_wire(UNEQUAL)),
        "write": write_deck(cell),
        "drop": drop_deck(header, sink),
        "sleep": sleep_deck(replace(header, clamp=False), cell),
        "sleep_wide": sleep_deck(wide, cell),
        "clamp": sleep_deck(header, cell),
    }
    logs = dict(zip(decks, spice.run_all(list(decks.values()), tmp_path_factory.mktemp("equations"))))

    def figure(deck, name):
        return spice.figure(logs[deck], name)

    return {
        "sink": sink,
        "wide": wide,
        "cell_ratio": figure("ratios", "i_pd") / figure("ratios", "i_ax"),
        "cell_ratio_unequal": figure("ratios_unequal", "i_pd") / figure("ratios_unequal", "i_ax"),
        "pull_up_ratio": figure("ratios", "i_pu") / figure("ratios", "i_ax"),
        "pull_up_ratio_unequal": figure("ratios_unequal", "i_pu") / figure("ratios_unequal", "i_ax"),
        "read_current": figure("read", "i_read"),
        "read_current_unequal": figure("read_unequal", "i_read"),
        "rbl_device": figure("bitline", "c_rbl_ff") * 1e-15,
        "discharge_time": figure("discharge", "t_discharge"),
        "discharge_time_unequal": figure("discharge_unequal", "t_discharge"),
        "row_write_current": figure("write", "i_write"),
        "header_drop": figure("drop", "drop"),
        "header_width": header.hdr_w * header.hdr_fingers,
        "sleep_level": figure("sleep", "vvdd"),
        "sleep_level_wide": figure("sleep_wide", "vvdd"),
        "clamp_level": figure("clamp", "vvdd"),
    }


# COMPARISONS

# name: unit and the equation at tt_27, given the device pair and the simulated figures
COMPARISONS = {
    "cell_ratio": ("", lambda pair, found: equations.cell_current_ratio(_bitcell(), pair, SUPPLY)),
    "cell_ratio_unequal": ("", lambda pair, found: equations.cell_current_ratio(UNEQUAL, pair, SUPPLY)),
    "pull_up_ratio": ("", lambda pair, found: equations.pull_up_current_ratio(_bitcell(), pair, SUPPLY)),
    "pull_up_ratio_unequal": ("", lambda pair, found: equations.pull_up_current_ratio(UNEQUAL, pair, SUPPLY)),
    "read_current": ("A", lambda pair, found: equations.read_current(_bitcell(), pair["nmos"], SUPPLY)),
    "read_current_unequal": ("A", lambda pair, found: equations.read_current(UNEQUAL, pair["nmos"], SUPPLY)),
    "rbl_device": ("F", lambda pair, found: ROWS * equations.rbl_device(_bitcell(), pair["nmos"])),
    "discharge_time": ("s", lambda pair, found: equations.discharge_time(_bitcell(), pair["nmos"], SUPPLY)),
    "discharge_time_unequal": ("s", lambda pair, found: equations.discharge_time(UNEQUAL, pair["nmos"], SUPPLY)),
    "row_write_current": ("A", lambda pair, found: equations.row_write_current(_bitcell(), pair, SUPPLY)),
    "header_drop": ("V", lambda pair, found: equations.header_drop(_header(), pair["pmos"], found["sink"], SUPPLY)),
    "header_width": ("um", lambda pair, found: equations.header_width(found["header_drop"], found["sink"],
                                                                      _header().hdr_l, pair["pmos"], SUPPLY)),
    "sleep_level": ("V", lambda pair, found: equations.sleep_level(replace(_header(), clamp=False), _bitcell(),
                                                                   pair, TEMP, SUPPLY)),
    "sleep_level_wide": ("V", lambda pair, found: equations.sleep_level(found["wide"], _bitcell(), pair, TEMP,
                                                                        SUPPLY)),
    "clamp_level": ("V", lambda pair, found: equations.sleep_level(_header(), _bitcell(), pair, TEMP, SUPPLY)),
}


def _agrees(value, reference):
    return 0.5 <= value / reference <= 2.0


def _equation(name, pair, found):
    return COMPARISONS[name][1](pair, found)


# comparisons outside the band on the committed sizing, with the reason; a listed miss
OUT_OF_BAND = {
    "sleep_level": "the equation is 2.18 of ngspice on the tool's sizing: its subthreshold currents scale the "
                   "0.13 um device table by W/L, and the tool's 0.155 um pull-up leaks far less than that",
}


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [
    pytest.param(name, marks=[pytest.mark.xfail(strict=True, reason=OUT_OF_BAND[name])] if name in OUT_OF_BAND else [])
    for name in COMPARISONS])
def test_equation_within_a_factor_of_two(name, pair, simulated):
    value = _equation(name, pair, simulated)
    assert _agrees(value, simulated[name]), f"{name}: {value:.4g} against ngspice {simulated[name]:.4g}"


@pytest.mark.ngspice
def test_table_at_tt(pair, simulated):
    """Equation, ngspice and their ratio for every comparison, printed with -s and kept under build/."""
    header = _header()
    cases = {
        "unequal": "pd 0.60, pu 0.15, ax 0.30, rd 0.45, ra 0.30 um",
        "rbl_device": "16 read access drains, junction, overlap and fringe",
        "row_write_current": "peak supply current of 16 cells written",
        "header_drop": f"{header.hdr_fingers} fingers, sink {simulated['sink']:.4g} A",
        "header_width": "width for the simulated drop",
        "sleep_level": f"{header.hdr_fingers} fingers, no clamp",
        "sleep_level_wide": f"{simulated['wide'].hdr_fingers} fingers, no clamp",
        "clamp_level": f"{header.hdr_fingers} fingers and the clamp",
    }
    rows = []
    for name, (unit, _) in COMPARISONS.items():
        value = _equation(name, pair, simulated)
        case = cases.get(name, cases["unequal"] if name.endswith("_unequal") else "committed sizing")
        rows.append((name, case, unit, f"{value:.4g}", f"{simulated[name]:.4g}", f"{value / simulated[name]:.3f}"))
    path = ROOT / "build" / "equations_tt_27.csv"
    path.parent.mkdir(exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("equation", "case", "unit", "equation value", "ngspice", "ratio"))
        writer.writerows(rows)
    for row in rows:
        print(" | ".join(row))
    assert len(rows) == len(COMPARISONS)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="the schematic bench also carries the read access device's gate overlap "
                                       "and fringe, larger than its drain junction")
def test_junction_alone_against_bitline_bench(pair, simulated):
    value = ROWS * equations.rbl_junction(_bitcell(), pair["nmos"])
    assert _agrees(value, simulated["rbl_device"]), f"{value:.4g} against {simulated['rbl_device']:.4g}"


# PLANTED FAULTS

def _swapped_read(cell, nmos, vdd):
    # conductances added as if the two devices stood in parallel
    return equations.drain_current(nmos, cell.rd_w * cell.ra_l / cell.rd_l + cell.ra_w, cell.ra_l, vdd, vdd)


def _swapped_junction(cell, nmos):
    area, perimeter = equations.rbl_drain(cell)
    return area * nmos.cjsw + perimeter * nmos.cj


def _swapped_write(cell, pair, vdd):
    # the pull-up's gate taken from the high node, so it carries nothing above threshold
    return equations.drain_current(pair["pmos"], cell.pu_w, cell.pu_l, 0.0, vdd)


def _swapped_resistance(width, length, pmos, vdd):
    return width / (pmos.kp * length * (vdd - pmos.vt))


def _swapped_width(drop, current, length, pmos, vdd):
    return current * length * drop / (pmos.kp * (vdd - pmos.vt))


def _swap(function, original):
    """The copy of an equation with its sense swapped."""
    if function == "cell_ratio":
        return lambda cell: 1 / original(cell)
    if function == "pull_up_ratio":
        return lambda cell: 1 / original(cell)
    if function == "discharge_time":
        # the swing counted from ground instead of from VDD
        return lambda cell, nmos, vdd, swing=equations.SWING, rows=ROWS: original(cell, nmos, vdd, vdd - swing, rows)
    if function == "sleep_level":
        # the header's drop returned as the level
        return lambda header, cell, pair, temp, vdd, cells=equations.CELLS: \
            vdd - original(header, cell, pair, temp, vdd, cells)
    return {
        "read_current": _swapped_read,
        "rbl_junction": _swapped_junction,
        "write_current": _swapped_write,
        "header_resistance": _swapped_resistance,
        "header_width": _swapped_width,
    }[function]


def _scaled(original, factor):
    return lambda *arguments, **keywords: factor * original(*arguments, **keywords)


# comparison, function patched for the factor, function patched for the swap
PLANTED = [
    ("cell_ratio_unequal", "cell_ratio", "cell_ratio"),
    ("pull_up_ratio_unequal", "pull_up_ratio", "pull_up_ratio"),
    ("read_current", "read_current", "read_current"),
    ("rbl_device", "rbl_device", "rbl_junction"),
    ("discharge_time", "discharge_time", "discharge_time"),
    ("row_write_current", "write_current", "write_current"),
    ("header_drop", "header_drop", "header_resistance"),
    ("header_width", "header_width", "header_width"),
    ("sleep_level", "sleep_level", "sleep_level"),
    ("sleep_level_wide", "sleep_level", "sleep_level"),
    ("clamp_level", "sleep_level", "sleep_level"),
]

# planted cases that the factor-of-2 band lets through, with the reason; ratios from the run at tt_27 on the
# tool's sizing
MISSED = {
    ("cell_ratio_unequal", "double"): "the equation is 0.996 of ngspice, so twice it is 1.99, inside the band",
    ("pull_up_ratio_unequal", "double"): "the equation is 0.60 of ngspice, so twice it is 1.19, inside the band",
    ("read_current", "half"): "the equation is 1.08 of ngspice, so half of it is 0.54, inside the band",
    ("rbl_device", "half"): "the equation is 1.13 of ngspice, so half of it is 0.57, inside the band",
    ("discharge_time", "double"): "the equation is 0.78 of ngspice, so twice it is 1.55, inside the band",
    ("row_write_current", "half"): "the equation is 1.22 of ngspice, so half of it is 0.61, inside the band",
    ("header_drop", "double"): "the equation is 0.85 of ngspice, so twice it is 1.69, inside the band",
    ("header_width", "double"): "the equation is 0.85 of ngspice, so twice it is 1.69, inside the band",
    ("sleep_level", "half"): "the equation is 2.18 of ngspice, so half of it is 1.09, inside the band",
    ("sleep_level_wide", "half"): "the equation is 1.21 of ngspice, so half of it is 0.61, inside the band",
    ("sleep_level_wide", "swapped"): "the level is near half of VDD, so VDD less the level is 1.19 of ngspice",
    ("clamp_level", "half"): "the equation is 1.001 of ngspice, so half of it is 0.501, inside the band",
}


def _cases():
    cases = []
    for name, scaled, swapped in PLANTED:
        for kind, function in (("double", scaled), ("half", scaled), ("swapped", swapped)):
            marks = [pytest.mark.ngspice]
            if (name, kind) in MISSED:
                marks.append(pytest.mark.xfail(strict=True, reason=MISSED[name, kind]))
            cases.append(pytest.param(name, kind, function, marks=marks, id=f"{name}-{kind}"))
    return cases


@pytest.mark.parametrize("name, kind, function", _cases())
def test_planted_fault_is_rejected(monkeypatch, pair, simulated, name, kind, function):
    original = getattr(equations, function)
    if kind == "swapped":
        planted = _swap(function, original)
    else:
        planted = _scaled(original, 2.0 if kind == "double" else 0.5)
    monkeypatch.setattr(equations, function, planted)
    value = _equation(name, pair, simulated)
    assert not _agrees(value, simulated[name]), f"{name} {kind}: {value:.4g} against ngspice {simulated[name]:.4g}"


# LIMITS

def test_refuses_a_drop_at_or_below_zero_and_past_the_triode_region(pair):
    pmos = pair["pmos"]
    for drop in (0.0, -0.01, SUPPLY - pmos.vt):
        with pytest.raises(equations.EquationError, match="drop"):
            equations.header_width(drop, 1e-3, 0.13, pmos, SUPPLY)
    assert equations.header_width(SUPPLY - pmos.vt - 0.01, 1e-3, 0.13, pmos, SUPPLY) > 0


def test_refuses_negative_or_zero_widths_and_currents(pair):
    nmos, pmos = pair["nmos"], pair["pmos"]
    for width in (0.0, -0.3):
        with pytest.raises(equations.EquationError, match="width"):
            equations.drain_current(nmos, width, 0.13, SUPPLY, SUPPLY)
        with pytest.raises(equations.EquationError, match="width"):
            equations.header_resistance(width, 0.13, pmos, SUPPLY)
    for current in (0.0, -1e-3, math.nan):
        with pytest.raises(equations.EquationError, match="current"):
            equations.header_drop(_header(), pmos, current, SUPPLY)
    with pytest.raises(ValueError, match="pu_w"):
        replace(_bitcell(), pu_w=-0.15)


def test_refuses_a_swing_outside_the_supply(pair):
    nmos = pair["nmos"]
    for swing in (0.0, -0.1, SUPPLY):
        with pytest.raises(equations.EquationError, match="swing"):
            equations.discharge_time(_bitcell(), nmos, SUPPLY, swing=swing)
    assert equations.discharge_time(_bitcell(), nmos, SUPPLY, swing=SUPPLY - 0.01) > 0


def test_refuses_empty_arrays(pair):
    with pytest.raises(equations.EquationError, match="rows"):
        equations.rbl_capacitance(_bitcell(), pair["nmos"], rows=0)
    with pytest.raises(equations.EquationError, match="rows"):
        equations.row_write_current(_bitcell(), pair, SUPPLY, rows=0)
    with pytest.raises(equations.EquationError, match="cells"):
        equations.array_leakage(_bitcell(), pair, 0.6, TEMP, SUPPLY, cells=0)


def test_a_device_off_at_vdd_fails_instead_of_giving_zero(pair):
    dead = replace(pair["nmos"], vt=SUPPLY)
    with pytest.raises(equations.EquationError, match="read stack is off"):
        equations.read_current(_bitcell(), dead, SUPPLY)
    with pytest.raises(equations.EquationError, match="read stack is off"):
        equations.discharge_time(_bitcell(), dead, SUPPLY)
    for ratio in (equations.cell_current_ratio, equations.pull_up_current_ratio):
        with pytest.raises(equations.EquationError, match="access device is off"):
            ratio(_bitcell(), {"nmos": dead, "pmos": pair["pmos"]}, SUPPLY)
    with pytest.raises(equations.EquationError, match="header is off"):
        equations.header_resistance(32.0, 0.13, replace(pair["pmos"], vt=SUPPLY + 0.01), SUPPLY)


def test_refuses_a_pair_without_both_devices(pair):
    with pytest.raises(equations.EquationError, match="nmos and pmos"):
        equations.write_current(_bitcell(), {"nmos": pair["nmos"]}, SUPPLY)


# DEVICE FILE

def test_missing_device_file_fails_with_a_message(tmp_path):
    with pytest.raises(devices.DeviceError, match="not found"):
        equations.start(_header(), table=devices.load(tmp_path / "none.toml"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("[tt_27.nmos]", "[tt_27.nmos"),
    lambda text: text.replace("kp = ", "kp = kp", 1),
    lambda text: text.replace("cj = ", "cj = 0 #", 1),
    lambda text: text.split("[fs_125.nmos]")[0],
])
def test_garbled_device_file_fails_with_a_message(tmp_path, edit):
    path = tmp_path / "devices.toml"
    path.write_text(edit(devices.OUTPUT.read_text()))
    with pytest.raises(devices.DeviceError, match=str(path)):
        equations.start(_header(), table=devices.load(path))


# ORDERS

def test_series_stack_is_the_same_in_both_orders(pair):
    low = replace(_bitcell(), rd_w=0.45, ra_w=0.30)
    high = replace(_bitcell(), rd_w=0.30, ra_w=0.45)
    assert equations.read_current(low, pair["nmos"], SUPPLY) == pytest.approx(
        equations.read_current(high, pair["nmos"], SUPPLY), rel=1e-12)
    # a series stack carries less than either device alone
    alone = equations.drain_current(pair["nmos"], 0.30, 0.13, SUPPLY, SUPPLY)
    assert equations.read_current(low, pair["nmos"], SUPPLY) < alone


def test_drain_current_takes_the_smaller_branch(pair):
    nmos = pair["nmos"]
    overdrive = SUPPLY - nmos.vt
    saturated = nmos.kp / 2 / 0.13 * overdrive ** 2 / (1 + overdrive / (nmos.esat * 0.13))
    # well below Vov the linear branch is the smaller, at and beyond it the saturated one
    assert equations.drain_current(nmos, 1.0, 0.13, SUPPLY, 0.05) < 0.5 * saturated
    assert equations.drain_current(nmos, 1.0, 0.13, SUPPLY, overdrive) == pytest.approx(saturated, rel=1e-12)
    assert equations.drain_current(nmos, 1.0, 0.13, SUPPLY, SUPPLY) == pytest.approx(saturated, rel=1e-12)
    assert equations.drain_current(nmos, 1.0, 0.13, nmos.vt - 0.01, SUPPLY) == 0.0


def test_write_current_is_the_weaker_device_in_both_orders(pair):
    nmos, pmos = pair["nmos"], pair["pmos"]
    for pull_up, access in ((0.15, 1.20), (1.20, 0.15)):
        cell = replace(_bitcell(), pu_w=pull_up, ax_w=access)
        current = equations.write_current(cell, pair, SUPPLY)
        alone = min(equations.drain_current(pmos, pull_up, 0.13, SUPPLY, SUPPLY),
                    equations.drain_current(nmos, access, 0.13, SUPPLY, SUPPLY))
        assert 0.5 * alone < current <= alone * (1 + 1e-9)


def test_sleep_level_moves_with_the_stronger_side(pair):
    narrow = replace(_header(), clamp=False, hdr_fingers=1)
    wide = replace(narrow, hdr_fingers=1000)
    low = equations.sleep_level(narrow, _bitcell(), pair, TEMP, SUPPLY)
    high = equations.sleep_level(wide, _bitcell(), pair, TEMP, SUPPLY)
    assert 0 < low < 0.1 < 1.0 < high < SUPPLY
    for header, level in ((narrow, low), (wide, high)):
        supply = equations.header_leakage(header, pair["pmos"], level, TEMP, SUPPLY)
        sink = equations.array_leakage(_bitcell(), pair, level, TEMP, SUPPLY)
        assert supply == pytest.approx(sink, rel=1e-6)


def test_start_header_takes_the_worst_corner_in_any_order(table):
    corners = devices.corners()
    cell = _bitcell()
    counts = {}
    for first, second in (("ss_m40", "ff_125"), ("ff_125", "ss_m40")):
        two = {"first": corners[first], "second": corners[second]}
        pairs = {"first": table[first], "second": table[second]}
        drop_fingers, _, header = equations.start_header(cell, pairs, two, _header(), sleep_corners=())
        counts[first] = drop_fingers["first"]
        assert header.hdr_fingers == max(drop_fingers.values())
    # the two corners need different counts, and the larger wins from either place
    assert counts["ss_m40"] != counts["ff_125"]
    whole = equations.start_header(cell, table, corners, _header(), sleep_corners=())
    backward = equations.start_header(cell, table, dict(reversed(list(corners.items()))), _header(), sleep_corners=())
    assert whole[0] == backward[0] and whole[2] == backward[2]


def test_start_bitcell_is_the_narrowest_that_meets_the_budget(table, monkeypatch):
    corners = devices.corners()
    # a budget that the minimum stack misses, so the search must widen it
    slowest = max(equations.discharge_time(equations.start_bitcell(table, corners), table[name]["nmos"],
                                           corners[name][2]) for name in corners)
    monkeypatch.setattr(equations, "READ_BUDGET", 0.7 * slowest)
    for order in (corners, dict(reversed(list(corners.items())))):
        cell = equations.start_bitcell(table, order)
        assert cell.rd_w == cell.ra_w > rules.MIN_W
        narrower = replace(cell, rd_w=rules.snap(cell.rd_w - rules.GRID), ra_w=rules.snap(cell.ra_w - rules.GRID))
        assert max(equations.discharge_time(narrower, table[name]["nmos"], corners[name][2]) for name in corners) \
            > equations.READ_BUDGET
    monkeypatch.setattr(equations, "READ_BUDGET", 1e-15)
    with pytest.raises(equations.EquationError, match="no read stack"):
        equations.start_bitcell(table, corners)


# START

def test_start_sizing(table):
    """The start sizing of the bitcell and header, printed with -s and kept under build/."""
    corners = devices.corners()
    start = equations.start(_header())
    cell = start.bitcell
    assert equations.cell_ratio(cell) >= 1 - 1e-9 and equations.pull_up_ratio(cell) <= 1 + 1e-9
    assert min(cell.pd_w, cell.pu_w, cell.ax_w, cell.rd_w, cell.ra_w) >= rules.MIN_W

    # one finger fewer misses the target at the corner that set the count
    for name, fingers in start.drop_fingers.items():
        _, _, vdd = corners[name]
        pmos = table[name]["pmos"]
        current = equations.row_write_current(cell, table[name], vdd)
        header = replace(start.header, hdr_fingers=fingers)
        assert equations.header_drop(header, pmos, current, vdd) <= equations.DROP_SHARE * vdd * (1 + 1e-9)
        if fingers > 1:
            fewer = replace(header, hdr_fingers=fingers - 1)
            assert equations.header_drop(fewer, pmos, current, vdd) > equations.DROP_SHARE * vdd
    for name, fingers in start.sleep_fingers.items():
        _, temp, vdd = corners[name]
        level = equations.sleep_level(replace(start.header, hdr_fingers=fingers), cell, table[name], temp, vdd)
        fewer = equations.sleep_level(replace(start.header, hdr_fingers=fingers - 1), cell, table[name], temp, vdd)
        assert fewer <= equations.SLEEP_FLOOR < level
    assert start.header.hdr_fingers == max([*start.drop_fingers.values(), *start.sleep_fingers.values()])
    assert not start.header.clamp

    committed = equations.start_header(_bitcell(), table, corners, _header())
    clamped = {name: round(equations.sleep_level(_header(), _bitcell(), table[name], corners[name][1],
                                                 corners[name][2]), 3) for name in equations.SLEEP_CORNERS}
    lines = [f"start bitcell: {cell}",
             f"start header for it: {start.header.hdr_fingers} fingers of {start.header.hdr_w} um, "
             f"drop {start.drop_fingers}, sleep {start.sleep_fingers}",
             f"header for the committed bitcell: {committed[2].hdr_fingers} fingers, "
             f"drop {committed[0]}, sleep {committed[1]}",
             f"sleep level of the committed header with its clamp (V): {clamped}"]
    path = ROOT / "build" / "equations_start.txt"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
