from dataclasses import replace

import pytest

from pecan import params
from pecan.size import sizing
from pecan.size.search import BUDGET, Result
from pecan.size.space import DIMENSIONS, area

from toy import ROOT, bitcell


# CHOICES

def _result(area, margin, status="feasible"):
    return Result(status, (0.3,) if status == "feasible" else None, area, margin, {}, 10, 1)


@pytest.mark.parametrize("order", [0, 1])
def test_least_area_in_both_orders(order):
    items = [("rows", _result(7.76475, 0.9)), ("thin", _result(6.8544, 0.1))]
    results = dict(items if order == 0 else items[::-1])
    assert sizing.least_area(results) == "thin"


def test_least_area_tie_goes_to_larger_margin_and_skips_infeasible():
    assert sizing.least_area({"rows": _result(7.0, 0.2), "thin": _result(7.0, 0.3)}) == "thin"
    assert sizing.least_area({"rows": _result(7.0, 0.3), "thin": _result(7.0, 0.2)}) == "rows"
    assert sizing.least_area({"rows": _result(None, -0.1, "infeasible"), "thin": _result(9.0, 0.1)}) == "thin"
    assert sizing.least_area({"thin": _result(None, -0.1, "infeasible")}) is None


def test_baseline_equal_area_unmet():
    assert sizing.baseline_met(6.8544, 9.14175)
    assert not sizing.baseline_met(6.8544, 6.8544)
    assert not sizing.baseline_met(9.14175, 6.8544)
    assert not sizing.baseline_met(6.8544, None)


# OUTPUT

def test_sizing_text_round_trip(tmp_path):
    cell = replace(bitcell("thin"), pu_l=0.155, ra_l=0.17)
    (tmp_path / "bitcell_8t.toml").write_text(sizing.sizing_text(cell))
    text = (tmp_path / "bitcell_8t.toml").read_text()
    assert text.startswith("# Written by `python -m pecan size` (make size)")
    assert params.load_bitcell(tmp_path / "bitcell_8t.toml") == cell


def test_committed_sizing_written_by_tool():
    path = ROOT / "sizing" / "bitcell_8t.toml"
    assert path.read_text() == sizing.sizing_text(params.load_bitcell(path))


# THE WHOLE SIZE STEP ON MADE-UP FIGURES

NOMINAL = {"hold.snm_mv": 450.0, "write.wl_margin_mv": 300.0, "retention.drv_v": 0.15, "column.swing_mv": 500.0}


class FakeRun:
    """Figures from a formula in place of ngspice: the write margin grows with the pull-up length, so the
    search has something to maximise."""
    swing = NOMINAL["column.swing_mv"]
    calls = []

    def __init__(self, arrangement, work, corners=None):
        self.arrangement = arrangement

    def __call__(self, point, row, corner, seed=None):
        FakeRun.calls.append((self.arrangement, row.name, corner, seed))
        values = dict(zip(DIMENSIONS, point))
        if row.figure == "column.swing_mv":
            return FakeRun.swing
        if row.figure == "write.wl_margin_mv":
            return NOMINAL[row.figure] + 1000 * (values["pu_l"] - 0.13) + (seed or 0) % 3
        return NOMINAL[row.figure] + (seed or 0) % 3 * (0.01 if row.figure == "retention.drv_v" else 1)


@pytest.fixture
def fake_run(monkeypatch):
    FakeRun.calls = []
    FakeRun.swing = NOMINAL["column.swing_mv"]
    monkeypatch.setattr(sizing, "BitcellRun", FakeRun)
    return FakeRun


def test_size_writes_least_area_sizing_and_records(fake_run, tmp_path):
    outcome = sizing.size(tmp_path / "work", workers=2, count=3)
    assert outcome.status == "feasible"
    assert outcome.arrangement == "thin"
    assert area(outcome.final) == pytest.approx(6.8544)
    # the pull-up length is flat in area up to 0.155 um in the thin cell, and the made-up margin grows with it
    assert outcome.final.pu_l == pytest.approx(0.155)
    assert area(outcome.baseline) > area(outcome.final)
    assert sum(outcome.evaluations.values()) <= BUDGET
    mismatch_runs = [call for call in fake_run.calls if call[3] is not None]
    assert len(mismatch_runs) == outcome.evaluations["mismatch"] == 120 * len(outcome.candidates)
    assert {call[2] for call in mismatch_runs} == {"tt_27"}

    written = sizing.write(outcome, tmp_path / "sizing", tmp_path / "runs")
    assert tmp_path / "sizing" / "bitcell_8t.toml" in written
    assert params.load_bitcell(tmp_path / "sizing" / "bitcell_8t.toml") == outcome.final
    summary = (tmp_path / "runs" / "size.txt").read_text()
    assert "status: feasible" in summary and "(met)" in summary
    corners = (tmp_path / "runs" / "size_corners.csv").read_text().splitlines()
    assert len(corners) == 1 + 4 * 28  # both searches, the final and the baseline
    mismatch = (tmp_path / "runs" / "size_mismatch.csv").read_text().splitlines()
    assert len(mismatch) == 1 + 3 * len(outcome.candidates)


def test_size_infeasible_writes_no_sizing(fake_run, tmp_path):
    fake_run.swing = 30.0  # under twice the latch offset at every corner
    outcome = sizing.size(tmp_path / "work", workers=2, count=2)
    assert outcome.status.startswith("infeasible")
    assert outcome.final is None
    written = sizing.write(outcome, tmp_path / "sizing", tmp_path / "runs")
    assert not (tmp_path / "sizing" / "bitcell_8t.toml").exists()
    assert all(path.parent == tmp_path / "runs" for path in written)
    summary = (tmp_path / "runs" / "size.txt").read_text()
    assert "status: infeasible" in summary
    # the best figure reached: a swing of 30 mV against the guarded 45.6 mV
    assert f"best smallest margin {(30.0 - 45.6) / 45.6:.4f}" in summary


def test_failed_baseline_runs_are_counted(fake_run, tmp_path):
    outcome = sizing.size(tmp_path / "work", workers=2, count=2)
    outcome.baseline_margins[("drv", "sf_m40")] = None
    summary = sizing.records(outcome)[0]
    assert "failed runs 1" in summary
