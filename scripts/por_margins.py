#!/usr/bin/env python3
# ==============================================================================
# por_margins.py  POR thresholds over 100 mismatch samples
# ==============================================================================

"""Runs the por testbench with 100 mismatch samples at a seed other than the
rows' own, and records every sample and each corner's spread in doc/sweeps/.

    python3 scripts/por_margins.py            run, then record
    python3 scripts/por_margins.py --collect  record an earlier run's values
"""

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from transistor_points import revision  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "doc" / "sweeps"
SAMPLES_CSV = SWEEPS / "por_mismatch_100.csv"
MARGINS_CSV = SWEEPS / "por_margins_100.csv"
RUN_FOLDER = ROOT / "build" / "signoff" / "por_100"
VALUES = RUN_FOLDER / "spec" / "values.csv"

CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 100
SEED = 4242
COMMAND = ["signoff", "sim", "signoff/gratwin.toml", "por", "--corner", ",".join(CORNERS),
           "--samples", str(SAMPLES), "--seed", str(SEED), "-j", "2", "--out", "build/signoff/por_100"]

RELEASE_LIMITS = (1.29, 1.41)
HYSTERESIS_LIMITS = (0.05, 0.15)
FIGURES = {"por_release": "release_v", "por_hysteresis": "hysteresis_v"}


class InputError(Exception):
    """The run's values are missing, garbled or incomplete."""


# ------------------------------------------------------------------------------
# Values of the run
# ------------------------------------------------------------------------------

def read_values(path):
    """Release and hysteresis of each (corner, sample) from signoff's values.csv.

    A figure is listed once for each line the deck printed it on (the measure
    and the echo), so repeats must agree to within the echo's rounding.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        absent = [name for name in ("row", "where", "value") if name not in (reader.fieldnames or [])]
        if absent:
            raise InputError(f"{path} has no column {', '.join(absent)}")
        rows = list(reader)

    found = {}
    for index, row in enumerate(rows, start=1):
        if row["row"] not in FIGURES:
            continue
        match = re.fullmatch(r"(\S+) sample (\d+)", (row["where"] or "").strip())
        if not match:
            raise InputError(f"values row {index}: where {row['where']!r} is not 'CORNER sample N'")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise InputError(f"values row {index}: {row['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"values row {index}: {row['value']!r} is not a finite number")
        name = FIGURES[row["row"]]
        sample = found.setdefault((match.group(1), int(match.group(2))), {})
        if name in sample and abs(sample[name] - value) > 5e-5:
            raise InputError(f"values row {index}: {name} {value} disagrees with {sample[name]} "
                             f"for {match.group(1)} sample {match.group(2)}")
        sample.setdefault(name, value)
    if not found:
        raise InputError(f"{path} holds no POR figures")
    return found


def sample_records(found, corners=CORNERS, samples=SAMPLES):
    """One record a sample, with the falling threshold; every corner must hold all samples."""
    records = []
    for corner in corners:
        chosen = sorted(key for key in found if key[0] == corner)
        complete = [key for key in chosen if set(FIGURES.values()) <= set(found[key])]
        if len(complete) != samples:
            raise InputError(f"{corner}: {len(complete)} of {samples} samples have both figures")
        for key in complete:
            release, hysteresis = found[key]["release_v"], found[key]["hysteresis_v"]
            records.append({"corner": corner, "sample": key[1], "release_v": release,
                            "hysteresis_v": hysteresis, "falling_v": release - hysteresis})
    return records


# ------------------------------------------------------------------------------
# Spread of each corner
# ------------------------------------------------------------------------------

def corner_margins(records, corners=CORNERS):
    """Each corner's extremes and its least distances to the specification's limits."""
    summaries = []
    for corner in corners:
        chosen = [record for record in records if record["corner"] == corner]
        if not chosen:
            raise InputError(f"{corner}: no samples")
        release = [record["release_v"] for record in chosen]
        hysteresis = [record["hysteresis_v"] for record in chosen]
        falling = [record["falling_v"] for record in chosen]
        mean = sum(release)/len(release)
        sigma = math.sqrt(sum((value - mean)**2 for value in release)/(len(release) - 1)) if len(release) > 1 else 0.0
        summaries.append({
            "corner": corner,
            "samples": len(chosen),
            "release_min_v": min(release),
            "release_max_v": max(release),
            "release_mean_v": mean,
            "release_sigma_v": sigma,
            "hysteresis_min_v": min(hysteresis),
            "hysteresis_max_v": max(hysteresis),
            "falling_min_v": min(falling),
            "falling_max_v": max(falling),
            "release_margin_mv": 1e3*min(min(release) - RELEASE_LIMITS[0], RELEASE_LIMITS[1] - max(release)),
            "hysteresis_margin_mv": 1e3*min(min(hysteresis) - HYSTERESIS_LIMITS[0],
                                            HYSTERESIS_LIMITS[1] - max(hysteresis)),
        })
    return summaries


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_table(path, columns, rows, run):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by scripts/por_margins.py (make por_100); do not edit.\n")
        handle.write(f"# run: {run}, schematic\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.6f}" if isinstance(row[name], float) else row[name])
                             for name in columns})


def collect(values=VALUES, samples_csv=SAMPLES_CSV, margins_csv=MARGINS_CSV):
    records = sample_records(read_values(values))
    summaries = corner_margins(records)
    run = f"{' '.join(COMMAND)}, commit {revision()}"
    write_table(samples_csv, ["corner", "sample", "release_v", "hysteresis_v", "falling_v"], records, run)
    write_table(margins_csv, list(summaries[0]), summaries, run)
    for summary in summaries:
        print(f"{summary['corner']}: release {summary['release_min_v']:.4f} to {summary['release_max_v']:.4f} V "
              f"(sigma {1e3*summary['release_sigma_v']:.2f} mV), hysteresis {1e3*summary['hysteresis_min_v']:.1f} "
              f"to {1e3*summary['hysteresis_max_v']:.1f} mV, highest falling {summary['falling_max_v']:.4f} V, "
              f"margins {summary['release_margin_mv']:.1f} and {summary['hysteresis_margin_mv']:.1f} mV")


def main(arguments):
    if arguments not in ([], ["--collect"]):
        sys.exit("usage: por_margins.py [--collect]")
    status = 0
    if not arguments:
        print(" ".join(COMMAND), flush=True)
        status = subprocess.run(COMMAND, cwd=ROOT, check=False).returncode
    try:
        collect()
    except InputError as error:
        sys.exit(f"error: {error}")
    if status != 0:
        sys.exit(f"error: signoff sim exited with {status} (a run failed or a sample is outside a limit; its output is above)")


if __name__ == "__main__":
    main(sys.argv[1:])
