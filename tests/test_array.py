import shutil
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from pecan import lef, params, rules
from pecan.__main__ import build
from pecan.layout import array, floorplan
from pecan.params import SizingError

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = {"committed": ROOT / "sizing", "second": ROOT / "tests" / "cases" / "sizing_second"}


@pytest.fixture(scope="module", params=list(SIZINGS))
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(request.param)
    _, plan = build(SIZINGS[request.param], out)
    library = gdstk.read_gds(out / "gds" / f"{array.ARRAY}.gds")
    return out, plan, library


def _top(library):
    return [cell for cell in library.top_level() if cell.name == array.ARRAY][0]


def test_every_port_labelled_and_no_other(built):
    _, _, library = built
    _, pins, _ = lef.abstract(_top(library))
    ports = floorplan.slice_ports(16, 16)
    assert set(pins) == set(ports)
    for probe in ("SAE", "VVDD", "RWL7", "RBL15"):
        assert probe in pins


def test_schematic_holds_every_cell(built):
    out, _, _ = built
    text = (out / "spice" / f"{array.ARRAY}.spice").read_text()
    cells = Counter(line.split()[-1] for line in text.splitlines() if line.startswith("X"))
    assert cells == {"bitcell_8t": 256, "bitcell_tap": 32, "write_driver": 16, "sense_latch": 16,
                     "wordline_driver": 32, "sleep_header": 1, "sae_chain": 1, "vref_cap": 1}
    assert text.splitlines()[0].split()[2:] == floorplan.slice_ports(16, 16)


def _union(cell, layer):
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return gdstk.boolean(shapes, [], "or")


def test_mirrored_rows_line_up_rails_and_wells(built):
    # every row's n-well stripe is one piece over its cells and taps, and rows that meet on a VSS edge share
    # one Metal1 rail there from tap to tap
    _, plan, library = built
    cells = [cell for cell in library.cells if cell.name == f"{array.ARRAY}_cells"][0].copy("flat").flatten()
    (left, bottom), (right, top) = cells.bounding_box()
    height = plan.height
    wells = _union(cells, rules.NWELL)
    assert len(wells) == 16
    for well in wells:
        (x0, _), (x1, _) = well.bounding_box()
        assert x0 == pytest.approx(left) and x1 == pytest.approx(right)
    rails = _union(cells, rules.METAL1)
    for edge in range(2, 16, 2):
        y = bottom + edge * height
        band = gdstk.rectangle((left, y - 0.05), (right, y + 0.05))
        covered = gdstk.boolean(rails, band, "and")
        assert sum(piece.area() for piece in covered) == pytest.approx(band.area(), rel=1e-6)


GARBLED = {
    "no_words": ("words = 16", "words = 0", "words"),
    "odd_bits": ("bits = 16", "bits = 15", "bits"),
    "text_words": ("words = 16", 'words = "16"', "words"),
}


@pytest.mark.parametrize("case", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_array_refused_naming_the_field(tmp_path, case):
    old, new, field = case
    shutil.copytree(SIZINGS["committed"], tmp_path / "sizing")
    path = tmp_path / "sizing" / f"{array.ARRAY}.toml"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(SizingError, match=field):
        params.load_array(tmp_path / "sizing")


def test_missing_part_sizing_refused(tmp_path):
    shutil.copytree(SIZINGS["committed"], tmp_path / "sizing")
    (tmp_path / "sizing" / "vref_cap.toml").unlink()
    with pytest.raises(SizingError, match="vref_cap"):
        params.load_array(tmp_path / "sizing")
