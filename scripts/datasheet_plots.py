#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Datasheet plots from the sweep tables
# ==============================================================================

"""Draws the datasheet's plots into doc/plots/ from the tables in doc/sweeps/,
and records the POR's mismatch samples from a signoff sim run.

    python3 scripts/datasheet_plots.py efficiency vout por   from committed tables
    python3 scripts/datasheet_plots.py por-collect           after the POR mismatch run
    python3 scripts/datasheet_plots.py startup               after the startup_wave run

Each plot names, in its footer, the run behind every data set and whether it
comes from the model, the schematic or the extracted core. A table that a plot
needs and that is missing or unreadable stops the script with an error.
"""

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "doc" / "sweeps"
PLOTS = ROOT / "doc" / "plots"
POINTS_CSV = SWEEPS / "transistor_points.csv"
MODEL_CSV = SWEEPS / "model_sweep.csv"
POR_CSV = SWEEPS / "por_mismatch.csv"
POR_VALUES = ROOT / "build" / "signoff" / "gratwin.sim.por" / "spec" / "values.csv"
WAVE_RUNS = ROOT / "build" / "signoff" / "sweeps.sim.startup_wave" / "spec" / "startup_wave"

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
AMP_COLOURS = {0.85: "tab:green", 1.3: "tab:orange", 2.0: "tab:purple"}

# Points at 1.3 and 2.0 V per side coincide within a millivolt, so one is drawn hollow
AMP_STYLES = {0.85: {"markersize": 4}, 1.3: {"markersize": 7, "fillstyle": "none"}, 2.0: {"markersize": 3}}

POR_SAMPLES = 30
POR_COMMAND = ("signoff sim signoff/gratwin.toml por --corner tt,ss_cold,ff_hot "
               f"--samples {POR_SAMPLES} -j 2")
RELEASE_WINDOW = (1.29, 1.41)
RST_THRESHOLD = 0.6
VOUT_BAND = (1.16, 1.24)
SPECIFICATION = {"heavy": (60, "1 mA"), "light": (55, "50 uA")}

TABLE_COLUMNS = ["corner", "range", "amp", "load_a", "vrect_v", "vout_v", "efficiency_pct"]
FIGURE_COLUMNS = ["vrect_v", "vout_v", "efficiency_pct"]


class InputError(Exception):
    """A table or waveform that a plot needs is missing or unreadable."""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Comment lines and rows of a CSV with '#' comments above its header."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body:
        raise InputError(f"{path} has no header")

    reader = csv.DictReader(body)
    absent = [name for name in columns if name not in (reader.fieldnames or [])]
    if absent:
        raise InputError(f"{path} lacks the column(s) {', '.join(absent)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise InputError(f"{path}, data line {number}: wrong number of fields")
        rows.append(row)
    if not rows:
        raise InputError(f"{path} has no rows")
    return comments, rows


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not a finite number")
    return value


def run_name(comments, default):
    for line in comments:
        if line.lower().startswith("run:"):
            return line[4:].strip()
    return default


def operating_points(path, with_status):
    """Rows of a points table with numbers parsed; rows not measured are dropped.

    The transistor table carries a status column, and only its "ok" rows hold
    figures. The model table has no status, so every row must be complete.
    """
    columns = TABLE_COLUMNS + (["status"] if with_status else [])
    comments, rows = read_table(path, columns)
    points, failed = [], []
    for index, row in enumerate(rows, start=1):
        where = f"{path}, row {index}"
        if row["range"] not in ("heavy", "light"):
            raise InputError(f"{where}: range {row['range']!r} is neither heavy nor light")
        if row["corner"] == "":
            raise InputError(f"{where}: no corner")
        point = {"corner": row["corner"], "range": row["range"],
                 "amp": number(row["amp"], where), "load_a": number(row["load_a"], where)}
        if with_status and row["status"] != "ok":
            failed.append({**point, "status": row["status"]})
            continue
        for name in FIGURE_COLUMNS:
            point[name] = number(row[name], where)
        points.append(point)
    if not points:
        raise InputError(f"{path} holds no measured point")
    return comments, points, failed


def select(points, **conditions):
    """Points whose fields match, numbers within 1e-6 relative."""
    chosen = []
    for point in points:
        for name, wanted in conditions.items():
            value = point[name]
            if isinstance(wanted, float):
                if not math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-12):
                    break
            elif value != wanted:
                break
        else:
            chosen.append(point)
    return sorted(chosen, key=lambda point: (point["load_a"], point["amp"]))


def load_tables():
    comments, points, failed = operating_points(POINTS_CSV, with_status=True)
    transistors = {"points": points, "failed": failed,
                   "run": run_name(comments, "scripts/transistor_points.py")}
    model = None
    if MODEL_CSV.is_file():
        comments, points, _ = operating_points(MODEL_CSV, with_status=False)
        model = {"points": points, "run": run_name(comments, "scripts/model_sweep.py")}
    return transistors, model


def footer(figure, lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, ha="left", va="bottom", color="0.25")


def source_lines(transistors, model, marker_word="markers"):
    lines = [f"Transistors ({marker_word}): {transistors['run']}"]
    if transistors["failed"]:
        lines.append(f"{len(transistors['failed'])} transistor point(s) gave no figure and are listed "
                     "in doc/sweeps/transistor_points.csv")
    if model:
        lines.append(f"Model (lines): {model['run']}")
    else:
        lines.append("Model: doc/sweeps/model_sweep.csv not present, no model curves drawn")
    return lines


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# ------------------------------------------------------------------------------
# Efficiency and VRECT against load
# ------------------------------------------------------------------------------

def plot_efficiency():
    transistors, model = load_tables()
    figure, axes = plt.subplots(2, 2, figsize=(6, 4), sharex="col")
    scales = {"heavy": (1e3, "load (mA)"), "light": (1e6, "load (uA)")}

    for column, span in enumerate(["heavy", "light"]):
        scale, label = scales[span]
        limit = max(point["load_a"] for point in transistors["points"] if point["range"] == span)
        for corner in CORNERS:
            measured = select(transistors["points"], corner=corner, range=span, amp=0.85)
            for row, name in enumerate(["efficiency_pct", "vrect_v"]):
                axes[row][column].plot([point["load_a"]*scale for point in measured],
                                       [point[name] for point in measured],
                                       linestyle="none", marker=MARKERS[corner], markersize=4,
                                       color=COLOURS[corner], label=corner if row == 0 else None)
                if model:
                    curve = [point for point in select(model["points"], corner=corner, range=span, amp=0.85)
                             if point["load_a"] <= 1.05*limit]
                    axes[row][column].plot([point["load_a"]*scale for point in curve],
                                           [point[name] for point in curve],
                                           color=COLOURS[corner], linewidth=1)
        floor, full = SPECIFICATION[span]
        axes[0][column].axhline(floor, color="0.5", linewidth=0.6, linestyle=":")
        axes[0][column].text(0.02, floor + 0.5, f"specification at {full}: {floor} %", fontsize=5.5,
                             va="bottom", transform=axes[0][column].get_yaxis_transform())
        axes[0][column].set_title(f"{span} range, 0.85 V per side", fontsize=8)
        axes[1][column].set_xlabel(label, fontsize=7)
    axes[0][0].set_ylabel("efficiency (%)", fontsize=7)
    axes[1][0].set_ylabel("VRECT (V)", fontsize=7)
    for axis in axes.flat:
        axis.tick_params(labelsize=6)
        axis.grid(True, linewidth=0.3)
    axes[0][1].legend(fontsize=6, loc="lower right")

    footer(figure, source_lines(transistors, model))
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    save(figure, "efficiency_vrect.png")


# ------------------------------------------------------------------------------
# VOUT against load and field
# ------------------------------------------------------------------------------

def plot_vout():
    transistors, model = load_tables()
    heavy = [point for point in transistors["points"] if point["range"] == "heavy"]
    figure, (by_load, by_field) = plt.subplots(1, 2, figsize=(6, 4))

    for axis in (by_load, by_field):
        axis.axhspan(*VOUT_BAND, color="0.9", zorder=0)
    by_load.text(0.98, VOUT_BAND[0] + 0.002, "1.2 V \u00b1 40 mV", fontsize=6, ha="right", va="bottom",
                 transform=by_load.get_yaxis_transform())

    amps = sorted({point["amp"] for point in heavy})
    for amp in amps:
        colour = AMP_COLOURS.get(round(amp, 2), "0.4")
        for corner in CORNERS:
            measured = select(heavy, corner=corner, amp=amp)
            if measured:
                by_load.plot([point["load_a"]*1e3 for point in measured], [point["vout_v"] for point in measured],
                             linestyle="none", marker=MARKERS[corner], color=colour, label=f"{amp:g} V, {corner}",
                             **AMP_STYLES.get(round(amp, 2), {"markersize": 4}))
        if model:
            curve = select(model["points"], corner="tt", range="heavy", amp=amp)
            curve = [point for point in curve if point["load_a"] <= 1.05e-3]
            by_load.plot([point["load_a"]*1e3 for point in curve], [point["vout_v"] for point in curve],
                         color=colour, linewidth=1)

    for load, style in ((0.0, "o"), (1e-3, "s")):
        measured = sorted(select(heavy, corner="tt", load_a=load), key=lambda point: point["amp"])
        by_field.plot([point["amp"] for point in measured], [point["vout_v"] for point in measured],
                      linestyle="none", marker=style, markersize=4, color="black",
                      label=f"{load*1e3:g} mA, tt")
        if model:
            curve = sorted(select(model["points"], corner="tt", range="heavy", load_a=load),
                           key=lambda point: point["amp"])
            by_field.plot([point["amp"] for point in curve], [point["vout_v"] for point in curve],
                          color="black", linewidth=1, linestyle="-" if load == 0 else "--")

    by_load.set_title("heavy range, against load", fontsize=8)
    by_load.set_xlabel("load (mA)", fontsize=7)
    by_load.set_ylabel("VOUT (V)", fontsize=7)
    by_field.set_title("heavy range, against field", fontsize=8)
    by_field.set_xlabel("open-circuit amplitude per side (V)", fontsize=7)
    values = [point["vout_v"] for point in heavy]
    for axis in (by_load, by_field):
        axis.set_ylim(min(VOUT_BAND[0] - 0.01, min(values) - 0.01), max(VOUT_BAND[1] + 0.02, max(values) + 0.02))
        axis.tick_params(labelsize=6)
        axis.grid(True, linewidth=0.3)
    by_load.legend(fontsize=5.5, loc="upper center", ncol=3)
    by_field.legend(fontsize=5.5, loc="upper center", ncol=2)

    footer(figure, source_lines(transistors, model))
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    save(figure, "vout.png")


# ------------------------------------------------------------------------------
# POR thresholds under mismatch
# ------------------------------------------------------------------------------

def mismatch_samples(rows, corners=CORNERS, samples=POR_SAMPLES):
    """Release, hysteresis and assert points of every expected POR sample.

    signoff's values.csv lists a figure once for each time the deck printed it
    (the measure's own line and the echo), so repeats of one sample must agree
    to within the echo's rounding. A sample without both figures is kept with
    its status.
    """
    names = {"por_release": "release_v", "por_hysteresis": "hysteresis_v"}
    found = {}
    for index, row in enumerate(rows, start=1):
        if row.get("row") not in names:
            continue
        match = re.fullmatch(r"(\S+) sample (\d+)", (row.get("where") or "").strip())
        if not match:
            raise InputError(f"values row {index}: where {row.get('where')!r} is not 'CORNER sample N'")
        value = number(row.get("value"), f"values row {index}")
        sample = found.setdefault((match.group(1), int(match.group(2))), {})
        name = names[row["row"]]
        if name in sample and abs(sample[name] - value) > 5e-5:
            raise InputError(f"values row {index}: {name} {value} disagrees with {sample[name]} "
                             f"for {match.group(1)} sample {match.group(2)}")
        sample.setdefault(name, value)
    if not found:
        raise InputError("no POR figures among the values")

    records = []
    for corner in corners:
        for index in range(1, samples + 1):
            sample = found.get((corner, index), {})
            record = {"corner": corner, "sample": index}
            if "release_v" in sample and "hysteresis_v" in sample:
                record.update(release_v=sample["release_v"], hysteresis_v=sample["hysteresis_v"],
                              assert_v=sample["release_v"] - sample["hysteresis_v"], status="ok")
            else:
                record["status"] = "error: no figure"
            records.append(record)
    return records


def least_release_margin(records, window=RELEASE_WINDOW):
    """The measured sample whose release lies nearest an edge of the window, and that margin.

    A release outside the window gives a negative margin.
    """
    measured = [record for record in records if record["status"] == "ok"]
    if not measured:
        raise InputError("no measured POR sample")
    margins = [(min(record["release_v"] - window[0], window[1] - record["release_v"]), record)
               for record in measured]
    margin, record = min(margins, key=lambda pair: pair[0])
    return record, margin


def collect_por():
    output = POR_CSV
    _, rows = read_table(POR_VALUES, ["row", "where", "value"])
    records = mismatch_samples(rows)
    output.parent.mkdir(parents=True, exist_ok=True)
    columns = ["corner", "sample", "release_v", "hysteresis_v", "assert_v", "status"]
    with open(output, "w", newline="") as handle:
        handle.write("# Generated by scripts/datasheet_plots.py por-collect (make por); do not edit.\n")
        handle.write(f"# run: {POR_COMMAND}, commit {revision()}, schematic\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for record in records:
            writer.writerow({name: (f"{record[name]:.6f}" if isinstance(record.get(name), float)
                                    else record.get(name, "")) for name in columns})
    missing = sum(record["status"] != "ok" for record in records)
    print(f"wrote {output.relative_to(ROOT)}: {len(records) - missing} of {len(records)} samples measured")


def read_por(path=None):
    path = path or POR_CSV
    comments, rows = read_table(path, ["corner", "sample", "release_v", "hysteresis_v", "assert_v", "status"])
    records = []
    for index, row in enumerate(rows, start=1):
        where = f"{path}, row {index}"
        record = {"corner": row["corner"], "sample": int(number(row["sample"], where)), "status": row["status"]}
        if row["status"] == "ok":
            for name in ("release_v", "hysteresis_v", "assert_v"):
                record[name] = number(row[name], where)
            if abs(record["release_v"] - record["hysteresis_v"] - record["assert_v"]) > 2e-6:
                raise InputError(f"{where}: assert is not release less hysteresis")
        records.append(record)
    return run_name(comments, "scripts/datasheet_plots.py por-collect"), records


def plot_por():
    run, records = read_por()
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.axhspan(*RELEASE_WINDOW, color="0.9", zorder=0)
    axis.text(0.5, RELEASE_WINDOW[1] - 0.005, "release window of the specification, 1.29 to 1.41 V",
              fontsize=6, ha="center", va="top", transform=axis.get_yaxis_transform())

    ticks = []
    for position, corner in enumerate(CORNERS):
        chosen = [record for record in records if record["corner"] == corner and record["status"] == "ok"]
        offset = position*(POR_SAMPLES + 6)
        ticks.append(offset + POR_SAMPLES/2)
        axis.plot([offset + record["sample"] for record in chosen], [record["release_v"] for record in chosen],
                  linestyle="none", marker="^", markersize=3, color=COLOURS[corner])
        axis.plot([offset + record["sample"] for record in chosen], [record["assert_v"] for record in chosen],
                  linestyle="none", marker="v", markersize=3, color=COLOURS[corner], fillstyle="none")
        if chosen:
            hysteresis = [record["hysteresis_v"]*1e3 for record in chosen]
            axis.text(offset + POR_SAMPLES/2, 1.245, f"hysteresis\n{min(hysteresis):.1f} to {max(hysteresis):.1f} mV\n"
                      "(specification 50 to 150 mV)",
                      fontsize=6, ha="center", va="center")

    axis.plot([], [], linestyle="none", marker="^", color="0.3", label="release (VRECT rising)")
    axis.plot([], [], linestyle="none", marker="v", color="0.3", fillstyle="none", label="assert (VRECT falling)")
    axis.legend(fontsize=6, loc="lower right")
    axis.set_xlim(-3, len(CORNERS)*(POR_SAMPLES + 6) - 2)
    axis.set_xticks(ticks)
    axis.set_xticklabels([f"{corner}, samples 1 to {POR_SAMPLES}" for corner in CORNERS], fontsize=6)
    axis.set_ylabel("VRECT (V)", fontsize=7)
    axis.set_ylim(1.10, 1.45)
    axis.tick_params(labelsize=6)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.set_title("POR thresholds under mismatch", fontsize=8)

    record, margin = least_release_margin(records)
    missing = sum(record["status"] != "ok" for record in records)
    lines = [f"Schematic: {run}",
             f"Least release margin {margin*1e3:.1f} mV ({record['corner']} sample {record['sample']}); "
             f"{missing} sample(s) without a figure"]
    footer(figure, lines)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "por_mismatch.png")


# ------------------------------------------------------------------------------
# Start-up waveform
# ------------------------------------------------------------------------------

def read_waveform(path, names=("v(vrect)", "v(vout)", "v(rst_n)")):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    wanted = ["time", *names]
    absent = [name for name in wanted if name not in header]
    if absent:
        raise InputError(f"{path} lacks {', '.join(absent)}")
    columns = {name: [] for name in wanted}
    for number_, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise InputError(f"{path}, line {number_}: {len(fields)} fields against {len(header)}")
        for name in wanted:
            columns[name].append(number(fields[header.index(name)], f"{path}, line {number_}"))
    if len(columns["time"]) < 2:
        raise InputError(f"{path} holds fewer than two samples")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise InputError(f"{path}: time does not rise")
    return columns


def first_rise(time, values, threshold):
    """Time of the first rising crossing of threshold, linearly interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            fraction = (threshold - values[index - 1])/(values[index] - values[index - 1])
            return time[index - 1] + fraction*(time[index] - time[index - 1])
    raise InputError(f"the signal never rises through {threshold} V")


def waveform_file(runs=None):
    runs = runs or WAVE_RUNS
    folders = sorted(runs.glob("*")) if runs.is_dir() else []
    if len(folders) != 1:
        raise InputError(f"expected one run folder under {runs}, found {len(folders)}")
    return folders[0] / "startup_wave.txt"


def plot_startup():
    wave = read_waveform(waveform_file())
    time = [value*1e6 for value in wave["time"]]
    release = first_rise(time, wave["v(rst_n)"], RST_THRESHOLD)

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(time, wave["v(vrect)"], color="tab:blue", linewidth=0.6, label="VRECT")
    axis.plot(time, wave["v(vout)"], color="tab:green", linewidth=0.8, label="VOUT")
    axis.plot(time, wave["v(rst_n)"], color="tab:red", linewidth=0.8, label="RST_N")
    axis.axvline(release, color="0.5", linewidth=0.6, linestyle="--")
    axis.text(release + 0.3, 0.3, f"reset released\nat {release:.2f} us", fontsize=6)
    axis.set_xlabel("time from field-on (us)", fontsize=7)
    axis.set_ylabel("V", fontsize=7)
    axis.set_title("Start-up, 0.85 V per side, light range, no load, tt", fontsize=8)
    axis.tick_params(labelsize=6)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="lower right")

    footer(figure, [f"Extracted doubler core (fingers merged), other blocks schematic: "
                    f"signoff sim scripts/sweeps.toml startup_wave --corner tt, commit {revision()}"])
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "startup_wave.png")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "scripts/sweeps.toml"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


ACTIONS = {
    "efficiency": plot_efficiency,
    "vout": plot_vout,
    "por": plot_por,
    "por-collect": collect_por,
    "startup": plot_startup,
}


def main(arguments):
    unknown = [name for name in arguments if name not in ACTIONS]
    if not arguments or unknown:
        sys.exit(f"usage: datasheet_plots.py {{{','.join(ACTIONS)}}} ...")
    for name in arguments:
        try:
            ACTIONS[name]()
        except InputError as error:
            sys.exit(f"error: {name}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
