import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

from pecan import params
from pecan.layout import bitcell, tap, tiling

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
SIZINGS = {
    "committed": (ROOT / "sizing" / "bitcell_8t.toml", ROOT / "sizing" / "bitcell_tap.toml"),
    "second": (ROOT / "tests" / "cases" / "sizing_second.toml", ROOT / "tests" / "cases" / "sizing_tap_second.toml"),
}


def violations(report):
    root = ElementTree.parse(report).getroot()
    return sorted({item.find("category").text.strip("'") for item in root.iter("item")})


@pytest.mark.drc
@pytest.mark.parametrize("sizing", sorted(SIZINGS))
def test_mirrored_tile_is_clean(tmp_path, sizing):
    """Two rows by two columns in every mirror, with tap columns, under the kit's deck.
    signoff checks the cell alone between taps, so this is where mirrored neighbours meet."""
    python = os.environ.get("PYTHON_EXE")
    assert python and DECK.is_file(), "needs PYTHON_EXE with klayout and the kit's run_drc.py"
    cell_sizing, tap_sizing = SIZINGS[sizing]
    cell = params.load_bitcell(cell_sizing)
    drawing, plan = bitcell.draw(cell)
    tap_drawing, tap_width = tap.draw(params.load_tap(tap_sizing), plan.frame)
    top = tiling.block(cell, drawing.cell, tap_drawing.cell, tap_width, 2, 2, name="tile")
    library = gdstk.Library()
    for item in (drawing.cell, tap_drawing.cell, top):
        library.add(item)
    gds = tmp_path / "tile.gds"
    library.write_gds(str(gds))

    # density rules judge a finished chip area, so they stay off for a tile this small
    result = subprocess.run([python, str(DECK), f"--path={gds}", "--topcell=tile", f"--run_dir={tmp_path / 'drc'}",
                             "--no_density", "--density_thr=1"], capture_output=True, text=True)
    # the merged report is written only when every part of the deck finished
    reports = list((tmp_path / "drc").glob("*_full.lyrdb"))
    assert len(reports) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    assert violations(reports[0]) == []


def test_violation_reader_fails_on_planted_report(tmp_path):
    report = tmp_path / "planted.lyrdb"
    report.write_text("<report-database><items><item><category>'M1.b'</category></item>"
                      "<item><category>'Gat.b'</category></item></items></report-database>")
    assert violations(report) == ["Gat.b", "M1.b"]
