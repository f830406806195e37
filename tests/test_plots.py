# ==============================================================================
# test_plots.py  Tests of the datasheet plots and their inputs
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import datasheet_plots as plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def tables(tmp_path, monkeypatch):
    """Points and model tables from the cases, plots into a scratch folder."""
    monkeypatch.setattr(plots, "POINTS_CSV", CASES / "transistor_points.csv")
    monkeypatch.setattr(plots, "MODEL_CSV", CASES / "model_sweep.csv")
    monkeypatch.setattr(plots, "PLOTS", tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    return tmp_path


# ------------------------------------------------------------------------------
# Points tables
# ------------------------------------------------------------------------------

def test_points_parsed_and_failed_rows_set_apart():
    comments, measured, failed = plots.operating_points(CASES / "transistor_points.csv", with_status=True)
    assert plots.run_name(comments, "none").startswith("signoff sim scripts/sweeps.toml points, commit 0000000")
    assert len(measured) == 7
    assert len(failed) == 1
    assert failed[0]["corner"] == "ss_cold"
    assert failed[0]["load_a"] == pytest.approx(5e-4)
    first = plots.select(measured, corner="tt", range="heavy", amp=0.85, load_a=1e-3)
    assert len(first) == 1
    assert first[0]["efficiency_pct"] == 83.6589
    assert first[0]["vrect_v"] == 1.23242
    assert first[0]["vout_v"] == 1.19367


def test_select_sorts_by_load_and_keeps_range_apart():
    _, measured, _ = plots.operating_points(CASES / "transistor_points.csv", with_status=True)
    heavy = plots.select(measured, corner="tt", range="heavy", amp=0.85)
    assert [point["load_a"] for point in heavy] == [0.0, 1e-4, 1e-3]
    light = plots.select(measured, corner="tt", range="light", amp=0.85)
    assert [point["load_a"] for point in light] == [5e-5]
    assert plots.select(measured, corner="tt", amp=1.3) == []


@pytest.mark.parametrize("name", ["transistor_points_garbled.csv", "transistor_points_no_vout.csv",
                                  "transistor_points_failed.csv", "no_such_table.csv"])
def test_bad_points_table_fails(name):
    with pytest.raises(plots.InputError):
        plots.operating_points(CASES / name, with_status=True)


@pytest.mark.parametrize("name", ["model_sweep_garbled.csv", "model_sweep_short.csv", "por_values.csv"])
def test_bad_model_table_fails(name):
    with pytest.raises(plots.InputError):
        plots.operating_points(CASES / name, with_status=False)


# ------------------------------------------------------------------------------
# Plots from the tables
# ------------------------------------------------------------------------------

def test_plots_written_with_and_without_model(tables, monkeypatch):
    plots.plot_efficiency()
    plots.plot_vout()
    assert (tables / "efficiency_vrect.png").stat().st_size > 5000
    assert (tables / "vout.png").stat().st_size > 5000

    monkeypatch.setattr(plots, "MODEL_CSV", CASES / "no_such_model.csv")
    transistors, model = plots.load_tables()
    assert model is None
    assert any("not present" in line for line in plots.source_lines(transistors, model))
    plots.plot_efficiency()


@pytest.mark.parametrize("action", ["plot_efficiency", "plot_vout"])
def test_missing_points_table_draws_nothing(tables, monkeypatch, action):
    monkeypatch.setattr(plots, "POINTS_CSV", CASES / "no_such_table.csv")
    with pytest.raises(plots.InputError):
        getattr(plots, action)()
    assert list(tables.iterdir()) == []


@pytest.mark.parametrize("action", ["plot_efficiency", "plot_vout"])
def test_garbled_model_table_draws_nothing(tables, monkeypatch, action):
    monkeypatch.setattr(plots, "MODEL_CSV", CASES / "model_sweep_garbled.csv")
    with pytest.raises(plots.InputError):
        getattr(plots, action)()
    assert list(tables.iterdir()) == []


def test_command_line_fails_plainly(tables, monkeypatch):
    monkeypatch.setattr(plots, "POINTS_CSV", CASES / "no_such_table.csv")
    with pytest.raises(SystemExit) as stop:
        plots.main(["efficiency"])
    assert "error: efficiency:" in str(stop.value.code)
    with pytest.raises(SystemExit):
        plots.main(["nothing"])


# ------------------------------------------------------------------------------
# POR mismatch
# ------------------------------------------------------------------------------

def por_rows(name):
    _, rows = plots.read_table(CASES / name, ["row", "where", "value"])
    return rows


def test_por_samples_assert_is_release_less_hysteresis():
    records = plots.mismatch_samples(por_rows("por_values.csv"), corners=["tt", "ff_hot"], samples=2)
    table = {(record["corner"], record["sample"]): record for record in records}
    assert len(records) == 4
    first = table[("tt", 1)]
    assert first["release_v"] == 1.314087
    assert first["hysteresis_v"] == 0.13841
    assert first["assert_v"] == pytest.approx(1.175677, abs=1e-9)
    assert table[("ff_hot", 1)]["assert_v"] == pytest.approx(1.1602, abs=1e-9)
    assert table[("ff_hot", 2)]["status"] == "error: no figure"


def test_por_sample_missing_from_run_is_kept():
    records = plots.mismatch_samples(por_rows("por_values.csv"), corners=["tt", "ss_cold"], samples=3)
    assert len(records) == 6
    assert [record["status"] for record in records].count("ok") == 2


@pytest.mark.parametrize("name", ["por_values_disagree.csv", "por_values_where.csv"])
def test_bad_por_values_fail(name):
    with pytest.raises(plots.InputError):
        plots.mismatch_samples(por_rows(name), corners=["tt"], samples=1)


def test_por_values_without_por_rows_fail():
    rows = [{"row": "heavy_efficiency", "where": "tt", "value": "83.7"}]
    with pytest.raises(plots.InputError):
        plots.mismatch_samples(rows)


def record(corner, sample, release):
    return {"corner": corner, "sample": sample, "release_v": release, "status": "ok"}


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_low_edge_in_both_orders(order):
    records = [record("tt", 1, 1.35), record("tt", 2, 1.30), record("ff_hot", 1, 1.37)][::order]
    chosen, margin = plots.least_release_margin(records)
    assert (chosen["corner"], chosen["sample"]) == ("tt", 2)
    assert margin == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_high_edge_in_both_orders(order):
    records = [record("tt", 1, 1.33), record("ss_cold", 4, 1.395), {"corner": "tt", "sample": 3, "status": "error"}]
    chosen, margin = plots.least_release_margin(records[::order])
    assert (chosen["corner"], chosen["sample"]) == ("ss_cold", 4)
    assert margin == pytest.approx(0.015, abs=1e-9)


def test_release_outside_window_gives_negative_margin():
    chosen, margin = plots.least_release_margin([record("tt", 1, 1.28), record("tt", 2, 1.425)])
    assert chosen["sample"] == 2
    assert margin == pytest.approx(-0.015, abs=1e-9)


def test_least_margin_without_samples_fails():
    with pytest.raises(plots.InputError):
        plots.least_release_margin([{"corner": "tt", "sample": 1, "status": "error: no figure"}])


def test_por_table_read_back_and_plotted(tables, monkeypatch):
    run, records = plots.read_por(CASES / "por_mismatch.csv")
    assert run.startswith("signoff sim signoff/gratwin.toml por")
    assert len(records) == 4
    assert records[1]["assert_v"] == 1.185489
    assert records[3]["status"] == "error: no figure"
    monkeypatch.setattr(plots, "POR_CSV", CASES / "por_mismatch.csv")
    plots.plot_por()
    assert (tables / "por_mismatch.png").is_file()


def test_por_table_with_wrong_assert_fails():
    with pytest.raises(plots.InputError):
        plots.read_por(CASES / "por_mismatch_swapped.csv")


def test_missing_por_table_fails(tables, monkeypatch):
    monkeypatch.setattr(plots, "POR_CSV", CASES / "no_such_table.csv")
    with pytest.raises(plots.InputError):
        plots.plot_por()
    assert list(tables.iterdir()) == []


# ------------------------------------------------------------------------------
# Start-up waveform
# ------------------------------------------------------------------------------

def test_waveform_columns():
    wave = plots.read_waveform(CASES / "startup_wave.txt")
    assert wave["time"][1] == 1e-6
    assert wave["v(vout)"][6] == pytest.approx(1.02)
    assert wave["v(rst_n)"][0] == 1.0


def test_release_is_the_rising_edge_not_the_falling_one():
    wave = plots.read_waveform(CASES / "startup_wave.txt")
    release = plots.first_rise(wave["time"], wave["v(rst_n)"], 0.6)
    assert release == pytest.approx(3.5e-6, abs=1e-12)


def test_first_of_two_rises():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert plots.first_rise(time, [0.0, 1.0, 0.0, 1.0, 1.0], 0.6) == pytest.approx(0.6)
    assert plots.first_rise(time, [0.0, 0.0, 0.0, 0.3, 1.5], 0.6) == pytest.approx(3.25)


def test_no_rise_fails():
    with pytest.raises(plots.InputError):
        plots.first_rise([0.0, 1.0, 2.0], [1.2, 0.8, 0.1], 0.6)


@pytest.mark.parametrize("name", ["startup_wave_short_row.txt", "startup_wave_no_rst.txt", "no_such_wave.txt",
                                  "transistor_points.csv"])
def test_bad_waveform_fails(name):
    with pytest.raises(plots.InputError):
        plots.read_waveform(CASES / name)


def test_waveform_folder_must_hold_one_run(tmp_path):
    with pytest.raises(plots.InputError):
        plots.waveform_file(tmp_path / "none")
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    with pytest.raises(plots.InputError):
        plots.waveform_file(tmp_path)


# ------------------------------------------------------------------------------
# Run names
# ------------------------------------------------------------------------------

def test_run_name_from_generated_line_and_parameters_skipped():
    comments, measured, failed = plots.operating_points(CASES / "model_sweep_generated.csv", with_status=False)
    assert plots.run_name(comments, "none") == "scripts/model_sweep.py (make sweeps) from the averaged model"
    assert len(measured) == 2 and failed == []
    assert plots.select(measured, load_a=1e-3)[0]["efficiency_pct"] == pytest.approx(83.643107, abs=1e-6)


def test_run_line_wins_and_default_stands_in():
    assert plots.run_name(["Generated by a.py, b", "run: make x, commit 1"], "none") == "make x, commit 1"
    assert plots.run_name(["tt parameters: vref=1.2"], "none") == "none"
