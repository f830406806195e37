# ==============================================================================
# test_datasheet_tables.py  Tests of the datasheet's results tables
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet_tables as tables  # noqa: E402


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_table_rows_keep_their_cells():
    rows = tables.read_table(CASES / "signoff_table.md")
    assert len(rows) == 4
    assert rows[0]["Worst"] == "81.788"
    assert rows[0]["Where"] == "ff_hot amp=0.85 heavy=1"
    assert rows[1]["Status"] == "missed on the schematic"
    assert rows[2]["Worst"] == ""


def test_table_with_a_short_line_fails(tmp_path):
    text = (CASES / "signoff_table.md").read_text().replace("| 0.49975 | met on", "| met on")
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(ValueError):
        tables.read_table(tmp_path / "table.md")


def test_table_with_another_header_fails(tmp_path):
    text = (CASES / "signoff_table.md").read_text().replace("| Worst |", "| Best |")
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(ValueError):
        tables.read_table(tmp_path / "table.md")


def test_empty_table_fails(tmp_path):
    (tmp_path / "table.md").write_text("")
    with pytest.raises(ValueError):
        tables.read_table(tmp_path / "table.md")


def test_figures_from_echoes_and_measures():
    figures = tables.read_figures(CASES / "heavy_run.log")
    assert figures["efficiency_pct"] == 83.659
    assert figures["third_power_uw"] == -97.827
    assert figures["pin"] == pytest.approx(1.5241e-3, rel=1e-9)
    assert "vrect" not in figures
    assert "note" not in figures


def test_status_words():
    assert tables.status_word("met on the schematic") == "met"
    assert tables.status_word("missed on the schematic") == "missed"
    assert tables.status_word("met on the schematic (stretch)") == "met (stretch)"
    assert tables.status_word("not measured") == "not measured"
    with pytest.raises(ValueError):
        tables.status_word("passed")


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def test_sources_follow_the_deck(tmp_path):
    (tmp_path / "top.sp").write_text("t\n.include circuits/gratwin.spice\n.end\n")
    (tmp_path / "core.sp").write_text("t\nxdut LA LB rect SEL SEL_B 0 doubler\n.end\n")
    (tmp_path / "dc.sp").write_text("t\nxlim VRECT VREF LA LB 0 limiter\n.end\n")
    config = {
        "bench": [{"name": "top", "deck": "top.sp"}, {"name": "core", "deck": "core.sp"},
                  {"name": "dc", "deck": "dc.sp"}, {"name": "model", "command": "python3 m.py"}],
        "spec": [{"name": "a", "about": "A", "figure": "top.x"}, {"name": "b", "about": "B", "figure": "core.x"},
                 {"name": "c", "about": "C", "figure": "dc.x"}, {"name": "d", "about": "D", "figure": "model.x"}],
    }
    sources = tables.row_sources(config, root=tmp_path)
    assert sources["A"] == ("a", "extracted core, other blocks schematic")
    assert sources["B"] == ("b", "extracted core")
    assert sources["C"] == ("c", "schematic")
    assert sources["D"] == ("d", "model and extracted core")


def test_sources_follow_a_shared_body(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "body.inc").write_text(".include circuits/gratwin.spice\n")
    (tmp_path / "heavy.sp").write_text("t\n.param iload = 1m\n.include benches/body.inc\n.end\n")
    (tmp_path / "loop.sp").write_text("t\n.include benches/loop.inc\n.end\n")
    (tmp_path / "benches" / "loop.inc").write_text(".include benches/loop.inc\n")
    config = {"bench": [{"name": "heavy", "deck": "heavy.sp"}],
              "spec": [{"name": "a", "about": "A", "figure": "heavy.x"}]}
    assert tables.row_sources(config, root=tmp_path)["A"] == ("a", "extracted core, other blocks schematic")
    config = {"bench": [{"name": "loop", "deck": "loop.sp"}],
              "spec": [{"name": "b", "about": "B", "figure": "loop.x"}]}
    with pytest.raises(ValueError):
        tables.row_sources(config, root=tmp_path)
    (tmp_path / "benches" / "body.inc").unlink()
    config = {"bench": [{"name": "heavy", "deck": "heavy.sp"}],
              "spec": [{"name": "a", "about": "A", "figure": "heavy.x"}]}
    with pytest.raises(FileNotFoundError):
        tables.row_sources(config, root=tmp_path)


def test_row_on_an_unknown_bench_fails():
    config = {"bench": [], "spec": [{"name": "a", "about": "A", "figure": "missing.x"}]}
    with pytest.raises(ValueError):
        tables.row_sources(config)


def test_project_configurations_name_every_row():
    for config in tables.CONFIGS:
        sources = tables.row_sources(tables.load_config(tables.ROOT / config))
        assert sources
        assert all(source for _, source in sources.values())


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_characteristics_keep_worst_and_source():
    rows = tables.read_table(CASES / "signoff_table.md")
    sources = {row["Row"]: ("x", "schematic") for row in rows}
    lines = tables.characteristics(rows, sources)
    assert len(lines) == 2 + len(rows)
    assert "| 81.788 | % | ff_hot amp=0.85 heavy=1 | schematic | met |" in lines[2]
    assert lines[3].endswith("| missed |")
    assert "| none |" in lines[4]


def test_characteristics_without_a_source_fail():
    rows = tables.read_table(CASES / "signoff_table.md")
    with pytest.raises(ValueError):
        tables.characteristics(rows, {})


def make_runs(folder, log):
    for bench, heavy in (("heavy", 1), ("light", 0)):
        for corner in tables.CORNERS:
            run = folder / bench / f"{corner}_amp_0.85_heavy_{heavy}"
            run.mkdir(parents=True)
            shutil.copy(log, run / "run.log")


def test_carrier_table_reads_each_corner(tmp_path):
    make_runs(tmp_path, CASES / "heavy_run.log")
    lines = tables.carrier_table(tmp_path)
    assert len(lines) == 2 + 6
    assert lines[2] == "| heavy, 1 mA | tt | 1524.1 | 1635.4 | -97.8 | 83.66 | 77.97 |"


def test_carrier_table_skips_mismatch_samples(tmp_path):
    make_runs(tmp_path, CASES / "heavy_run.log")
    sample = tmp_path / "heavy" / "tt_amp_0.85_heavy_1_sample_1"
    sample.mkdir()
    (sample / "run.log").write_text("efficiency_pct = 1.0\n")
    lines = tables.carrier_table(tmp_path)
    assert lines[2] == "| heavy, 1 mA | tt | 1524.1 | 1635.4 | -97.8 | 83.66 | 77.97 |"


def test_carrier_table_with_a_missing_figure_fails(tmp_path):
    log = tmp_path / "cut.log"
    log.write_text((CASES / "heavy_run.log").read_text().replace("carrier_power_uw = 1635.4\n", ""))
    make_runs(tmp_path / "spec", log)
    with pytest.raises(ValueError):
        tables.carrier_table(tmp_path / "spec")


def test_carrier_table_with_a_missing_run_fails(tmp_path):
    make_runs(tmp_path, CASES / "heavy_run.log")
    shutil.rmtree(tmp_path / "light" / "ff_hot_amp_0.85_heavy_0")
    with pytest.raises(ValueError):
        tables.carrier_table(tmp_path)


def test_block_is_replaced_between_its_markers():
    text = ("a\n<!-- begin carrier: generated by scripts/datasheet_tables.py from old -->\nold\n"
            "<!-- end carrier -->\nb\n")
    out = tables.replace_block(text, "carrier", ["new 1", "new 2"], "run x")
    assert out == ("a\n<!-- begin carrier: generated by scripts/datasheet_tables.py from run x -->\nnew 1\nnew 2\n"
                   "<!-- end carrier -->\nb\n")


def test_block_missing_or_twice_fails():
    block = "<!-- begin carrier: generated by scripts/datasheet_tables.py from old -->\nx\n<!-- end carrier -->\n"
    with pytest.raises(ValueError):
        tables.replace_block("no markers\n", "carrier", [], "run")
    with pytest.raises(ValueError):
        tables.replace_block(block + block, "carrier", [], "run")
