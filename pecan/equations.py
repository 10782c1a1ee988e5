import math
from dataclasses import dataclass, replace

from pecan import devices, limits, rules
from pecan.layout import arrangement
from pecan.params import Bitcell8T, SleepHeader

ROWS = 16  # cells on one read bitline, and cells written at once in one row
CELLS = 256  # cells behind one header
EXTRACTED_LENGTH = 0.13  # um, channel length of the device table
LINEAR_VDS = 0.1  # V, drain bias of the ratio currents
SWING = 0.1  # V, read-bitline swing
THERMAL = 8.617333e-5  # V/K, Boltzmann constant over q
BISECTIONS = 50  # halvings of the supply range, far below a microvolt

# START TARGETS
DROP_SHARE = 0.05  # active header drop at one row write, share of VDD
SLEEP_FLOOR = 0.6  # V, leakage-balanced sleep level, the retention limit drv
SLEEP_CORNERS = ("ff_125", "fs_125")
READ_BUDGET = 1e-9  # s, 100 mV on 16 rows, a quarter of the 4 ns read access
MAX_STEPS = 2000  # grid steps or fingers tried before a start search gives up


class EquationError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise EquationError(f"{name} = {value!r} must be a positive number")
    return float(value)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise EquationError(f"{name} = {value!r} must be a whole number of at least 1")
    return value


def _pair(pair):
    try:
        return pair["nmos"], pair["pmos"]
    except (KeyError, TypeError):
        raise EquationError("expected a device pair with entries nmos and pmos") from None


# DEVICE CURRENTS

def drain_current(device, width, length, vgs, vds):
    """Magnitude of the above-threshold drain current with velocity saturation; zero at or below threshold.

    The linear branch carries the same velocity-saturation factor as the saturated one, so both meet at
    |Vds| = Vov, and the smaller of the two is taken beyond the linear branch's peak.
    """
    width = _positive("width", width)
    length = _positive("length", length)
    overdrive = vgs - device.vt
    if overdrive <= 0 or vds <= 0:
        return 0.0
    field = device.esat * length  # inf where the table gives a square-law device
    drain = min(vds, overdrive)
    linear = device.kp * width / length * (overdrive - drain / 2) * drain / (1 + drain / field)
    saturated = device.kp / 2 * width / length * overdrive ** 2 / (1 + overdrive / field)
    return min(linear, saturated)


def subthreshold_current(device, width, length, vgs, vds, temp, vdd):
    """Magnitude of the subthreshold current, scaled from the table's ioff at Vgs = 0 and |Vds| = VDD."""
    width = _positive("width", width)
    length = _positive("length", length)
    if vds <= 0:
        return 0.0
    thermal = THERMAL * (temp + 273.15)
    exponent = (vgs - device.dibl * (vdd - vds)) / (device.slope * thermal)
    drain = (1 - math.exp(-vds / thermal)) / (1 - math.exp(-vdd / thermal))
    return device.ioff * width * EXTRACTED_LENGTH / length * math.exp(exponent) * drain


def _per_square(device, length, vgs, vds):
    return drain_current(device, length, length, vgs, vds)


# RATIOS

def cell_ratio(cell):
    return (cell.pd_w / cell.pd_l) / (cell.ax_w / cell.ax_l)


def pull_up_ratio(cell):
    return (cell.pu_w / cell.pu_l) / (cell.ax_w / cell.ax_l)


def _access_per_square(nmos, cell, vdd):
    current = _per_square(nmos, cell.ax_l, vdd, LINEAR_VDS)
    if current <= 0:
        raise EquationError(f"the access device is off: vt = {nmos.vt:g} V at VDD = {vdd:g} V")
    return current


def cell_current_ratio(cell, pair, vdd):
    """Pull-down over write-access current at |Vgs| = VDD, |Vds| = 0.1 V, which is CR at equal lengths."""
    nmos, _ = _pair(pair)
    return cell_ratio(cell) * _per_square(nmos, cell.pd_l, vdd, LINEAR_VDS) / _access_per_square(nmos, cell, vdd)


def pull_up_current_ratio(cell, pair, vdd):
    """Pull-up over write-access current at the same bias, so PR times the devices' currents per square."""
    nmos, pmos = _pair(pair)
    return pull_up_ratio(cell) * _per_square(pmos, cell.pu_l, vdd, LINEAR_VDS) / _access_per_square(nmos, cell, vdd)


# READ PORT

def read_current(cell, nmos, vdd):
    """Read-stack current with both gates and RBL at VDD.

    The two devices act as one whose squares add (series conductances) and whose length is the sum,
    over which the carriers velocity-saturate. The body effect of the read access device is left out.
    """
    squares = cell.rd_l / cell.rd_w + cell.ra_l / cell.ra_w
    length = cell.rd_l + cell.ra_l
    current = drain_current(nmos, length / squares, length, vdd, vdd)
    if current <= 0:
        raise EquationError(f"the read stack is off: vt = {nmos.vt:g} V at VDD = {vdd:g} V")
    return current


def rbl_drain(cell):
    """Area (um2) and perimeter (um) of the read access drain in the drawn cell."""
    return arrangement.plan(cell).rbl_drain()


def rbl_junction(cell, nmos):
    """Drain junction capacitance of one read access device on RBL, in F."""
    area, perimeter = rbl_drain(cell)
    return area * nmos.cj + perimeter * nmos.cjsw


def rbl_overlap(cell):
    """Gate overlap and outer fringe of one read access device on RBL, in F, with RWL held low.

    At the 0.30 um start width it is larger than the drain junction, so it cannot be left out.
    """
    return cell.ra_w * (rules.NMOS_OVERLAP_CAP + rules.NMOS_FRINGE_CAP)


def rbl_device(cell, nmos):
    """Drain junction, overlap and fringe of one read access device on RBL, in F."""
    return rbl_junction(cell, nmos) + rbl_overlap(cell)


def rbl_wire(cell):
    """RBL wire over one cell, in F: area to substrate and sidewall to the wires beside it.

    The write bitlines and rails are held during a read, so their coupling loads RBL fully.
    """
    metal, length, neighbours = arrangement.plan(cell).rbl_run()
    area, sidewall, offset = rules.WIRE_CAPS[metal]
    capacitance = area * rules.MN_W * length
    for separation, beside in neighbours:
        capacitance += sidewall * beside / (separation + offset)
    return capacitance


def rbl_capacitance(cell, nmos, rows=ROWS):
    rows = _count("rows", rows)
    return rows * (rbl_device(cell, nmos) + rbl_wire(cell))


def discharge_time(cell, nmos, vdd, swing=SWING, rows=ROWS):
    """Time for one read stack to pull the precharged RBL down by the swing, constant current."""
    swing = _positive("swing", swing)
    if swing >= vdd:
        raise EquationError(f"swing = {swing:g} V must be under VDD = {vdd:g} V")
    return rbl_capacitance(cell, nmos, rows) * swing / read_current(cell, nmos, vdd)


# WRITE AND HEADER

def write_current(cell, pair, vdd):
    """Current of one cell being written, while its pull-up still fights the write access device.

    QB is still low, so the pull-up over Q is fully on, and WBL is at 0 V with WWL at VDD. Q settles where
    the two currents are equal, and that current flows from VVDD until the cell flips. The pull-down
    under Q is off and carries nothing.
    """
    nmos, pmos = _pair(pair)
    low, high = 0.0, vdd
    for _ in range(BISECTIONS):
        node = (low + high) / 2
        pull_up = drain_current(pmos, cell.pu_w, cell.pu_l, vdd, vdd - node)
        access = drain_current(nmos, cell.ax_w, cell.ax_l, vdd, node)
        if pull_up > access:
            low = node
        else:
            high = node
    return drain_current(nmos, cell.ax_w, cell.ax_l, vdd, (low + high) / 2)


def row_write_current(cell, pair, vdd, rows=ROWS):
    """Header current of one row write. Read current never passes the header, because RBL is precharged
    from the true supply."""
    return _count("rows", rows) * write_current(cell, pair, vdd)


def header_resistance(width, length, pmos, vdd):
    """On resistance of the header in deep triode, gate at 0 V and source at VDD."""
    width = _positive("width", width)
    length = _positive("length", length)
    overdrive = vdd - pmos.vt
    if overdrive <= 0:
        raise EquationError(f"the header is off: vt = {pmos.vt:g} V at VDD = {vdd:g} V")
    return length / (pmos.kp * width * overdrive)


def header_drop(header, pmos, current, vdd):
    current = _positive("current", current)
    return current * header_resistance(header.hdr_w * header.hdr_fingers, header.hdr_l, pmos, vdd)


def header_width(drop, current, length, pmos, vdd):
    """Total header width (um) that gives the drop at the current, the inverse of header_drop."""
    drop = _positive("drop", drop)
    current = _positive("current", current)
    length = _positive("length", length)
    overdrive = vdd - pmos.vt
    if drop >= overdrive:
        raise EquationError(f"drop = {drop:g} V is beyond the header's triode region (Vov = {overdrive:g} V)")
    return current * length / (pmos.kp * overdrive * drop)


def header_fingers(drop, current, header, pmos, vdd):
    """Fewest fingers of the header's finger width that keep the drop at or under the given one."""
    width = header_width(drop, current, header.hdr_l, pmos, vdd)
    return max(1, math.ceil(width / header.hdr_w - 1e-9))


# SLEEP

def array_leakage(cell, pair, level, temp, vdd, cells=CELLS):
    """Hold leakage of the array at the virtual supply level, write bitlines at 0 V.

    In every cell the pull-down under the high node, the pull-up over the low node and the write access
    device from the high node to its bitline leak with Vgs = 0. RBL floats, so the read stack carries
    no DC current.
    """
    nmos, pmos = _pair(pair)
    cells = _count("cells", cells)
    one = (subthreshold_current(nmos, cell.pd_w, cell.pd_l, 0.0, level, temp, vdd)
           + subthreshold_current(pmos, cell.pu_w, cell.pu_l, 0.0, level, temp, vdd)
           + subthreshold_current(nmos, cell.ax_w, cell.ax_l, 0.0, level, temp, vdd))
    return cells * one


def header_leakage(header, pmos, level, temp, vdd):
    """Current through the header in sleep into VVDD at the level: off fingers, and the clamp if present.

    The clamp is a diode-connected PMOS, so its |Vgs| equals its |Vds| = VDD - VVDD.
    """
    drop = vdd - level
    current = subthreshold_current(pmos, header.hdr_w * header.hdr_fingers, header.hdr_l, 0.0, drop, temp, vdd)
    if header.clamp:
        current += subthreshold_current(pmos, header.clamp_w, header.clamp_l, drop, drop, temp, vdd)
    return current


def sleep_level(header, cell, pair, temp, vdd, cells=CELLS):
    """VVDD in sleep where the header's current equals the array's leakage, by bisection over 0 to VDD.

    The header current falls and the array leakage rises with VVDD, so the crossing is unique.
    """
    _, pmos = _pair(pair)
    low, high = 0.0, vdd
    for _ in range(BISECTIONS):
        level = (low + high) / 2
        if header_leakage(header, pmos, level, temp, vdd) > array_leakage(cell, pair, level, temp, vdd, cells):
            low = level
        else:
            high = level
    return (low + high) / 2


# START SIZING

@dataclass(frozen=True)
class Start:
    bitcell: Bitcell8T
    drop_fingers: dict  # corner: fewest fingers for the active drop
    sleep_fingers: dict  # corner: fewest fingers for the leakage-balanced sleep level, no clamp
    header: SleepHeader  # the larger count of the two, without the clamp


def _grid_steps(start):
    for step in range(MAX_STEPS):
        yield rules.snap(start + step * rules.GRID)


def start_bitcell(table, corners, length=rules.MIN_L, arrangement="thin"):
    """Smallest widths on the grid that meet the targets at every corner.

    At equal lengths the minimum width for the pull-down, pull-up and write access gives CR = 1 and PR = 1,
    the least that keeps CR at least 1 and PR at most 1. The read stack is the narrowest equal pair whose
    100 mV swing on 16 rows stays within READ_BUDGET.
    """
    storage = dict(pd_w=rules.MIN_W, pd_l=length, pu_w=rules.MIN_W, pu_l=length, ax_w=rules.MIN_W, ax_l=length)
    for read in _grid_steps(rules.MIN_W):
        cell = Bitcell8T(**storage, rd_w=read, rd_l=length, ra_w=read, ra_l=length, arrangement=arrangement)
        if all(discharge_time(cell, table[name]["nmos"], corners[name][2]) <= READ_BUDGET for name in corners):
            return cell
    raise EquationError(f"no read stack within {MAX_STEPS} grid steps meets {READ_BUDGET:g} s")


def start_header(cell, table, corners, template, sleep_corners=SLEEP_CORNERS):
    """Finger counts of the template's finger width for the active drop at every corner and for the
    leakage-balanced sleep level at the sleep corners; the header takes the largest."""
    leaky = replace(template, clamp=False)
    drop_fingers = {}
    for name, (_, _, vdd) in corners.items():
        current = row_write_current(cell, table[name], vdd)
        drop_fingers[name] = header_fingers(DROP_SHARE * vdd, current, leaky, table[name]["pmos"], vdd)

    sleep_fingers = {}
    for name in sleep_corners:
        _, temp, vdd = corners[name]
        for fingers in range(1, MAX_STEPS + 1):
            if sleep_level(replace(leaky, hdr_fingers=fingers), cell, table[name], temp, vdd) > SLEEP_FLOOR:
                sleep_fingers[name] = fingers
                break
        else:
            raise EquationError(f"no header of up to {MAX_STEPS} fingers holds {SLEEP_FLOOR} V at {name}")

    fingers = max([*drop_fingers.values(), *sleep_fingers.values()])
    return drop_fingers, sleep_fingers, replace(leaky, hdr_fingers=fingers)


def start(template, table=None, corners=None):
    """Start sizing of the bitcell and of a header with the template's finger width, from the committed
    device table and the corners of the specification unless others are given."""
    table = devices.load() if table is None else table
    corners = limits.corners() if corners is None else corners
    cell = start_bitcell(table, corners)
    drop_fingers, sleep_fingers, header = start_header(cell, table, corners, template)
    return Start(cell, drop_fingers, sleep_fingers, header)


# SAE LOAD

def gate(width, length, oxide, overlap, fringe, on):
    """Gate capacitance in F: both overlaps and fringes, and the channel while the device is on."""
    return (oxide * width * length if on else 0.0) + 2 * (overlap + fringe) * width


def sae_strip(latch, plan):
    """SAE load of one strip in F, the mean of SAE low (tail off, four reset devices on) and SAE high (tail
    on, resets off), as the sae_load bench takes it, with the latch's two Metal2 SAE wires, each beside an
    output wire, and the Metal3 line across the strip."""
    nmos = (rules.NMOS_OXIDE_CAP, rules.NMOS_OVERLAP_CAP, rules.NMOS_FRINGE_CAP)
    pmos = (rules.PMOS_OXIDE_CAP, rules.PMOS_OVERLAP_CAP, rules.PMOS_FRINGE_CAP)
    gates = 0.0
    for high in (False, True):
        gates += gate(latch.sa_tail_w, latch.sa_tail_l, *nmos, on=high) / 2
        gates += 4 * gate(latch.sa_rst_w, latch.sa_rst_l, *pmos, on=not high) / 2
    length = plan.sae[1] - plan.sae[0]
    beside = rules.M2_SIDEWALL_CAP / (rules.MN_SPACE + rules.M2_SIDEWALL_OFFSET)
    wires = 2 * length * (rules.M2_AREA_CAP * rules.MN_W + beside)
    line = plan.height * rules.M3_AREA_CAP * rules.MN_W
    return gates + wires + line


def sae_load(latch, plan, strips=16):
    return strips * sae_strip(latch, plan)
