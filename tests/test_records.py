import tomllib
from pathlib import Path

import pytest

from pecan import equations, params, records
from pecan.layout import sense_latch, strip, thin
from pecan.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LATCH = (CASES / "extracted_latch.spice").read_text()
SLICE = (CASES / "extracted_slice.spice").read_text()
BAND = 1.6  # the hand load and the simulated one agree within this factor either way


def _record():
    with (ROOT / "runs" / "records.toml").open("rb") as handle:
        return tomllib.load(handle)


# EXTRACTED NETLISTS

def test_wiring_sums_every_capacitor_on_the_node():
    found = records.capacitors(LATCH)
    assert records.wiring(found, "RBL") == pytest.approx(1.5e-15)
    assert records.wiring(found, "VREF") == pytest.approx(3.7e-15)
    assert records.coupling(found, "VREF", "SAE") == pytest.approx(0.2e-15)


def test_offset_network_by_hand():
    network = records.offset_network(LATCH, SLICE)
    assert network["c_vref_trim"] == pytest.approx(3.7e-15 - 1.5e-15)
    # 0.6 fF over two strips, less the latch's own 0.2 fF
    assert network["c_sae_vref"] == pytest.approx(0.1e-15)


def test_coupling_held_inside_the_latch_adds_nothing():
    inside = LATCH.replace("Cw4 SAE VREF 0.2e-15", "Cw4 SAE VREF 0.4e-15")
    assert records.offset_network(inside, SLICE)["c_sae_vref"] == 0.0


@pytest.mark.parametrize("text", ["* nothing here\n", "Cw0 RBL VSS\n", "Cw0 RBL VSS 1e-15x\n"],
                         ids=["empty", "short", "garbled"])
def test_garbled_extraction_fails(text):
    with pytest.raises(RecordError):
        records.offset_network(text, SLICE)


def test_missing_node_fails():
    with pytest.raises(RecordError, match="no capacitor on RBL"):
        records.offset_network(LATCH.replace("RBL", "RBX"), SLICE)


# SIGNOFF SIM OUTPUT AND LOAD

def test_simulated_figure_read():
    assert records.simulated("sae_load tt_27: c_sae_ff=22.177\nNot a sign-off.\n", "c_sae_ff") == 22.177
    assert records.simulated("sae_rise tt_27: t10=1.6e-10, t90=2.8e-10, rise_ps=117.73\n", "rise_ps") == 117.73


@pytest.mark.parametrize("text", ["sae_load tt_27: ngspice: Error\n", "x: c_sae_ff=1, c_sae_ff=2\n",
                                  "x: c_sae_ff=nan!\n"], ids=["missing", "twice", "garbled"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(RecordError):
        records.simulated(text, "c_sae_ff")


def test_array_load_scales_the_slice():
    assert records.array_load(22.0) == pytest.approx(176.0)
    with pytest.raises(RecordError):
        records.array_load(0.0)


# BENCH LINES

def test_bench_lines_replaced():
    text = f"title\n{records.MARK}\n.param c_sae = 150f\n.param other = 1\n"
    out = records.bench_text(text, {"c_sae": 177.4e-15})
    assert ".param c_sae = 177.4000f" in out and ".param other = 1" in out


@pytest.mark.parametrize("text", ["title\n.param c_sae = 150f\n", f"title\n{records.MARK}\n.param c_load = 1f\n"],
                         ids=["no_mark", "no_line"])
def test_bench_without_record_lines_fails(text):
    with pytest.raises(RecordError):
        records.bench_text(text, {"c_sae": 1e-15})


def test_committed_benches_follow_the_record():
    record = _record()
    offset = (ROOT / "benches" / "offset.sp").read_text()
    assert f".param c_vref_trim = {record['offset_network']['c_vref_trim_ff']:.4f}f" in offset
    assert f".param c_sae_vref = {record['offset_network']['c_sae_vref_ff']:.4f}f" in offset
    for bench in ("sae_rise.sp", "sae_chain.sp"):
        text = (ROOT / "benches" / bench).read_text()
        (line,) = [line for line in text.splitlines() if line.startswith(".param c_sae = ")]
        assert float(line.split("=")[1].strip().removesuffix("f")) == pytest.approx(record["sae_load"]["array_ff"],
                                                                                    abs=0.005), bench


# HAND CALCULATION

def _latch_plan():
    cell = params.load_bitcell(ROOT / "sizing" / "bitcell_8t.toml")
    latch = params.load(params.SenseLatch, ROOT / "sizing" / "sense_latch.toml")
    return latch, sense_latch.Plan(latch, strip.strip(thin.Plan(cell).frame))


def test_sae_load_against_the_slice():
    # gates from the kit's oxide and overlap, wires from the drawn latch, against the extracted slice's
    # SAE net scaled to sixteen strips
    latch, plan = _latch_plan()
    hand = equations.sae_load(latch, plan) * 1e15
    simulated = _record()["sae_load"]["array_ff"]
    assert 1 / BAND < hand / simulated < BAND
    # a factor of 2 either way falls outside the band
    for factor in (2.0, 0.5):
        assert not 1 / BAND < factor * hand / simulated < BAND


def test_sae_load_grows_with_the_tail():
    latch, plan = _latch_plan()
    wider = params.SenseLatch(**{**latch.__dict__, "sa_tail_w": 2 * latch.sa_tail_w})
    assert equations.sae_strip(wider, plan) > equations.sae_strip(latch, plan)
