import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"


class SpiceError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"{folder / '.spiceinit'} is missing")
    return folder


def header(title, corner="tt", temp=27, vdd=1.2, seed=None):
    """Title, models and supply of a deck; a seed selects the kit's mismatch library."""
    library = f"mos_{corner}_mismatch" if seed is not None else f"mos_{corner}"
    lines = [title, f".lib cornerMOSlv.lib {library}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    """One ngspice process with one thread in its own folder; the log on success."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "\nError" in log or log.startswith("Error"):
        raise SpiceError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def run_all(decks, folder, workers=None):
    """Each deck in a folder of its own under folder, at most one process per core."""
    workers = workers or max(1, min(len(decks), os.cpu_count() or 1))
    folders = [Path(folder) / f"run{index}" for index in range(len(decks))]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, decks, folders))


def figure(log, name):
    """The value printed as 'name = number'; a missing or garbled figure fails."""
    found = [line.split("=", 1)[1].strip() for line in log.splitlines()
             if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise SpiceError(f"expected one figure {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise SpiceError(f"figure {name} is not a number: {found[0]!r}") from None
