import sys

from pecan import snm, spice

HELD = ("offset_held0_mv", "offset_held1_mv")  # flip level less VREF with a 0 and with a 1 held before


class OffsetError(ValueError):
    pass


def levels(log):
    """The flip levels of both held bits from the bench's log; a missing or garbled one fails."""
    try:
        return tuple(spice.figure(log, name) for name in HELD)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from None


def worse(held0, held1):
    """The flip level farther from VREF, which a read must overcome whatever the latch held."""
    return held0 if abs(held0) >= abs(held1) else held1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = snm.run_folder(argv, "pecan.offset")
    if folder is None:
        return 1
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        print(f"pecan.offset: {error}", file=sys.stderr)
        return 1
    try:
        held0, held1 = levels(log)
    except OffsetError as error:
        print(f"pecan.offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {worse(held0, held1):.3f}")
    print(f"held_shift_mv = {held1 - held0:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
