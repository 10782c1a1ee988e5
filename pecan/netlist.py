from pathlib import Path

import jinja2

from pecan.params import CELLS

TEMPLATES = Path(__file__).parent / "templates"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.filters["um"] = lambda value: f"{value:.3f}u"


def subcircuit(instance):
    if type(instance) not in CELLS.values():
        raise TypeError(f"no netlist template for {type(instance).__name__}")
    template = _environment.get_template(f"{instance.cell}.spice.j2")
    return template.render(cell=instance)


def write(instance, folder):
    path = Path(folder) / f"{instance.cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(instance))
    return path
