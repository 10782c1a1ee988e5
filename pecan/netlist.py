from pathlib import Path

import jinja2

from pecan.layout import floorplan, tiling
from pecan.params import CELLS, finger

TEMPLATES = Path(__file__).parent / "templates"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.filters["um"] = lambda value: f"{value:.3f}u"
_environment.globals["finger"] = finger


def subcircuit(instance):
    if type(instance) not in CELLS.values():
        raise TypeError(f"no netlist template for {type(instance).__name__}")
    template = _environment.get_template(f"{instance.cell}.spice.j2")
    return template.render(cell=instance)


def tile(ports, rows, columns, kind="rows"):
    template = _environment.get_template("bitcell_tile.spice.j2")
    return template.render(ports=ports, rows=rows, columns=columns, thin=kind == "thin")


def floorplan_netlist(name, ports, rows, words, array=False):
    template = _environment.get_template("floorplan.spice.j2")
    return template.render(name=name, ports=ports, rows=rows, words=words, array=array)


def write(instance, folder):
    return _save(Path(folder) / f"{instance.cell}.spice", subcircuit(instance))


def write_tile(folder, kind="rows", rows=tiling.TILE_ROWS, columns=tiling.TILE_COLUMNS):
    text = tile(tiling.tile_ports(rows, columns, kind), rows, columns, kind)
    return _save(Path(folder) / f"{tiling.TILE}.spice", text)


def write_slice(folder, rows=floorplan.SLICE_ROWS, words=floorplan.SLICE_WORDS):
    text = floorplan_netlist(floorplan.SLICE, floorplan.slice_ports(rows, words), rows, words)
    return _save(Path(folder) / f"{floorplan.SLICE}.spice", text)


def write_array(instance, folder):
    ports = floorplan.slice_ports(instance.bits, instance.words)
    text = floorplan_netlist(instance.cell, ports, instance.bits, instance.words, array=True)
    return _save(Path(folder) / f"{instance.cell}.spice", text)


def _save(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
