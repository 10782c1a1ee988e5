import math
import sys

import numpy as np

from pecan import snm

FORCED_Q = "retention_q.txt"  # QB and the supply against forced Q, one block a supply step
FORCED_QB = "retention_qb.txt"  # Q and the supply against forced QB
RESOLUTION = 0.002  # V, smallest square that counts as a lobe
TOUCH = 1e-4  # V, a gap this small at an end of the common range is a crossing at a rail


class RetentionError(ValueError):
    pass


def read_steps(path):
    """Curves of one forced node, keyed by supply level in V, from the highest level down."""
    rows = snm.read_rows(path, 4, RetentionError)
    if not rows:
        raise RetentionError(f"{path}: no curve")
    data = np.array(rows)
    steps = {}
    for level in np.unique(np.round(data[:, 3], 4)):
        block = data[np.round(data[:, 3], 4) == level]
        if len(block) < 3 or np.any(np.diff(block[:, 0]) <= 0):
            raise RetentionError(f"{path}: the sweep at {level:g} V is short or does not rise")
        steps[float(level)] = (block[:, 0], block[:, 1])
    return dict(sorted(steps.items(), reverse=True))


def closed_lobes(q_forced, qb_forced):
    """Half diagonals (V) of the two lobes enclosed between the three crossings of the curves, lower u
    first; (0, 0) when the curves cross once and the cell has a single state."""
    u, difference = snm.rotated_difference(q_forced, qb_forced)
    # a symmetric butterfly meets its middle crossing at an exact zero, so compare signs across zeros
    nonzero = np.flatnonzero(difference)
    sign = np.sign(difference[nonzero])
    crossings = list(nonzero[1:][sign[1:] != sign[:-1]])
    # where both curves reach the rails, the stable points are the ends of the common range
    if abs(difference[0]) < TOUCH and (not crossings or crossings[0] > 1):
        crossings.insert(0, 0)
    if abs(difference[-1]) < TOUCH and (not crossings or crossings[-1] < len(difference) - 1):
        crossings.append(len(difference) - 1)
    if len(crossings) < 3:
        return 0.0, 0.0
    first, middle, last = crossings[0], crossings[len(crossings) // 2], crossings[-1]
    root = math.sqrt(2.0)
    return (float(np.abs(difference[first:middle]).max()) / root,
            float(np.abs(difference[middle:last]).max()) / root)


def lobes_by_level(q_steps, qb_steps):
    if list(q_steps) != list(qb_steps):
        raise RetentionError("the two forced sweeps do not cover the same supply steps")
    return {level: closed_lobes(q_steps[level], qb_steps[level]) for level in q_steps}


def drv(lobes):
    """Lowest supply of the unbroken run from the top level at which both lobes hold RESOLUTION.
    The top level itself when it fails, so that a cell that cannot hold gives a failing figure."""
    levels = list(lobes)
    kept = None
    for level in levels:
        if min(lobes[level]) < RESOLUTION:
            break
        kept = level
    return levels[0] if kept is None else kept


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = snm.run_folder(argv, "pecan.retention")
    if folder is None:
        return 1
    try:
        lobes = lobes_by_level(read_steps(folder / FORCED_Q), read_steps(folder / FORCED_QB))
    except (RetentionError, snm.CurveError) as error:
        print(f"pecan.retention: {error}", file=sys.stderr)
        return 1
    print(f"drv_v = {drv(lobes):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
