# ==============================================================================
# test_model_bench.py  Tests of the model testbench's deck handling
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402
import model_params as mp  # noqa: E402

DECK = """.param heavy_on  = {heavy > 0.5 ? 1 : 0}
.param iload     = {heavy_on ? 1m : 70u}
.param iload_max = 2m
.control
let drift_max = 2
.endc
"""


# ------------------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------------------

def test_set_params_rewrites_only_the_named_lines():
    text = bench.set_params(DECK, {"iload": 0.0005, "drift_max": 5.0})
    assert ".param iload     = 0.0005\n" in text
    assert ".param iload_max = 2m\n" in text
    assert "let drift_max = 5.0\n" in text
    assert ".param heavy_on  = {heavy > 0.5 ? 1 : 0}\n" in text


def test_set_params_refuses_a_name_the_deck_lacks():
    with pytest.raises(mp.FitError):
        bench.set_params(DECK, {"tstop": 5e-6})


def test_core_bench_sets_every_name_of_the_block_runs():
    text = (ROOT / "benches" / "core.sp").read_text()
    values = dict(iload=0.0, tstop=8e-6, vstart="1.4800", cwire="1p", drift_max=5.0)
    lines = bench.set_params(text, values).splitlines()
    for name, value in values.items():
        assert any(re.fullmatch(rf"(\.param|let)\s+{name}\s*= {re.escape(str(value))}", line)
                   for line in lines)


def test_bench_body_drops_only_the_netlist_cells(tmp_path):
    deck = tmp_path / "core.sp"
    deck.write_text("core: title\n.include benches/field.inc\n.include circuits/storage.spice\n"
                    ".include circuits/gratwin.spice\nx1 a b doubler\n")
    title, body = bench.bench_body(deck, {"storage", "doubler"})
    assert title == "core: title"
    assert "storage.spice" not in body
    assert f".include {bench.ROOT / 'circuits/gratwin.spice'}" in body
    assert f".include {bench.ROOT / 'benches/field.inc'}" in body


# ------------------------------------------------------------------------------
# Run outputs
# ------------------------------------------------------------------------------

def test_core_point_converts_units():
    output = "efficiency_pct = 83.6\nvrect = 1.2358\ndrift_mv = -0.02\nirect_ua = 999.7\npin_uw = 1476.6\n"
    point = bench.core_point(output)
    assert point["irect"] == pytest.approx(999.7e-6, rel=1e-12)
    assert point["pin"] == pytest.approx(1476.6e-6, rel=1e-12)
    assert point["vrect"] == pytest.approx(1.2358)


def test_core_point_refuses_a_missing_figure():
    with pytest.raises(mp.FitError):
        bench.core_point("vrect = 1.2358\ndrift_mv = -0.02\nirect_ua = 999.7\n")


def test_limiter_sweep_reads_both_currents():
    output = "point = 1.70 0.0003 0.0002\nvrect = 1\npoint = 1.71 0.013 0.050\n"
    voltages, currents, coil = bench.limiter_sweep(output)
    assert voltages == [1.70, 1.71]
    assert currents == [0.0003, 0.013]
    assert coil == [0.0002, 0.050]


@pytest.mark.parametrize("line", ["point = 1.70 0.0003", "point = 1.70 0.0003 abc",
                                  "point = 1.70 0.0003 0.0002 7"])
def test_limiter_sweep_refuses_garbled_points(line):
    with pytest.raises(mp.FitError):
        bench.limiter_sweep(line + "\n")
