# ==============================================================================
# test_por_margins.py  Tests of the POR mismatch record
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import por_margins  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "por_100_values.csv"
CORNERS = ["tt", "ff_hot"]


def margins(path=VALUES):
    records = por_margins.sample_records(por_margins.read_values(path), corners=CORNERS, samples=3)
    return records, {summary["corner"]: summary for summary in por_margins.corner_margins(records, CORNERS)}


def reversed_copy(tmp_path):
    lines = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_falling_threshold_is_release_less_hysteresis():
    records, _ = margins()
    first = [record for record in records if record["corner"] == "tt" and record["sample"] == 42420001][0]
    assert first["release_v"] == pytest.approx(1.33)
    assert first["falling_v"] == pytest.approx(1.205)


def test_corner_extremes_and_margins():
    _, summary = margins()
    tt, ff_hot = summary["tt"], summary["ff_hot"]
    assert tt["samples"] == 3
    assert tt["release_min_v"] == pytest.approx(1.31)
    assert tt["release_max_v"] == pytest.approx(1.35)
    assert tt["release_mean_v"] == pytest.approx(1.33)
    assert tt["release_sigma_v"] == pytest.approx(0.02)
    assert tt["falling_max_v"] == pytest.approx(1.23)
    assert tt["falling_min_v"] == pytest.approx(1.18)
    assert tt["release_margin_mv"] == pytest.approx(20.0)
    assert tt["hysteresis_margin_mv"] == pytest.approx(20.0)
    # the upper limits set ff_hot's margins: 1.41 - 1.40 and 0.15 - 0.14
    assert ff_hot["release_margin_mv"] == pytest.approx(10.0)
    assert ff_hot["hysteresis_margin_mv"] == pytest.approx(10.0)
    assert ff_hot["falling_max_v"] == pytest.approx(1.30)


def test_extremes_do_not_depend_on_the_order(tmp_path):
    _, forward = margins()
    _, backward = margins(reversed_copy(tmp_path))
    for corner in CORNERS:
        for name in ("release_min_v", "release_max_v", "hysteresis_min_v", "hysteresis_max_v",
                     "falling_max_v", "release_margin_mv"):
            assert backward[corner][name] == pytest.approx(forward[corner][name])


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(por_margins.InputError, match="missing"):
        por_margins.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("1.350000", "1.35O000"))
    with pytest.raises(por_margins.InputError, match="not a number"):
        por_margins.read_values(path)


def test_disagreeing_repeat_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("por_release,tt sample 42420001,1.33,", "por_release,tt sample 42420001,1.34,"))
    with pytest.raises(por_margins.InputError, match="disagrees"):
        por_margins.read_values(path)


def test_sample_without_hysteresis_fails(tmp_path):
    path = tmp_path / "values.csv"
    lines = [line for line in VALUES.read_text().splitlines() if "por_hysteresis,ff_hot sample 42420002" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(por_margins.InputError, match="ff_hot: 2 of 3"):
        por_margins.sample_records(por_margins.read_values(path), corners=CORNERS, samples=3)


def test_corner_without_samples_fails():
    with pytest.raises(por_margins.InputError, match="ss_cold: 0 of 3"):
        por_margins.sample_records(por_margins.read_values(VALUES), corners=["tt", "ss_cold"], samples=3)
