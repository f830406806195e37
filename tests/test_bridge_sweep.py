# ==============================================================================
# test_bridge_sweep.py  Tests of the bridge characterisation sweep
# ==============================================================================

import csv
import itertools
import os
import re
import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import bridge_sweep  # noqa: E402
from bridge_sweep import PMOS, geometry, plan, read_figures, resize, run_point, variant  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SEGMENTS = (CASES / "doubler_segments.spice").read_text()
LOG = (CASES / "bridge_sweep_point.log").read_text()
DOUBLER = Path(__file__).resolve().parent.parent / "circuits" / "doubler.spice"

POINT = dict(corner="ss_cold", pmos="hvt", heavy=0.7, light=0.4, mode="heavy",
             load=1e-3, amp=0.85, start=1.22)


def line_of(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, found
    return found[0]


def sizes_of(line):
    return {key: float(value) for key, value in re.findall(r"\b(w|l|nf|ad|as|pd|ps)=(\S+)", line)}


def log_with(**figures):
    """The sample log with some printed figures replaced."""
    text = LOG
    for name, value in figures.items():
        text, count = re.subn(rf"^{name} = \S+$", f"{name} = {value}", text, flags=re.M)
        assert count == 1, name
    return text


def log_without(name):
    text, count = re.subn(rf"^{name} = \S+\n", "", LOG, flags=re.M)
    assert count == 1, name
    return text


# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

def test_geometry_even_fingers_have_one_more_source():
    sizes = geometry(50)
    assert sizes["w"] == 50
    assert sizes["nf"] == 10
    assert sizes["ad"] == pytest.approx(7.25)
    assert sizes["as"] == pytest.approx(8.7)
    assert sizes["pd"] == pytest.approx(52.9)
    assert sizes["ps"] == pytest.approx(63.48)


def test_geometry_odd_fingers_share_diffusions_evenly():
    sizes = geometry(15)
    assert sizes["nf"] == 3
    assert sizes["ad"] == pytest.approx(2.9)
    assert sizes["as"] == pytest.approx(2.9)
    assert sizes["pd"] == pytest.approx(21.16)
    assert sizes["ps"] == pytest.approx(21.16)


def test_geometry_rounds_to_the_nearest_finger_count():
    sizes = geometry(48)
    assert sizes["nf"] == 10
    assert sizes["ad"] == pytest.approx(6.96)
    assert sizes["as"] == pytest.approx(8.352)
    assert sizes["pd"] == pytest.approx(50.9)
    assert sizes["ps"] == pytest.approx(61.08)


def test_geometry_narrow_device_keeps_one_finger():
    sizes = geometry(1)
    assert sizes["nf"] == 1
    assert sizes["ad"] == pytest.approx(0.29)
    assert sizes["ps"] == pytest.approx(2.58)


@pytest.mark.parametrize("width", [0, -5, float("nan"), float("inf")])
def test_geometry_rejects_a_width_that_is_no_size(width):
    with pytest.raises(ValueError):
        geometry(width)


# ------------------------------------------------------------------------------
# Resizing one device
# ------------------------------------------------------------------------------

def test_resize_short_nmos():
    line = resize(line_of(SEGMENTS, "xnha"), 98)
    assert line.split()[:6] == ["xnha", "LA", "gna", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert sizes_of(line) == {"w": 98, "l": 0.15, "nf": 20, "ad": 14.21, "as": 15.63,
                              "pd": 103.8, "ps": 114.2}


def test_resize_long_pmos_scales_width_with_length_and_swaps_model():
    line = resize(line_of(SEGMENTS, "xpla"), 15, PMOS["svt"])
    assert line.split()[5] == "sky130_fd_pr__pfet_01v8"
    assert sizes_of(line) == {"w": 50, "l": 0.5, "nf": 10, "ad": 7.25, "as": 8.7,
                              "pd": 52.9, "ps": 63.48}


def test_resize_standard_pmos_to_hvt():
    line = resize(line_of(SEGMENTS, "xpha"), 672, PMOS["hvt"])
    assert line.split()[5] == "sky130_fd_pr__pfet_01v8_hvt"
    assert sizes_of(line)["w"] == 672
    assert sizes_of(line)["nf"] == 134


@pytest.mark.parametrize("key", ["w", "l", "ad", "ps"])
def test_resize_rejects_a_line_without_a_size(key):
    line = re.sub(rf"\b{key}=\S+", "", line_of(SEGMENTS, "xnla"))
    with pytest.raises(ValueError):
        resize(line, 2)


def test_resize_rejects_a_repeated_size():
    with pytest.raises(ValueError):
        resize(line_of(SEGMENTS, "xnla") + " w=3", 2)


def test_resize_rejects_a_model_it_cannot_swap():
    with pytest.raises(ValueError):
        resize(line_of(SEGMENTS, "xtpa_p"), 16, PMOS["hvt"])


# ------------------------------------------------------------------------------
# Doubler variants
# ------------------------------------------------------------------------------

SIZES = {"light_n": 2, "light_p": 16, "heavy_n": 98, "heavy_p": 672}


def test_variant_sizes_each_segment_from_its_own_scale():
    text = variant(SEGMENTS, SIZES, PMOS["svt"])
    for name in ("xnla", "xnlb"):
        assert sizes_of(line_of(text, name))["w"] == 2
    for name in ("xpla", "xplb"):
        assert sizes_of(line_of(text, name))["w"] == 53.33
    for name in ("xnha", "xnhb"):
        assert sizes_of(line_of(text, name))["w"] == 98
    for name in ("xpha", "xphb"):
        assert sizes_of(line_of(text, name))["w"] == 672


def test_variant_swaps_only_the_segment_pmos_models():
    text = variant(SEGMENTS, SIZES, PMOS["svt"])
    for name in ("xpla", "xplb", "xpha", "xphb"):
        assert line_of(text, name).split()[5] == "sky130_fd_pr__pfet_01v8"
    for name in ("xnla", "xnlb", "xnha", "xnhb"):
        assert line_of(text, name).split()[5] == "sky130_fd_pr__nfet_01v8"
    for name in ("xtpa_n", "xtpa_p"):
        assert line_of(text, name) == line_of(SEGMENTS, name)
    assert len(text.splitlines()) == len(SEGMENTS.splitlines())


def test_variant_of_the_project_doubler_finds_every_segment():
    source = DOUBLER.read_text()
    text = variant(source, dict(SIZES, light_n=3), PMOS["hvt"])
    changed = [new.split()[0] for old, new in zip(source.splitlines(), text.splitlines())
               if old != new]
    assert sorted(changed) == sorted(bridge_sweep.DEVICES)


def test_variant_rejects_a_missing_segment_device():
    source = "\n".join(line for line in SEGMENTS.splitlines() if not line.startswith("xphb"))
    with pytest.raises(ValueError):
        variant(source, SIZES, PMOS["hvt"])


def test_variant_rejects_a_repeated_segment_device():
    with pytest.raises(ValueError):
        variant(SEGMENTS + line_of(SEGMENTS, "xnla") + "\n", SIZES, PMOS["hvt"])


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_read_figures_takes_only_the_printed_figures():
    assert read_figures(LOG) == {
        "vrect": 1.2324, "drift": 0.0008, "drift_before": 0.0021, "ripple": 0.0072,
        "pin_uw": 1612, "efficiency_pct": 76.4516, "reverse_charge_pc": 1.6,
    }


def test_read_figures_keeps_the_sign():
    assert read_figures(log_with(drift="-0.0008"))["drift"] == -0.0008


@pytest.mark.parametrize("name", bridge_sweep.FIGURES)
def test_read_figures_rejects_a_missing_figure(name):
    with pytest.raises(ValueError):
        read_figures(log_without(name))


@pytest.mark.parametrize("value", ["1.2324V", "1.23.24", "nan", "inf", "-inf"])
def test_read_figures_rejects_a_garbled_value(value):
    with pytest.raises(ValueError):
        read_figures(log_with(vrect=value))


def test_read_figures_rejects_a_figure_with_a_unit_after_a_space():
    with pytest.raises(ValueError):
        read_figures(log_with(vrect="1.2324 V"))


def test_read_figures_rejects_a_failed_measure():
    with pytest.raises(ValueError, match="a measure failed"):
        read_figures(LOG + "error: a measure failed\n")


def test_read_figures_rejects_a_figure_printed_twice():
    with pytest.raises(ValueError):
        read_figures(LOG + "vrect = 1.3\n")


def test_read_figures_rejects_an_empty_log():
    with pytest.raises(ValueError):
        read_figures("")


# ------------------------------------------------------------------------------
# Sweep plans
# ------------------------------------------------------------------------------

def test_heavy_plan_defaults():
    points = plan("heavy", None, None, None, None)
    assert len(points) == 12
    assert {(p["corner"], p["pmos"], p["heavy"]) for p in points} == set(
        itertools.product(("tt", "ss_cold"), ("hvt", "svt"), (0.5, 1, 2)))
    for point in points:
        assert (point["mode"], point["load"], point["amp"], point["start"], point["light"]) \
            == ("heavy", 1e-3, 0.85, 1.22, 1)


def test_light_plan_starts_higher_without_load():
    points = plan("light", ["ff_hot"], ["hvt"], [0.7, 1.4], [0.4])
    assert [(p["load"], p["start"]) for p in points] == [(0, 1.45), (50e-6, 1.35), (80e-6, 1.35)]
    for point in points:
        assert (point["mode"], point["heavy"], point["light"], point["corner"]) \
            == ("light", 0.7, 0.4, "ff_hot")


def test_all_plan_holds_both():
    assert len(plan("all", None, None, None, None)) == 12 + 48


@pytest.mark.parametrize("arguments", [
    ("hevy", None, None, None, None),
    ("heavy", ["ff"], None, None, None),
    ("light", None, ["lvt"], None, None),
])
def test_plan_rejects_unknown_names(arguments):
    with pytest.raises(ValueError):
        plan(*arguments)


def test_numbers():
    assert bridge_sweep.numbers("0.5,1,2") == [0.5, 1.0, 2.0]
    assert bridge_sweep.numbers("") is None
    with pytest.raises(ValueError):
        bridge_sweep.numbers("1,,2")


# ------------------------------------------------------------------------------
# One point, with ngspice replaced by a queue of logs
# ------------------------------------------------------------------------------

@pytest.fixture
def ngspice(monkeypatch, tmp_path):
    runs = types.SimpleNamespace(logs=[], decks=[], folder=tmp_path / "sweep")

    def run(command, cwd, capture_output, text):
        assert command[:2] == ["ngspice", "-b"]
        runs.decks.append((Path(cwd) / command[2]).read_text())
        return types.SimpleNamespace(stdout=runs.logs.pop(0), stderr="")

    monkeypatch.setattr(bridge_sweep, "WORK", tmp_path)
    monkeypatch.setattr(bridge_sweep.subprocess, "run", run)
    return runs


def start_of(deck):
    return float(re.search(r"^\.ic v\(VRECT\)=(\S+)$", deck, re.M).group(1))


def test_settled_point_writes_its_deck_and_variant(ngspice):
    ngspice.logs = [LOG]
    row = run_point(POINT, SEGMENTS, "6u", 2)
    assert row["vrect"] == 1.2324
    assert row["efficiency_pct"] == 76.4516
    assert row["attempts"] == 1
    assert "error" not in row

    deck = ngspice.decks[0]
    assert f".lib {bridge_sweep.LIBRARY} ss\n" in deck
    assert ".temp -40\n" in deck
    assert "amp=0.85 " in deck
    assert "iload  VRECT 0 0.001\n" in deck
    assert "v = '1*v(VRECT)'" in deck
    assert "v = '(1-1)*v(VRECT)'" in deck
    assert ".tran 0.05n 6u " in deck
    assert start_of(deck) == 1.22

    [doubler] = ngspice.folder.glob("doubler_*.spice")
    assert f".include {doubler}\n" in deck
    text = doubler.read_text()
    assert sizes_of(line_of(text, "xpha"))["w"] == 672
    assert line_of(text, "xpha").split()[5] == "sky130_fd_pr__pfet_01v8_hvt"
    assert sizes_of(line_of(text, "xnla"))["w"] == 2


def test_light_point_at_the_fast_corner(ngspice):
    ngspice.logs = [LOG]
    run_point(dict(POINT, corner="ff_hot", mode="light", load=50e-6), SEGMENTS, "6u", 2)
    deck = ngspice.decks[0]
    assert f".lib {bridge_sweep.LIBRARY} ff\n" in deck
    assert ".temp 85\n" in deck
    assert "iload  VRECT 0 5e-05\n" in deck
    assert "v = '0*v(VRECT)'" in deck
    assert "v = '(1-0)*v(VRECT)'" in deck


@pytest.mark.parametrize("vrect, drift, drift_before, start", [
    (1.45, 0.05, 0.1, 1.5),
    (1.55, -0.05, -0.1, 1.5),
    (1.30, 0.01, 0.01, 1.34),
    (1.30, 0.01, -0.02, 1.34),
    (1.30, -0.01, -0.01, 1.26),
    (1.30, 0.01, 0.0, 1.34),
])
def test_drifting_point_restarts_from_the_extrapolated_end(ngspice, vrect, drift,
                                                           drift_before, start):
    ngspice.logs = [log_with(vrect=vrect, drift=drift, drift_before=drift_before), LOG]
    row = run_point(POINT, SEGMENTS, "6u", 2)
    assert start_of(ngspice.decks[1]) == pytest.approx(start, abs=1e-4)
    assert row["attempts"] == 2
    assert row["vrect"] == 1.2324


def test_point_that_never_settles_is_an_error(ngspice):
    ngspice.logs = [log_with(drift=0.05, drift_before=0.1)] * 3
    row = run_point(POINT, SEGMENTS, "6u", 2)
    assert "not settled" in row["error"]
    assert row["attempts"] == 3
    assert "vrect" not in row
    assert len(ngspice.decks) == 3


@pytest.mark.parametrize("log", [
    log_without("efficiency_pct"),
    log_with(ripple="nan"),
    re.sub(r"^vrect = .*?^reverse_charge_pc = \S+$", "error: a measure failed", LOG,
           flags=re.M | re.S),
])
def test_point_with_a_bad_log_is_an_error(ngspice, log):
    ngspice.logs = [log]
    row = run_point(POINT, SEGMENTS, "6u", 2)
    assert row["error"]
    assert "vrect" not in row


@pytest.mark.parametrize("key, value", [("pmos", "lvt"), ("mode", "hevy"), ("corner", "ff")])
def test_point_with_an_unknown_name_fails_before_ngspice(ngspice, key, value):
    with pytest.raises(KeyError):
        run_point(dict(POINT, **{key: value}), SEGMENTS, "6u", 2)
    assert ngspice.decks == []


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def sweep(monkeypatch, tmp_path, plan_text):
    out = tmp_path / "sweep.csv"
    monkeypatch.setattr(sys, "argv", ["bridge_sweep.py", plan_text, "--out", str(out),
                                      "--doubler", str(CASES / "doubler_segments.spice")])
    return bridge_sweep.main(), out


def test_single_point_is_written_to_the_table(ngspice, monkeypatch, tmp_path):
    ngspice.logs = [LOG]
    status, out = sweep(monkeypatch, tmp_path, "corner=ff_hot,heavy=0.7,light=0.4")
    assert status == 0
    [row] = list(csv.DictReader(out.open()))
    assert (row["corner"], row["heavy"], row["light"], row["vrect"], row["error"]) \
        == ("ff_hot", "0.7", "0.4", "1.2324", "")


def test_error_row_fails_the_sweep(ngspice, monkeypatch, tmp_path):
    ngspice.logs = [log_without("vrect")]
    status, out = sweep(monkeypatch, tmp_path, "corner=tt")
    assert status == 1
    [row] = list(csv.DictReader(out.open()))
    assert "vrect" in row["error"]
    assert row["vrect"] == ""


def test_unknown_point_key_fails(ngspice, monkeypatch, tmp_path):
    with pytest.raises(SystemExit):
        sweep(monkeypatch, tmp_path, "corner=tt,hevy=0.7")
    assert ngspice.decks == []
