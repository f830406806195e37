#!/usr/bin/env python3
# ==============================================================================
# model_sweep.py  Averaged model over load and field, every corner
# ==============================================================================

import csv
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench as bench  # noqa: E402
import model_params as mp  # noqa: E402

CONFIG = "signoff/gratwin.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
AMPS = (0.85, 1.0, 1.3, 1.6, 2.0)
LOADS = {"heavy": (0.0, 0.1e-3, 0.25e-3, 0.5e-3, 0.75e-3, 1e-3),
         "light": (0.0, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6)}
PREFIX = {"heavy": "", "light": "light_"}
COLUMNS = ("corner", "range", "amp", "load_a", "vrect_v", "vout_v", "efficiency_pct")

OUT_DIR = bench.ROOT / "doc" / "sweeps"
SWEEP_CSV = OUT_DIR / "model_sweep.csv"
ERROR_CSV = OUT_DIR / "model_error.csv"
TRANSISTOR_CSV = OUT_DIR / "transistor_points.csv"

# The heavy range's mode parameters are those of its form, latched or not.
PARAM_NAMES = ("vref", "nonlatching", "latched", "released", "rsc", "gin", "vpk", "rpk", "gpk",
               "light_latched", "light_released", "light_vpk", "light_rpk", "light_gpk",
               "gclamp", "vclamp", "nclamp", "kcoil", "coil_duty",
               "voffset", "rout", "vdropout", "rdropout", "iq", "gq")
FORM_NAMES = ("rsc", "gin", "vpk", "rpk", "gpk")


# ------------------------------------------------------------------------------
# Parameters from the model bench
# ------------------------------------------------------------------------------

def corner_params(corner):
    """Runs the model bench at a corner and reads its param_ figures from
    the command's log."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner]
    result = subprocess.run(command, cwd=bench.ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    match = re.search(r"runs in (\S+)", output)
    if result.returncode != 0 or not match:
        raise mp.FitError(f"{' '.join(command)} failed:\n{output}")
    log = bench.ROOT / match.group(1) / "model" / corner / "command.log"
    if not log.is_file():
        raise mp.FitError(f"no command log at {log}")
    required = [f"param_{name}" for name in PARAM_NAMES if name not in FORM_NAMES]
    figures = mp.parse_figures(log.read_text(), required)
    params = {name[len("param_"):]: value for name, value in figures.items()
              if name.startswith("param_")}
    return params, figures


# ------------------------------------------------------------------------------
# Model points
# ------------------------------------------------------------------------------

def model_point(params, range_name, amp, load, work):
    deck = bench.model_deck(params, amp, load, bench.OSDI, PREFIX[range_name])
    output = bench.run_spice("sweep", deck, work)
    figures = mp.parse_figures(output, ("vrect", "vout", "irect", "pin"))
    return dict(vrect_v=figures["vrect"], vout_v=figures["vout"],
                efficiency_pct=mp.efficiency_pct(figures["vrect"], figures["irect"], figures["pin"]))


def write_csv(path, header, columns, rows, failures):
    with path.open("w", newline="") as handle:
        handle.write(header)
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
        for failure in failures:
            handle.write(f"# failed: {failure}\n")


def main():
    if not bench.OSDI.is_file():
        print("error: build/model/gratwin.osdi is missing, run make model")
        return 1
    OUT_DIR.mkdir(parents=True, exist_ok=True)

    params_by_corner, failures = {}, []
    for corner in CORNERS:
        try:
            params_by_corner[corner], figures = corner_params(corner)
            print(f"{corner}: error_points = {figures.get('error_points', 'missing')}")
        except mp.FitError as error:
            failures.append(f"{corner}: model bench: {error}".replace("\n", " "))
            print(f"error: {corner}: {error}")

    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(scratch)
        (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        for corner, params in params_by_corner.items():
            for range_name, loads in LOADS.items():
                for amp in AMPS:
                    for load in loads:
                        key = dict(corner=corner, range=range_name, amp=amp, load_a=load)
                        try:
                            rows.append(dict(key, **model_point(params, range_name, amp, load, work)))
                        except mp.FitError as error:
                            failures.append(f"{corner} {range_name} amp={amp} load={load}: {error}")
                            rows.append(dict(key, vrect_v="", vout_v="", efficiency_pct=""))

        commands = ", ".join(f"signoff sim {CONFIG} model --corner {corner}" for corner in CORNERS)
        header = (f"# Generated by scripts/model_sweep.py (make sweeps) from the averaged model, "
                  f"with parameters from {commands}\n")
        for corner, params in params_by_corner.items():
            values = " ".join(f"{name}={params[name]:.6g}" for name in PARAM_NAMES if name in params)
            header += f"# {corner} parameters: {values}\n"
        write_csv(SWEEP_CSV, header, COLUMNS, rows, failures)
        print(f"wrote {SWEEP_CSV.relative_to(bench.ROOT)}: {len(rows)} points, {len(failures)} failed")

        # model error at the transistor points, where they exist
        if TRANSISTOR_CSV.is_file():
            error_rows, error_failures = [], []
            with TRANSISTOR_CSV.open() as handle:
                lines = [line for line in handle if not line.startswith("#")]
            for point in csv.DictReader(lines):
                corner, range_name = point["corner"], point["range"]
                key = dict(corner=corner, range=range_name, amp=point["amp"], load_a=point["load_a"])
                try:
                    if corner not in params_by_corner:
                        raise mp.FitError(f"no model parameters at {corner}")
                    model = model_point(params_by_corner[corner], range_name, float(point["amp"]),
                                        float(point["load_a"]), work)
                    vrect_t = float(point["vrect_v"])
                    efficiency_t = float(point["efficiency_pct"])
                    error_rows.append(dict(
                        key, vrect_transistor_v=vrect_t, vrect_model_v=model["vrect_v"],
                        efficiency_transistor_pct=efficiency_t,
                        efficiency_model_pct=model["efficiency_pct"],
                        error_points=abs(model["efficiency_pct"] - efficiency_t)))
                except (mp.FitError, ValueError, KeyError) as error:
                    error_failures.append(f"{corner} {range_name} amp={point.get('amp')} "
                                          f"load={point.get('load_a')}: {error}")
            columns = ("corner", "range", "amp", "load_a", "vrect_transistor_v", "vrect_model_v",
                       "efficiency_transistor_pct", "efficiency_model_pct", "error_points")
            write_csv(ERROR_CSV, header.replace("from the averaged model",
                                                "from the averaged model against "
                                                "doc/sweeps/transistor_points.csv"),
                      columns, error_rows, error_failures)
            print(f"wrote {ERROR_CSV.relative_to(bench.ROOT)}: {len(error_rows)} points, "
                  f"{len(error_failures)} failed")
        else:
            print(f"{TRANSISTOR_CSV.relative_to(bench.ROOT)} is not there, so no model error was written")

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
