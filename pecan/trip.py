import sys

import numpy as np

from pecan import snm

CURVES = "write.txt"  # time, WWL, Q, QB and VDD of both ramps


class TripError(ValueError):
    pass


def read_ramps(path):
    """The two WWL ramps as (wwl, q, qb) arrays, split where WWL falls back to zero, and VDD."""
    rows = snm.read_rows(path, 8, TripError)
    if len(rows) < 10:
        raise TripError(f"{path}: too few points")
    data = np.array(rows)
    wwl, q, qb, vdd = data[:, 1], data[:, 3], data[:, 5], float(np.median(data[:, 7]))
    top = np.flatnonzero(wwl > vdd * 0.999)
    if len(top) == 0:
        raise TripError(f"{path}: WWL never reaches VDD")
    end = top[0]
    rest = np.flatnonzero((np.arange(len(wwl)) > end) & (wwl < vdd * 0.001))
    if len(rest) == 0:
        raise TripError(f"{path}: WWL never falls back for the second ramp")
    start = rest[-1]
    first = slice(0, end + 1)
    second = slice(start, len(wwl))
    if wwl[second][-1] < vdd * 0.999:
        raise TripError(f"{path}: the second ramp does not reach VDD")
    return (wwl[first], q[first], qb[first]), (wwl[second], q[second], qb[second]), vdd


def trip(ramp, starts_high):
    """WWL level at which Q and QB first cross, or None when they never do. starts_high tells which
    state the ramp must leave; a ramp that does not start in it has nothing to write."""
    wwl, q, qb = ramp
    difference = q - qb
    if (difference[0] > 0) != starts_high:
        return None
    crossed = np.flatnonzero(np.sign(difference) != np.sign(difference[0]))
    if len(crossed) == 0:
        return None
    index = crossed[0]
    before, after = difference[index - 1], difference[index]
    return float(wwl[index - 1] + (wwl[index] - wwl[index - 1]) * before / (before - after))


def margin(path):
    """VDD less the higher trip level of writing a 0 and writing a 1, in mV; 0 when a state never flips."""
    write_zero, write_one, vdd = read_ramps(path)
    levels = [trip(write_zero, starts_high=True), trip(write_one, starts_high=False)]
    if any(level is None for level in levels):
        return 0.0
    return (vdd - max(levels)) * 1000


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = snm.run_folder(argv, "pecan.trip")
    if folder is None:
        return 1
    try:
        value = margin(folder / CURVES)
    except TripError as error:
        print(f"pecan.trip: {error}", file=sys.stderr)
        return 1
    if value == 0.0:
        print("pecan.trip: a state never flipped up to VDD", file=sys.stderr)
    print(f"wl_margin_mv = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
