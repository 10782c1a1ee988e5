import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _build(sizing, out):
    return subprocess.run([sys.executable, "-m", "pecan", "build", "--sizing", str(sizing), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_build_writes_every_view(tmp_path):
    result = _build(ROOT / "sizing", tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in ("bitcell_8t", "bitcell_tap"):
        for folder, suffix in (("spice", "spice"), ("gds", "gds"), ("lef", "lef")):
            assert (tmp_path / folder / f"{cell}.{suffix}").stat().st_size > 0
    assert (tmp_path / "lef" / "pecan_site.lef").is_file()
    for folder, suffix in (("spice", "spice"), ("gds", "gds")):
        assert (tmp_path / folder / f"bitcell_tile.{suffix}").stat().st_size > 0


def test_thin_build_writes_its_site(tmp_path):
    sizing = tmp_path / "sizing"
    shutil.copytree(ROOT / "sizing", sizing)
    for name in ("bitcell_8t.toml", "bitcell_tap.toml"):
        shutil.copy(CASES / "sizing_thin" / name, sizing / name)
    result = _build(sizing, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert "(thin)" in result.stdout
    site = (tmp_path / "out" / "lef" / "pecan_site.lef").read_text()
    assert "SIZE 0.085 BY " in site


def test_committed_lef_equals_build(tmp_path):
    assert _build(ROOT / "sizing", tmp_path).returncode == 0
    for committed in sorted((ROOT / "lef").glob("*.lef")):
        assert committed.read_text() == (tmp_path / "lef" / committed.name).read_text(), committed.name


def test_garbled_sizing_fails(tmp_path):
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    shutil.copy(CASES / "sizing_garbled.toml", sizing / "bitcell_8t.toml")
    shutil.copy(ROOT / "sizing" / "bitcell_tap.toml", sizing / "bitcell_tap.toml")
    result = _build(sizing, tmp_path / "out")
    assert result.returncode == 1 and "garbled" in result.stderr
    assert not (tmp_path / "out" / "gds" / "bitcell_8t.gds").exists()


def test_missing_sizing_fails(tmp_path):
    result = _build(tmp_path / "none", tmp_path / "out")
    assert result.returncode == 1 and "not found" in result.stderr


def test_undrawable_sizing_fails(tmp_path):
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    text = (ROOT / "sizing" / "bitcell_8t.toml").read_text().replace("ra_l = 0.13", "ra_l = 0.60")
    (sizing / "bitcell_8t.toml").write_text(text)
    shutil.copy(ROOT / "sizing" / "bitcell_tap.toml", sizing / "bitcell_tap.toml")
    result = _build(sizing, tmp_path / "out")
    assert result.returncode == 1 and "read stack" in result.stderr


def test_undrawable_thin_sizing_names_the_rule(tmp_path):
    sizing = tmp_path / "sizing"
    shutil.copytree(ROOT / "sizing", sizing)
    text = (CASES / "sizing_thin" / "bitcell_8t.toml").read_text().replace("ra_l = 0.13", "ra_l = 0.60")
    (sizing / "bitcell_8t.toml").write_text(text)
    result = _build(sizing, tmp_path / "out")
    assert result.returncode == 1 and "Gat.b" in result.stderr
    assert not (tmp_path / "out" / "gds" / "bitcell_8t.gds").exists()
