import argparse
import sys
import time
from pathlib import Path

from pecan import lef, netlist, params
from pecan.layout import (arrangement, array, chain, floorplan, sae_delay, sae_driver, sense_latch, sleep_header, strip,
                          tap, tiling, vref_cap, wordline_driver, write_driver)
from pecan.layout.drawing import LayoutError

ROOT = Path(__file__).resolve().parent.parent


# periphery, each cell with its own ties: cell name to drawer. The column periphery is drawn at the bitcell's
# pitch and takes the strip where it meets the row, the word-line driver takes the bitcell's frame for its
# width, and the other blocks stand free.
PITCHED = {
    "sense_latch": sense_latch.draw,
    "write_driver": write_driver.draw,
    "wordline_driver": wordline_driver.draw,
}
FRAMED = {"wordline_driver"}
DRAWERS = {
    "sleep_header": sleep_header.draw,
    "sae_delay": sae_delay.draw,
    "sae_driver": sae_driver.draw,
    "vref_cap": vref_cap.draw,
}


def build(sizing, out):
    cell = params.load_bitcell(sizing / "bitcell_8t.toml")
    tap_cell = params.load_tap(sizing / "bitcell_tap.toml")
    for folder in ("spice", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    drawing, plan = arrangement.draw(cell)
    tap_drawing, tap_width = tap.draw(tap_cell, plan.frame)
    site_width = lef.SITE_WIDTH if cell.arrangement == "rows" else lef.common_site(plan.width, tap_width)
    written = []
    for instance, picture, cell_class in ((cell, drawing, "CORE"), (tap_cell, tap_drawing, "CORE WELLTAP")):
        written += [netlist.write(instance, out / "spice"), picture.write(out / "gds" / f"{instance.cell}.gds"),
                    lef.write(picture.cell, out / "lef", cell_class, site_width)]
    site = out / "lef" / f"{lef.SITE}.lef"
    site.write_text(lef.site(plan.height, site_width))
    written.append(site)

    # mirrored neighbours, signed off as a block of its own
    tile = tiling.tile(cell, drawing, tap_drawing, tap_width)
    written += [netlist.write_tile(out / "spice", cell.arrangement), tile.write(out / "gds" / f"{tiling.TILE}.gds")]

    # the rows arrangement is a bitcell variant: the periphery is drawn at the thin cell's pitch only
    if cell.arrangement != "thin":
        return written, plan
    pictures = {"bitcell_8t": drawing, "bitcell_tap": tap_drawing}
    instances = {}
    for name, cls in params.CELLS.items():
        if cls in (params.Bitcell8T, params.BitcellTap, params.Array):
            continue
        instance = instances[name] = params.load(cls, sizing / f"{name}.toml")
        written.append(netlist.write(instance, out / "spice"))
        if name in PITCHED:
            picture = PITCHED[name](instance, plan.frame if name in FRAMED else strip.strip(plan.frame))
        elif name in DRAWERS:
            picture = DRAWERS[name](instance)
        else:
            continue
        pictures[name] = picture
        written += [picture.write(out / "gds" / f"{name}.gds"), lef.write(picture.cell, out / "lef", "BLOCK")]

    # the SAE timing chain from the drawn delay and driver cells
    chain_drawing = pictures[chain.CHAIN] = chain.draw(instances[chain.CHAIN], pictures["sae_delay"],
                                                       pictures["sae_driver"])
    written += [chain_drawing.write(out / "gds" / f"{chain.CHAIN}.gds"),
                lef.write(lef.flattened(chain_drawing.cell), out / "lef", "BLOCK", directions=chain.DIRECTIONS)]

    # two bits of four words with their periphery, wired as the array is
    tiers = instances["wordline_driver"].tiers
    slice_drawing = floorplan.draw(cell, plan, pictures, tap_width, tiers)
    written += [netlist.write_slice(out / "spice"), slice_drawing.write(out / "gds" / f"{floorplan.SLICE}.gds")]

    # the whole array, with its header, SAE chain and VREF capacitor
    shape = params.load_array(sizing)
    array_drawing = array.draw(cell, plan, pictures, tap_width, tiers, shape.bits, shape.words)
    written += [netlist.write_array(shape, out / "spice"), array_drawing.write(out / "gds" / f"{shape.cell}.gds"),
                lef.write(lef.flattened(array_drawing.cell), out / "lef", "BLOCK", cover=True)]
    return written, plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write SPICE, GDS and LEF of every cell")
    command.add_argument("--sizing", type=Path, default=ROOT / "sizing")
    command.add_argument("--out", type=Path, default=ROOT / "build")
    size_command = commands.add_parser("size", help="search the least-area bitcell sizing and write it")
    size_command.add_argument("--work", type=Path, default=ROOT / "build" / "size", help="run folders")
    size_command.add_argument("--workers", type=int, help="ngspice runs side by side (default: the cores given)")
    size_command.add_argument("--sizing", type=Path, default=ROOT / "sizing")
    size_command.add_argument("--runs", type=Path, default=ROOT / "runs")
    arguments = parser.parse_args(argv)

    if arguments.command == "size":
        return size(arguments)

    try:
        written, plan = build(arguments.sizing, arguments.out)
    except (params.SizingError, LayoutError, lef.LefError) as error:
        print(f"pecan build: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    print(f"bitcell_8t ({arguments.sizing.name}, {plan.cell.arrangement}) {plan.width:.3f} x {plan.height:.3f} um"
          f" = {plan.width * plan.height:.4f} um2")
    return 0


def size(arguments):
    from pecan.limits import LimitsError
    from pecan.size import SizeError, sizing

    begun = time.monotonic()
    try:
        outcome = sizing.size(arguments.work, arguments.workers)
    except (LimitsError, SizeError) as error:
        print(f"pecan size: {error}", file=sys.stderr)
        return 1
    for path in sizing.write(outcome, arguments.sizing, arguments.runs):
        print(path)
    print((arguments.runs / "size.txt").read_text(), end="")
    print(f"time: {time.monotonic() - begun:.0f} s")
    if outcome.status != "feasible":
        print(f"pecan size: {outcome.status}; no sizing written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
