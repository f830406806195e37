#!/usr/bin/env python3
# ==============================================================================
# bridge_sweep.py  Bare doubler characterisation sweep behind the bench coil
# ==============================================================================

"""Runs the doubler of circuits/doubler.spice with resized segments behind
benches/field.inc, with the storage capacitor and a DC sink on VRECT, and
tabulates VRECT, ripple, efficiency and reverse charge per carrier period.

Every figure is measured by ngspice inside the deck; this script only writes
the variants and decks, runs them two at a time and collects the printed
figures. A point whose log lacks a figure, or that has not settled after its
restarts, is given an error and no figures, and the sweep then exits with 1.
"""

import argparse
import csv
import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "rectifier"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CARRIER = 13.56e6
FINGER = 5.0
DIFFUSION = 0.29

CORNERS = {
    "tt":      ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot":  ("ff", 85),
}

# Scale 1 of each segment, in um. These are the first-cut sizes; the
# doubler now uses light 0.4 and heavy 0.7 of them.
BASE = {"light_n": 5.0, "light_p": 40.0, "heavy_n": 140.0, "heavy_p": 960.0}

PMOS = {"hvt": "sky130_fd_pr__pfet_01v8_hvt", "svt": "sky130_fd_pr__pfet_01v8"}
MODES = {"heavy": 1, "light": 0}

FIGURES = ("vrect", "drift", "drift_before", "ripple", "pin_uw", "efficiency_pct",
           "reverse_charge_pc")

DEVICES = {
    "xnla": "light_n", "xnlb": "light_n",
    "xpla": "light_p", "xplb": "light_p",
    "xnha": "heavy_n", "xnhb": "heavy_n",
    "xpha": "heavy_p", "xphb": "heavy_p",
}


# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

def geometry(width):
    """Fingers and junction sizes for a total width, 5 um fingers."""
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"width {width} is not a positive size")
    fingers = max(1, round(width / FINGER))
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "w": width,
        "nf": fingers,
        "ad": drains * finger * DIFFUSION,
        "as": sources * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION),
        "ps": 2 * sources * (finger + DIFFUSION),
    }


def resize(line, width, model=None):
    """Rewrite one instance line with a new width and, optionally, model."""
    match = re.search(r"\bl=(\S+)", line)
    if not match:
        raise ValueError(f"no length in: {line.strip()}")
    length = float(match.group(1))
    width *= length / 0.15
    sizes = geometry(width)

    # Every size must be replaced exactly once, so that no stale area or
    # perimeter survives in the variant.
    for key, value in sizes.items():
        text = str(value) if key == "nf" else f"{value:.4g}"
        line, count = re.subn(rf"\b{key}=\S+", f"{key}={text}", line)
        if count != 1:
            raise ValueError(f"{count} values of {key} in: {line.strip()}")

    if model:
        line, count = re.subn(r"sky130_fd_pr__pfet_01v8(_hvt)?\b", model, line)
        if count != 1:
            raise ValueError(f"no standard or hvt PMOS to replace in: {line.strip()}")
    return line


def variant(source, sizes, pmos):
    """Doubler text with the segment sizes and PMOS model of one point."""
    lines = []
    found = []
    for line in source.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in DEVICES:
            model = pmos if DEVICES[name].endswith("_p") else None
            line = resize(line, sizes[DEVICES[name]], model)
            found.append(name)
        lines.append(line)
    if sorted(found) != sorted(DEVICES):
        missing = sorted(set(DEVICES) - set(found))
        repeated = sorted({name for name in found if found.count(name) > 1})
        raise ValueError(f"segment devices missing {missing} or repeated {repeated}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DECK = """bridge characterisation {label}
.lib {library} {process}
.temp {temp}
.include {doubler}
.include {root}/circuits/storage.spice
.include {root}/benches/field.inc

* field, and the top level's coil-end wire loads
xfield fa fb 0 field amp={amp} ton=0 trise=0.1u
vin_a  fa LA 0
vin_b  fb LB 0
cw_la  LA 0 1p
cw_lb  LB 0 1p

xdut   LA LB rect SEL SEL_B 0 doubler
vmeter rect VRECT 0
xstore VRECT 0 storage
iload  VRECT 0 {load}

* range select behind a gate-sized source
bsel   sel_s  0 v = '{heavy}*v(VRECT)'
bselb  selb_s 0 v = '(1-{heavy})*v(VRECT)'
rsel   sel_s  SEL   1k
rselb  selb_s SEL_B 1k

* reverse current out of VRECT into the bridge
brev   rev 0 v = 'max(-i(vmeter), 0)'

.ic v(VRECT)={start}
.save v(VRECT) v(LA) v(LB) i(vin_a) i(vmeter) v(rev)
.tran 0.05n {tstop} 0 0.05n

.control
run
let period = 1/{carrier}
let t2 = {tstop}
let t1 = t2 - 20*period
let t0 = t1 - 20*period
let tb = t0 - 20*period
let vrect_mean = -1
let vrect_early = -1
let vrect_first = -1
let vhigh = -1
let vlow = -1
let pin = 0
let qrev = -1
meas tran vrect_mean  avg v(VRECT) from=$&t1 to=$&t2
meas tran vrect_early avg v(VRECT) from=$&t0 to=$&t1
meas tran vrect_first avg v(VRECT) from=$&tb to=$&t0
meas tran vhigh       max v(VRECT) from=$&t1 to=$&t2
meas tran vlow        min v(VRECT) from=$&t1 to=$&t2
let pin_inst = (v(LA)-v(LB))*i(vin_a)
meas tran pin         avg pin_inst from=$&t1 to=$&t2
meas tran qrev        integ v(rev) from=$&t1 to=$&t2
if vrect_mean > 0 & vrect_early > 0 & vrect_first > 0 & vlow > 0 & pin > 0 & qrev >= 0
  let ripple = vhigh - vlow
  let drift = vrect_mean - vrect_early
  let drift_before = vrect_early - vrect_first
  let pout = vrect_mean*{load}
  let efficiency_pct = 100*pout/pin
  let pin_uw = pin*1e6
  let reverse_charge_pc = qrev/20*1e12
  echo "vrect = $&vrect_mean"
  echo "drift = $&drift"
  echo "drift_before = $&drift_before"
  echo "ripple = $&ripple"
  echo "pin_uw = $&pin_uw"
  echo "efficiency_pct = $&efficiency_pct"
  echo "reverse_charge_pc = $&reverse_charge_pc"
else
  echo "error: a measure failed"
end
.endc
.end
"""


def read_figures(text):
    """Figures that the deck printed, each exactly once and finite."""
    failed = re.search(r"^error:.*$", text, re.M)
    if failed:
        raise ValueError(failed.group(0))
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        if name in figures:
            raise ValueError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"unparsable value of {name}: {value}") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{name} is {value}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    return figures


def run_point(point, source, tstop, retries):
    """Simulate one point, restarting settled from its last VRECT if it drifts."""
    tag = "_".join(str(point[key]) for key in ("corner", "pmos", "heavy", "light", "mode", "load"))
    tag = re.sub(r"[^A-Za-z0-9_.]", "", tag)
    folder = WORK / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    sizes = {
        "light_n": BASE["light_n"] * point["light"],
        "light_p": BASE["light_p"] * point["light"],
        "heavy_n": BASE["heavy_n"] * point["heavy"],
        "heavy_p": BASE["heavy_p"] * point["heavy"],
    }
    pmos = PMOS[point["pmos"]]
    heavy = MODES[point["mode"]]
    process, temp = CORNERS[point["corner"]]
    doubler = folder / f"doubler_{tag}.spice"
    doubler.write_text(variant(source, sizes, pmos))
    start = point["start"]
    figures = {}
    for attempt in range(retries + 1):
        deck = folder / f"{tag}.sp"
        deck.write_text(DECK.format(
            label=tag, library=LIBRARY, process=process, temp=temp, doubler=doubler,
            root=ROOT, amp=point["amp"], load=point["load"],
            heavy=heavy, start=f"{start:.4f}",
            tstop=tstop, carrier=CARRIER))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
        (folder / f"{tag}.log").write_text(result.stdout + result.stderr)
        try:
            figures = read_figures(result.stdout)
        except ValueError as failure:
            return dict(point, error=str(failure), attempts=attempt + 1)
        if abs(figures["drift"]) < 0.003:
            break
        # Restart from the extrapolated end point. Three equally spaced window
        # means of an exponential settling give its final value (Aitken).
        late, early = figures["drift"], figures["drift_before"]
        if early != 0 and early != late and 0 < late / early < 0.95:
            start = figures["vrect"] + late * late / (early - late)
        else:
            start = figures["vrect"] + 4 * late
    else:
        return dict(point, error=f"not settled, drift {figures['drift']:.4g} V",
                    attempts=attempt + 1)
    return dict(point, **figures, attempts=attempt + 1)


# ------------------------------------------------------------------------------
# Sweep plans
# ------------------------------------------------------------------------------

def plan(name, corners, pmos_list, heavy_list, light_list):
    """Points of the heavy plan (1 mA, heavy range) or the light plan."""
    if name not in ("heavy", "light", "all"):
        raise ValueError(f"unknown plan {name}")
    for corner in corners or ():
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner}")
    for pmos in pmos_list or ():
        if pmos not in PMOS:
            raise ValueError(f"unknown PMOS {pmos}")
    points = []
    if name in ("heavy", "all"):
        for corner, pmos, heavy, light in itertools.product(
                corners or ("tt", "ss_cold"), pmos_list or ("hvt", "svt"),
                heavy_list or (0.5, 1, 2), light_list or (1,)):
            points.append(dict(corner=corner, pmos=pmos, heavy=heavy, light=light,
                               mode="heavy", load=1e-3, amp=0.85, start=1.22))
    if name in ("light", "all"):
        for corner, pmos, light, load, heavy in itertools.product(
                corners or ("tt", "ss_cold"), pmos_list or ("hvt", "svt"),
                light_list or (0.25, 0.5, 1, 2), (0, 50e-6, 80e-6), (heavy_list or (1,))[:1]):
            points.append(dict(corner=corner, pmos=pmos, heavy=heavy, light=light,
                               mode="light", load=load, amp=0.85,
                               start=1.45 if load == 0 else 1.35))
    return points


def numbers(text):
    return [float(item) for item in text.split(",")] if text else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan", help="heavy, light, all, or one point as key=value,...")
    parser.add_argument("--out", default=str(WORK / "sweep.csv"))
    parser.add_argument("--tstop", default="6u")
    parser.add_argument("--retries", type=int, default=2)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--doubler", default=str(ROOT / "circuits" / "doubler.spice"),
                        help="doubler netlist to resize")
    parser.add_argument("--corners", help="comma-separated corners")
    parser.add_argument("--pmos", help="hvt, svt or both")
    parser.add_argument("--heavy", help="heavy-segment scales, comma-separated")
    parser.add_argument("--light", help="light-segment scales, comma-separated")
    args = parser.parse_args()

    if "=" in args.plan:
        point = dict(corner="tt", pmos="hvt", heavy=1, light=1, mode="heavy",
                     load=1e-3, amp=0.85, start=1.22)
        for item in args.plan.split(","):
            key, value = item.split("=")
            if key not in point:
                parser.error(f"unknown key {key}")
            point[key] = value if key in ("corner", "pmos", "mode") else float(value)
        points = [point]
    else:
        points = plan(args.plan,
                      args.corners.split(",") if args.corners else None,
                      args.pmos.split(",") if args.pmos else None,
                      numbers(args.heavy), numbers(args.light))

    source = Path(args.doubler).read_text()
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        rows = list(pool.map(lambda p: run_point(p, source, args.tstop, args.retries), points))

    keys = ["corner", "pmos", "heavy", "light", "mode", "load", "amp", "vrect", "ripple",
            "efficiency_pct", "reverse_charge_pc", "pin_uw", "drift", "attempts", "error"]
    with open(args.out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{key}={row.get(key, '')}" for key in keys if key in row))
    return 1 if any("error" in row for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
