#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  Averaged model against the transistors, one corner
# ==============================================================================

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_params as mp  # noqa: E402

ROOT = Path.cwd()
MODEL_DIR = ROOT / "model"
OSDI = ROOT / "build" / "model" / "gratwin.osdi"

AMP = 0.85
LOAD_A = 1e-3
PARALLEL = 2

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
# Doubler core alone at points other than the compared one (heavy, 1 mA).
# vstart is near the settled VRECT, so that 1 nF settles within the run. The
# light range's loaded point is 70 uA, what the doubler delivers with 50 uA
# on VOUT.

CORE_RUNS = {
    "heavy_half":   dict(heavy=1, iload=0.5e-3, vstart=1.27, tstop=5e-6),
    "heavy_high":   dict(heavy=1, iload=1.5e-3, vstart=1.20, tstop=5e-6),
    "heavy_noload": dict(heavy=1, iload=0.0,    vstart=1.30, tstop=5e-6),
    "heavy_light":  dict(heavy=1, iload=50e-6,  vstart=1.30, tstop=5e-6),
    "light_noload": dict(heavy=0, iload=0.0,    vstart=1.48, tstop=8e-6),
    "light_load":   dict(heavy=0, iload=70e-6,  vstart=1.37, tstop=8e-6),
}

# The fits use the doubler's own output current, so a slow drift only moves
# a point along its load line. A drift above 5 mV between the last two
# windows of 20 periods (3.4 uA into the storage) is too fast for that, and
# the run starts again from VRECT moved on by twice its drift.
DRIFT_MV = 5.0
RESTARTS = 3


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def wire_load(name):
    """The top cell's estimated wire load on a net, so that the block runs
    see the coil ends as the compared run does."""
    text = (ROOT / "circuits" / "gratwin.spice").read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not match:
        fail(f"no {name} in circuits/gratwin.spice")
    return match.group(1)


def deck(title, params, body, includes=()):
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + body


def run_spice(name, text, run_dir, unsettled_ok=False):
    """Runs one deck. With unsettled_ok the core testbench's own unsettled
    error is returned to the caller, which restarts the run."""
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir,
                            capture_output=True, text=True)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise mp.FitError(f"{name}: ngspice exited with {result.returncode}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(Error|error)\b", line)]
    expected = ("error: VRECT has not settled", "error: a measure failed, so no figure")
    if (unsettled_ok and mp.unsettled_start(result.stdout) is not None
            and all(line.strip().startswith(expected) for line in errors)):
        return result.stdout
    if errors:
        raise mp.FitError(f"{name}: ngspice reported an error (see {name}.log)")
    return result.stdout


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def set_params(text, values):
    """Rewrites a deck's own .param or let line of each name with the given
    value; a name that the deck does not set is an error."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param|let)(\s+){name}(\s*)=.*$", re.MULTILINE)
        text, count = pattern.subn(lambda m: f"{m.group(1)}{m.group(2)}{name}{m.group(3)}= {value}",
                                   text, count=1)
        if count != 1:
            raise mp.FitError(f"the deck sets no {name}")
    return text


def netlist_cells():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def bench_body(path, cells=()):
    """A bench's deck after its title line, with its includes made absolute.
    The include of a cell that $SIGNOFF_NETLIST already holds is dropped."""
    title, _, body = path.read_text().partition("\n")
    for cell in cells:
        body = re.sub(rf"^\.include\s+circuits/{re.escape(cell)}\.spice\s*\n", "", body,
                      flags=re.MULTILINE)
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m.group(1)}", body,
                  flags=re.MULTILINE)
    return title.strip(), body


def core_deck(name, run, vstart):
    """The core's own testbench at one of the block runs' points."""
    title, body = bench_body(ROOT / "benches" / "core.sp", netlist_cells())
    body = set_params(body, dict(iload=run["iload"], tstop=run["tstop"], vstart=f"{vstart:.4f}",
                                 cwire=wire_load("cw_la"), drift_max=DRIFT_MV))
    return deck(f"model bench: {name}, {title}", dict(amp=AMP, heavy=run["heavy"]), body)


def inlined(path):
    """Text of a deck with its .include lines replaced by the files they
    name, so that the deck runs from any folder."""
    return re.sub(r"^\.include\s+(\S+)[ \t]*$", lambda m: inlined(ROOT / m.group(1)),
                  path.read_text(), flags=re.MULTILINE)


def transistor_deck():
    """The heavy testbench itself, so that efficiency is measured exactly as
    it measures it."""
    title, _, body = inlined(ROOT / "benches" / "heavy.sp").partition("\n")
    return deck(f"model bench: transistors, {title.strip()}", dict(amp=AMP, heavy=1), body)


def model_cards(params, prefix=""):
    """Model cards of one range; prefix "light_" takes the light range's
    doubler parameters."""
    doubler = {key: params.get(prefix + key, 0.0) for key in mp.DOUBLER_KEYS}
    params = dict(params, **doubler)
    names = {"model_doubler": ("gratwin_doubler", mp.DOUBLER_KEYS),
             "model_limiter": ("gratwin_limiter", mp.LIMITER_KEYS),
             "model_ldo": ("gratwin_ldo", ("voffset", "rout", "vdropout", "rdropout", "iq", "gq"))}
    cards = []
    for card, (module, keys) in names.items():
        values = " ".join(f"{key}={params[key]:.6g}" for key in keys if params[key] != 0
                          or key not in ("rsc", "rpk"))
        cards.append(f".model {card} {module} {values}")
    return "\n".join(cards) + "\n"


def model_deck(params, amp, iload, osdi, prefix=""):
    emf, resistance = mp.source_equivalent(amp)
    body = (MODEL_DIR / "model_run.sp").read_text().replace("@OSDI@", str(osdi))
    lines = ["model bench: averaged model",
             f".include {MODEL_DIR / 'gratwin_model.spice'}",
             f".param vside={emf / 2:.9g} rside={resistance / 2:.9g} iload={iload:.9g}",
             f".param vref={params['vref']:.9g}"]
    return "\n".join(lines) + "\n" + model_cards(params, prefix) + body


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def run_core(name, run_dir):
    run = CORE_RUNS[name]
    vstart = run["vstart"]
    for attempt in range(RESTARTS + 1):
        output = run_spice(name, core_deck(name, run, vstart), run_dir, unsettled_ok=True)
        unsettled = mp.unsettled_start(output)
        if unsettled is None:
            core_point(output)
            return output
        drift, vrect = unsettled
        vstart = vrect + 2e-3 * drift
    raise mp.FitError(f"{name}: VRECT has not settled, drift {drift:.2f} mV "
                      f"after {RESTARTS} restarts")


def core_point(output):
    """The core testbench's figures as a load point, in amperes and watts."""
    figures = mp.parse_figures(output, ("vrect", "irect_ua", "pin_uw", "drift_mv"))
    return dict(irect=1e-6 * figures["irect_ua"], vrect=figures["vrect"],
                pin=1e-6 * figures["pin_uw"], amp=AMP)


def limiter_sweep(output):
    """VRECT, the VRECT shunt's current and the coil-end pair's current of
    each point of the limiter's sweep."""
    voltages, currents, coil_currents = [], [], []
    for line in output.splitlines():
        fields = line.split()
        if fields[:2] != ["point", "="]:
            continue
        if len(fields) != 5:
            raise mp.FitError(f"limiter sweep line not understood: {line.strip()!r}")
        try:
            voltage, current, coil = (float(field) for field in fields[2:])
        except ValueError:
            raise mp.FitError(f"limiter sweep line not understood: {line.strip()!r}") from None
        voltages.append(voltage)
        currents.append(current)
        coil_currents.append(coil)
    return voltages, currents, coil_currents


def fit(outputs, vref):
    points = {name: core_point(outputs[name]) for name in CORE_RUNS}
    params = {"vref": vref}

    # Each range gets the modes that its block runs show, and the heavy range
    # the form that its loaded runs show.
    params.update(mp.heavy_params(
        loaded=[points["heavy_half"], points["heavy_high"]],
        no_load=points["heavy_noload"], light=points["heavy_light"]))
    light = mp.range_params(latched=None, no_load=points["light_noload"],
                            loaded=points["light_load"])
    params.update({f"light_{key}": value for key, value in light.items()})

    voltages, currents, coil_currents = limiter_sweep(outputs["limiter"])
    params.update(mp.limiter_params(voltages, currents))
    params.update(mp.coil_params(currents, coil_currents, duty=mp.ACROSS_DUTY))
    params.update(mp.ldo_params(mp.parse_figures(outputs["support"]), vref))
    return params, points


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    if not OSDI.is_file():
        fail(f"{OSDI.relative_to(ROOT)} is missing, run make model")

    # one thread for each ngspice run
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    decks = {"transistor": transistor_deck()}
    decks["limiter"] = deck("model bench: limiter DC sweep", {},
                            (MODEL_DIR / "limiter_run.sp").read_text())
    decks["support"] = deck("model bench: LDO and quiescent blocks", {},
                            (MODEL_DIR / "support_run.sp").read_text())

    started = time.time()
    outputs, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run_spice, name, text, run_dir): name for name, text in decks.items()}
        futures.update({pool.submit(run_core, name, run_dir): name for name in CORE_RUNS})
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                outputs[name] = future.result()
            except mp.FitError as error:
                failures.append(str(error))
    if failures:
        for message in failures:
            print(f"error: {message}")
        sys.exit(1)

    try:
        params, points = fit(outputs, vref)
        transistor = mp.parse_figures(outputs["transistor"], ("efficiency_pct", "vrect"))
        model_output = run_spice("model", model_deck(params, AMP, LOAD_A, OSDI), run_dir)
        model = mp.parse_figures(model_output, ("vrect", "vout", "irect", "pin"))
        efficiency_model = mp.efficiency_pct(model["vrect"], model["irect"], model["pin"])
    except mp.FitError as error:
        fail(str(error))

    efficiency_transistor = transistor["efficiency_pct"]
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    for name, point in points.items():
        efficiency = (mp.efficiency_pct(point["vrect"], point["irect"], point["pin"])
                      if point["irect"] > 1e-6 else 0.0)
        print(f"block_{name}_vrect = {point['vrect']:.6g}")
        print(f"block_{name}_efficiency_pct = {efficiency:.6g}")
    print(f"vrect_model = {model['vrect']:.6g}")
    print(f"vout_model = {model['vout']:.6g}")
    print(f"vrect_transistor = {transistor['vrect']:.6g}")
    print(f"efficiency_model_pct = {efficiency_model:.6g}")
    print(f"efficiency_transistor_pct = {efficiency_transistor:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"error_points = {abs(efficiency_model - efficiency_transistor):.6g}")


if __name__ == "__main__":
    main()
