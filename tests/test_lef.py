import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from pecan import lef, params, rules
from pecan.layout import bitcell, tap

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _toy(path, label_pin=True, stray_label=False):
    cell = gdstk.Cell("toy")
    cell.add(gdstk.rectangle((0, 0), (1, 2), layer=rules.BOUNDARY[0], datatype=rules.BOUNDARY[1]))
    for metal, name, box in (("Metal2", "A", ((0.2, 0.5), (0.4, 1.5))), ("Metal1", "VDD", ((0, 1.8), (1, 2)))):
        drawing, pin, text = rules.METALS[metal]
        cell.add(gdstk.rectangle(*box, layer=drawing[0], datatype=drawing[1]))
        cell.add(gdstk.rectangle(*box, layer=pin[0], datatype=pin[1]))
        if label_pin or name != "A":
            centre = ((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2)
            cell.add(gdstk.Label(name, centre, layer=text[0], texttype=text[1]))
    cell.add(gdstk.rectangle((0.5, 0.2), (0.8, 0.5), layer=rules.METAL1[0], datatype=rules.METAL1[1]))
    if stray_label:
        text = rules.METAL1_TEXT
        cell.add(gdstk.Label("B", (0.65, 0.35), layer=text[0], texttype=text[1]))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_planted_match_passes(tmp_path):
    assert lef.check_pins(CASES / "lef_toy_match.lef", _toy(tmp_path / "toy.gds"), "toy") == []


def test_written_toy_equals_planted_match(tmp_path):
    written = lef.write(_toy(tmp_path / "toy.gds"), "toy", tmp_path)
    assert written.read_text() == (CASES / "lef_toy_match.lef").read_text()


@pytest.mark.parametrize("case, words", [
    ("lef_toy_moved_pin.lef", ["LEF pin A", "GDS label A"]),
    ("lef_toy_wrong_metal.lef", ["LEF pin A Metal3", "GDS label A Metal2"]),
    ("lef_toy_missing_pin.lef", ["GDS label VDD"]),
    ("lef_toy_extra_pin.lef", ["LEF pin B"]),
])
def test_planted_mismatch_fails(tmp_path, case, words):
    problems = lef.check_pins(CASES / case, _toy(tmp_path / "toy.gds"), "toy")
    assert problems
    for word in words:
        assert any(problem.startswith(word) for problem in problems), problems


@pytest.mark.parametrize("case", ["lef_toy_garbled.lef", "lef_toy_unknown_line.lef", "no_such_file.lef"])
def test_unreadable_lef_fails(tmp_path, case):
    with pytest.raises(lef.LefError):
        lef.check_pins(CASES / case, _toy(tmp_path / "toy.gds"), "toy")


def test_label_off_its_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="lies on no pin shape"):
        lef.read_gds(_toy(tmp_path / "toy.gds", stray_label=True), "toy")


def test_pin_without_label_fails(tmp_path):
    with pytest.raises(lef.LefError, match="carries no label"):
        lef.read_gds(_toy(tmp_path / "toy.gds", label_pin=False), "toy")


def test_missing_gds_or_cell_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.read_gds(tmp_path / "none.gds", "toy")
    with pytest.raises(lef.LefError):
        lef.read_gds(_toy(tmp_path / "toy.gds"), "other")


def test_command_fails_on_planted_mismatch(tmp_path):
    gds = _toy(tmp_path / "toy.gds")
    result = subprocess.run([sys.executable, "-m", "pecan.lef", str(CASES / "lef_toy_moved_pin.lef"), str(gds), "toy"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "FAIL" in result.stdout
    result = subprocess.run([sys.executable, "-m", "pecan.lef", str(CASES / "lef_toy_match.lef"), str(gds), "toy"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.startswith("PASS")


def test_built_cells_agree(tmp_path):
    cell = params.load_bitcell(ROOT / "sizing" / "bitcell_8t.toml")
    drawing, plan = bitcell.draw(cell)
    tap_drawing, _ = tap.draw(params.load_tap(ROOT / "sizing" / "bitcell_tap.toml"), plan.frame)
    for picture in (drawing, tap_drawing):
        name = picture.cell.name
        gds = picture.write(tmp_path / f"{name}.gds")
        written = lef.write(gds, name, tmp_path)
        assert lef.check_pins(written, gds, name) == []


def test_width_off_site_is_refused():
    with pytest.raises(lef.LefError, match="whole number"):
        lef.macro("odd", (1.02, 2.0), {}, [])
