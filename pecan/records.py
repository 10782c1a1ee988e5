import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from pecan import spice
from pecan.layout import floorplan

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pecan.toml"
RECORD = ROOT / "runs" / "records.toml"
OFFSET_BENCH = ROOT / "benches" / "offset.sp"
RISE_BENCH = ROOT / "benches" / "sae_rise.sp"
CHAIN_BENCH = ROOT / "benches" / "sae_chain.sp"
EXTRACTED = ROOT / "build" / "extracted"
STRIPS = 16  # bits of the array, each a strip that SAE and VREF cross
MARK = "* written by python -m pecan.records"
SPEED = ROOT / "runs" / "slice_speed.txt"
SLICE_RUN = ROOT / "build" / "signoff" / "pecan-committed.sim.slice" / "spec" / "slice" / "tt_27"
SLICE_NS = 7.0  # length of the slice bench's transient
REPEATS = 3


class RecordError(ValueError):
    pass


# EXTRACTED NETLISTS

def capacitors(text):
    """Every capacitor of an extracted netlist as (node, node, farad); a garbled capacitor line fails."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        try:
            found.append((fields[1], fields[2], float(fields[3])))
        except (IndexError, ValueError):
            raise RecordError(f"line {number}: not a capacitor: {line!r}") from None
    if not found:
        raise RecordError("no capacitor in the extracted netlist")
    return found


def wiring(found, node):
    """All wiring capacitance on a node, in F; a node that carries none fails."""
    total = sum(value for a, b, value in found if node in (a, b))
    if not any(node in (a, b) for a, b, _ in found):
        raise RecordError(f"no capacitor on {node}")
    return total


def coupling(found, first, second):
    return sum(value for a, b, value in found if {a, b} == {first, second})


def offset_network(latch, array_slice, rows=floorplan.SLICE_ROWS):
    """The offset bench's VREF network from the extracted latch and slice, in F.

    trim: the VREF line, its shields and the input wire carry more wiring than the latch's RBL input; the
    decoupling share on VREF is made that much smaller, so that both inputs see the same capacitance.
    sae: the SAE to VREF coupling of one strip of the slice beyond what the latch itself holds."""
    latch, array_slice = capacitors(latch), capacitors(array_slice)
    trim = wiring(latch, "VREF") - wiring(latch, "RBL")
    sae = coupling(array_slice, "SAE", "VREF") / rows - coupling(latch, "SAE", "VREF")
    return {"c_vref_trim": trim, "c_sae_vref": max(sae, 0.0)}


# SAE LOAD

def simulated(output, figure):
    """A figure from the line that signoff sim prints for a bench ('bench corner: name=value, ...')."""
    found = re.findall(rf"(?:^|[ ,:]){re.escape(figure)}=([^,\s]+)", output, flags=re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"signoff sim printed {figure} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise RecordError(f"{figure} is not a number: {found[0]!r}") from None


def array_load(slice_ff, rows=floorplan.SLICE_ROWS, strips=STRIPS):
    """The SAE load of the array's sixteen strips, in fF, from the slice's."""
    if slice_ff <= 0:
        raise RecordError(f"the slice's SAE load of {slice_ff} fF is not positive")
    return slice_ff / rows * strips


# FILES

def record_text(network, slice_ff, rise_ps, commit):
    lines = [f"# Written by python -m pecan.records (make records) from the extracted views of commit {commit}.",
             "[offset_network]",
             f"c_vref_trim_ff = {network['c_vref_trim'] * 1e15:.4f}",
             f"c_sae_vref_ff = {network['c_sae_vref'] * 1e15:.4f}",
             "[sae_load]",
             f"slice_ff = {slice_ff:.3f}",
             f"strips = {STRIPS}",
             f"array_ff = {array_load(slice_ff):.2f}",
             "[sae_driver]",
             f"rise_ps = {rise_ps:.2f}  # 10% to 90% into array_ff at tt_27"]
    return "\n".join(lines) + "\n"


def bench_text(text, values, name="bench"):
    """A bench with its record lines (.param NAME = VALUE, values in F) replaced."""
    out, done = [], set()
    for line in text.splitlines():
        match = re.match(r"\.param (\w+) = ", line)
        if match and match[1] in values:
            line = f".param {match[1]} = {values[match[1]] * 1e15:.4f}f"
            done.add(match[1])
        out.append(line)
    if done != set(values) or MARK not in text:
        raise RecordError(f"{name} lacks its record lines {sorted(set(values) - done)}")
    return "\n".join(out) + "\n"


def _run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def speed(work=ROOT / "build" / "speed"):
    """Seconds of ngspice per ns of the slice bench on the extracted slice at tt_27, one thread on one core:
    the deck that signoff sim ran, run again REPEATS times, and the least time taken."""
    printed = _run(["signoff", "sim", CONFIG, "slice", "--corner", "tt_27"])
    for name in ("dout0_v", "dout1_v"):
        simulated(printed, name)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(SLICE_RUN / "cells.spice", work / "cells.spice")
    deck = (SLICE_RUN / "run.sp").read_text()
    times = []
    for _ in range(REPEATS):
        begun = time.monotonic()
        spice.run(deck, work)
        times.append(time.monotonic() - begun)
    return min(times) / SLICE_NS, printed.splitlines()[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pecan.records")
    parser.add_argument("what", nargs="?", choices=("records", "speed"), default="records")
    arguments = parser.parse_args(argv)
    if arguments.what == "speed":
        try:
            seconds, line = speed()
            commit = _run(["git", "rev-parse", "--short", "HEAD"]).strip()
        except (RecordError, OSError, spice.SpiceError) as error:
            print(f"pecan.records: {error}", file=sys.stderr)
            return 1
        cores = ",".join(str(core) for core in sorted(os.sched_getaffinity(0)))
        SPEED.write_text(f"# Written by python -m pecan.records speed at commit {commit}, on cores {cores}.\n"
                         f"# {line}\n"
                         f"slice_s_per_ns = {seconds:.3f}\n")
        print(SPEED.read_text(), end="")
        return 0
    try:
        _run(["signoff", "extract", CONFIG, "sense_latch", floorplan.SLICE])
        network = offset_network((EXTRACTED / "sense_latch.spice").read_text(),
                                 (EXTRACTED / f"{floorplan.SLICE}.spice").read_text())
        OFFSET_BENCH.write_text(bench_text(OFFSET_BENCH.read_text(), network, OFFSET_BENCH.name))
        slice_ff = simulated(_run(["signoff", "sim", CONFIG, "sae_load", "--corner", "tt_27"]), "c_sae_ff")
        load = {"c_sae": array_load(slice_ff) * 1e-15}
        for bench in (RISE_BENCH, CHAIN_BENCH):
            bench.write_text(bench_text(bench.read_text(), load, bench.name))
        rise_ps = simulated(_run(["signoff", "sim", CONFIG, "sae_rise", "--corner", "tt_27"]), "rise_ps")
        commit = _run(["git", "rev-parse", "--short", "HEAD"]).strip()
        RECORD.write_text(record_text(network, slice_ff, rise_ps, commit))
    except (RecordError, OSError) as error:
        print(f"pecan.records: {error}", file=sys.stderr)
        return 1
    print(RECORD.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
