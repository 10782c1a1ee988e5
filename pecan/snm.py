import math
import os
import sys
from pathlib import Path

import numpy as np

FORCED_Q = "hold_q.txt"  # QB against forced Q
FORCED_QB = "hold_qb.txt"  # Q against forced QB
STEP = 0.0005  # square side resolution, V


class CurveError(ValueError):
    pass


def read_rows(path, columns, error=CurveError):
    """Rows of a wrdata file, each of exactly `columns` finite numbers; error is raised otherwise."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: curve file not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: expected {columns} finite numbers")
        rows.append(values)
    return rows


def read_curve(path):
    rows = read_rows(path, 2)
    if len(rows) < 3:
        raise CurveError(f"{path}: fewer than three points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: the forced voltage does not rise monotonically")
    return data[:, 0], data[:, 1]


def _squares(corner_x, corner_y, far, sides):
    # each square grows from a corner on one curve along (1, 1) while far(x, y) > 0,
    # which holds while its opposite corner stays on this side of the other curve
    x = corner_x[:, None] + sides[None, :]
    y = corner_y[:, None] + sides[None, :]
    inside = far(x, y) > 0
    outside = ~inside
    first_out = np.where(outside.any(axis=1), outside.argmax(axis=1), len(sides))
    best = np.where(inside[:, 0], sides[first_out - 1], 0.0)
    return float(best.max())


def lobes(q_forced, qb_forced):
    """Largest squares of the two butterfly lobes, upper left (Q low) then lower right, in V."""
    q, qb_of_q = q_forced  # curve A: QB = fa(Q)
    qb, q_of_qb = qb_forced  # curve B: Q = fb(QB)
    span = max(q[-1], qb[-1]) - min(q[0], qb[0])
    sides = np.arange(0.0, span + STEP, STEP)

    def fa(x):
        return np.interp(x, q, qb_of_q)

    def fb(y):
        return np.interp(y, qb, q_of_qb)

    # upper left: lower-left corner on B, upper-right corner under A
    upper = _squares(q_of_qb, qb, lambda x, y: fa(x) - y, sides)
    # lower right: lower-left corner on A, upper-right corner left of B
    lower = _squares(q, qb_of_q, lambda x, y: fb(y) - x, sides)
    return upper, lower


def rotated_difference(q_forced, qb_forced, points=4001):
    """Both curves in the frame turned by 45 degrees: u along the diagonal Q = QB's normal, and the
    gap between curve A and curve B along v at each u, over the range both cover."""
    q, qb_of_q = q_forced
    qb, q_of_qb = qb_forced
    root = math.sqrt(2.0)
    ua, va = (q - qb_of_q) / root, (q + qb_of_q) / root
    ub, vb = (q_of_qb - qb) / root, (q_of_qb + qb) / root
    order_a, order_b = np.argsort(ua), np.argsort(ub)
    ua, va, ub, vb = ua[order_a], va[order_a], ub[order_b], vb[order_b]
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise CurveError("the two curves do not overlap")
    u = np.linspace(low, high, points)
    return u, np.interp(u, ua, va) - np.interp(u, ub, vb)


def lobes_rotated(q_forced, qb_forced, points=4001):
    """The same two lobes from the 45 degree rotated frame, as a second method."""
    u, difference = rotated_difference(q_forced, qb_forced, points)
    root = math.sqrt(2.0)
    upper = max(0.0, float(difference.max())) / root
    lower = max(0.0, float(-difference.min())) / root
    # the upper left lobe lies at negative u
    if u[int(np.argmax(difference))] > u[int(np.argmin(difference))]:
        upper, lower = lower, upper
    return upper, lower


def snm(q_forced, qb_forced):
    return min(lobes(q_forced, qb_forced))


def run_folder(argv, program):
    """The run folder of a post script: its argument, or else SIGNOFF_DIR; None, with a message, when
    neither names a folder."""
    name = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        print(f"{program}: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return None
    return Path(name)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv, "pecan.snm")
    if folder is None:
        return 1
    try:
        value = snm(read_curve(folder / FORCED_Q), read_curve(folder / FORCED_QB))
    except CurveError as error:
        print(f"pecan.snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {value * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
