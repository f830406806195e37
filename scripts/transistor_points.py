#!/usr/bin/env python3
# ==============================================================================
# transistor_points.py  Efficiency, VRECT and VOUT points on transistors
# ==============================================================================

"""Runs the points bench of scripts/sweeps.toml through signoff sim and
collects what each run printed into doc/sweeps/transistor_points.csv.

Every figure is measured by ngspice inside benches/points.sp; this script
only picks the points, reads each run's log and writes the table. A run that
prints an error or no figure is kept, with its status.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/sweeps.toml"
RUNS = ROOT / "build" / "signoff" / "sweeps.sim.points" / "spec" / "points"
OUTPUT = ROOT / "doc" / "sweeps" / "transistor_points.csv"

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLUMNS = ["corner", "range", "amp", "load_a", "vrect_v", "vout_v", "efficiency_pct", "status"]
FIGURES = {"vrect": "vrect_v", "vout": "vout_v", "efficiency_pct": "efficiency_pct"}

# ------------------------------------------------------------------------------
# Point set
# ------------------------------------------------------------------------------
# Each group is one signoff sim call, every combination of its lists. A heavy
# point at 0.85 V per side takes about 63 s of CPU, a light point about 98 s
# and a clamped point (1.3 or 2.0 V per side, 8 us) about 130 s, so the VOUT
# points beyond 0.85 V are at tt only. The whole set takes about 37 CPU-minutes.

GROUPS = [
    {"corners": CORNERS, "amp": ["0.85"], "heavy": "1", "iload": ["0.1m", "0.25m", "0.5m", "1m"]},
    {"corners": CORNERS, "amp": ["0.85"], "heavy": "0", "iload": ["5u", "20u", "50u"]},
    {"corners": ["tt"],  "amp": ["0.85"], "heavy": "1", "iload": ["0"]},
    {"corners": ["tt"],  "amp": ["1.3", "2.0"], "heavy": "1", "iload": ["0", "1m"]},
]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def spice_number(text):
    """Value of a SPICE number such as 0.25m, 50u or 1.0."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2)] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def folder_point(name):
    """Corner, amp, heavy and load of a run folder such as tt_amp_0.85_heavy_1.0_iload_1m."""
    match = re.fullmatch(r"(?P<corner>.+?)_amp_(?P<amp>[^_]+)_heavy_(?P<heavy>[^_]+)_iload_(?P<iload>[^_]+)", name)
    if not match:
        raise ValueError(f"run folder not understood: {name}")
    heavy = spice_number(match.group("heavy"))
    if heavy not in (0.0, 1.0):
        raise ValueError(f"heavy must be 0 or 1 in {name}")
    return {
        "corner": match.group("corner"),
        "range": "heavy" if heavy == 1.0 else "light",
        "amp": spice_number(match.group("amp")),
        "load_a": spice_number(match.group("iload")),
    }


def log_figures(text):
    """Figures of one run's log, or the reason that there are none.

    Returns (figures, status). The deck echoes each figure once as
    "name = value"; an "error:" line voids the run whatever else it printed.
    """
    errors = [line.strip() for line in text.splitlines() if line.strip().startswith("error:")]
    if errors:
        return {}, errors[0]

    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            try:
                figures[FIGURES[match.group(1)]] = float(match.group(2))
            except ValueError:
                return {}, f"error: unreadable {match.group(1)} value {match.group(2)!r}"

    missing = [name for name in FIGURES.values() if name not in figures]
    if missing:
        return {}, "error: no figure for " + ", ".join(missing)
    return figures, "ok"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command(group):
    words = ["signoff", "sim", CONFIG, "points", "--corner", ",".join(group["corners"]),
             "--at", "amp=" + ",".join(group["amp"]), "--at", "heavy=" + group["heavy"],
             "--at", "iload=" + ",".join(group["iload"]), "-j", "2"]
    return words


def expected_points(group):
    points = []
    for corner in group["corners"]:
        for amp in group["amp"]:
            for iload in group["iload"]:
                points.append({
                    "corner": corner,
                    "range": "heavy" if group["heavy"] == "1" else "light",
                    "amp": spice_number(amp),
                    "load_a": spice_number(iload),
                })
    return points


def collect(group, runs=RUNS):
    """Rows of one group from its run folders, one for every expected point."""
    found = {}
    if runs.is_dir():
        for folder in sorted(runs.iterdir()):
            point = folder_point(folder.name)
            log = folder / "run.log"
            if log.is_file():
                figures, status = log_figures(log.read_text(errors="replace"))
            else:
                figures, status = {}, "error: no run log"
            found[key(point)] = {**point, **figures, "status": status}

    rows = []
    for point in expected_points(group):
        rows.append(found.get(key(point), {**point, "status": "error: no run folder"}))
    return rows


def key(point):
    return (point["corner"], point["range"], round(point["amp"], 6), round(point["load_a"], 12))


def write_table(rows, commands, revision, path=OUTPUT):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by scripts/transistor_points.py (make points); do not edit.\n")
        handle.write(f"# run: signoff sim {CONFIG} points, commit {revision}, "
                     "extracted doubler core (fingers merged), other blocks schematic\n")
        for words in commands:
            handle.write("# command: " + " ".join(words) + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: format_value(row.get(name, "")) for name in COLUMNS})


def format_value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "scripts/sweeps.toml"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


def main():
    rows, commands = [], []
    for group in GROUPS:
        words = command(group)
        commands.append(words)
        print(" ".join(words), flush=True)
        subprocess.run(words, cwd=ROOT, check=False)
        rows.extend(collect(group))

    write_table(rows, commands, revision())
    misses = [row for row in rows if row["status"] != "ok"]
    for row in misses:
        print(f"miss: {row['corner']} {row['range']} amp {row['amp']:g} V load {row['load_a']:g} A: {row['status']}")
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(rows) - len(misses)} of {len(rows)} points measured")
    if len(misses) == len(rows):
        sys.exit("error: no point was measured")


if __name__ == "__main__":
    main()
