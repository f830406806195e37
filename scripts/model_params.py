# ==============================================================================
# model_params.py  Block-run figures to averaged model parameters
# ==============================================================================

import math
import re

import numpy as np

# ------------------------------------------------------------------------------
# Source network
# ------------------------------------------------------------------------------

SOURCE_OHM = 16.0
COIL_LOSS_OHM = 4.26
RELEASED_RATIO = 4 / math.pi


class FitError(ValueError):
    pass


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise FitError(f"{name} is not finite: {value!r}")
    return number


def source_equivalent(amp):
    """DC equivalent of both tuned sources driving a latched bridge.

    The coil ends carry a square wave of amplitude Vt, whose fundamental is
    4 Vt/pi. The loop current I1 = (2 amp - 4 Vt/pi)/R (R both sides in
    series) rectifies to 2 I1/pi, so the bridge sees (pi/2) amp behind
    (pi^2/8) R."""
    amp = _finite("amp", amp)
    if amp <= 0:
        raise FitError(f"amplitude must be positive, got {amp}")
    loop_ohm = 2 * (SOURCE_OHM + COIL_LOSS_OHM)
    return math.pi / 2 * amp, math.pi ** 2 / 8 * loop_ohm


def terminal_from_power(pin, amp):
    """Square-wave amplitude and DC input current that draw pin from the
    source equivalent; the high root, where the source is lightly loaded."""
    pin = _finite("pin", pin)
    emf, resistance = source_equivalent(amp)
    if pin < 0:
        raise FitError(f"input power is negative: {pin}")
    discriminant = emf ** 2 - 4 * resistance * pin
    if discriminant < 0:
        raise FitError(f"{pin} W is more than the source can deliver at {amp} V")
    vin = (emf + math.sqrt(discriminant)) / 2
    return vin, pin / vin


def _point(point):
    try:
        irect, vrect, pin, amp = (point[key] for key in ("irect", "vrect", "pin", "amp"))
    except (KeyError, TypeError):
        raise FitError(f"a load point needs irect, vrect, pin and amp: {point!r}") from None
    irect = _finite("irect", irect)
    vrect = _finite("vrect", vrect)
    if vrect <= 0:
        raise FitError(f"VRECT is not positive: {vrect}")
    vin, iin = terminal_from_power(pin, amp)
    return irect, vrect, vin, iin


# ------------------------------------------------------------------------------
# Doubler
# ------------------------------------------------------------------------------

def latched_params(points):
    """R_SC and input loss conductance from latched load points.

    Each point gives VRECT = Vin - rsc I and Iin = I + gin Vin. rsc is the
    least-squares slope through the origin, gin the mean."""
    if len(points) < 2:
        raise FitError("the latched fit needs at least two load points")
    rows = [_point(point) for point in points]
    currents = np.array([row[0] for row in rows])
    if np.any(currents <= 0):
        raise FitError("every latched point needs a positive load current")
    if np.ptp(currents) <= 0.1 * currents.max():
        raise FitError("the latched points must differ in load current")
    drops = np.array([row[2] - row[1] for row in rows])
    losses = np.array([(row[3] - row[0]) / row[2] for row in rows])
    rsc = float(np.dot(drops, currents) / np.dot(currents, currents))
    gin = float(losses.mean())
    if rsc <= 0:
        raise FitError(f"R_SC came out non-positive: {rsc}")
    if gin < 0:
        raise FitError(f"input loss conductance came out negative: {gin}")
    return {"rsc": rsc, "gin": gin}


def released_params(no_load, loaded):
    """Threshold drop, resistance and input loss of the released mode.

    VRECT = (4/pi) Vin - vpk - rpk I and Iin = (4/pi) I + gpk Vin. The two
    points give the line through vpk and rpk. gpk is the loaded point's loss,
    because the no-load loss is larger and the efficiency only matters under
    load."""
    current0, vrect0, vin0, iin0 = _point(no_load)
    current1, vrect1, vin1, iin1 = _point(loaded)
    if current1 - current0 <= 0 or current1 <= 0:
        raise FitError("the loaded released point needs more current than the no-load one")
    headroom0 = RELEASED_RATIO * vin0 - vrect0
    headroom1 = RELEASED_RATIO * vin1 - vrect1
    rpk = (headroom1 - headroom0) / (current1 - current0)
    vpk = headroom0 - rpk * current0
    gpk = (iin1 - RELEASED_RATIO * current1) / vin1
    if rpk <= 0:
        raise FitError(f"released-mode resistance came out non-positive: {rpk}")
    if gpk < 0:
        raise FitError(f"released-mode input loss came out negative: {gpk}")
    return {"vpk": float(vpk), "rpk": float(rpk), "gpk": float(gpk)}


def is_released(point):
    """A point whose VRECT lies above the square-wave amplitude that its
    input power implies cannot be latched."""
    _, vrect, vin, _ = _point(point)
    return vrect > vin


DOUBLER_KEYS = ("rsc", "gin", "vpk", "rpk", "gpk", "latched", "released")


def range_params(latched, no_load, loaded):
    """Doubler parameters of one range. The latched mode is fitted from the
    latched load points when there are any; the released mode from the
    no-load and light-load points when the no-load point is released."""
    params = {"latched": 0, "released": 0}
    if latched:
        params.update(latched_params(latched))
        params["latched"] = 1
    if is_released(no_load):
        params.update(released_params(no_load, loaded))
        params["released"] = 1
    if not (params["latched"] or params["released"]):
        raise FitError("no mode of the doubler was fitted for this range")
    return params


def bridge_form(loaded):
    """The heavy range's form from its loaded points: latched when every
    point lies under the latched bound, non-latching when every point lies
    above it. A mix is no form the model has."""
    if len(loaded) < 2:
        raise FitError("the bridge form needs at least two loaded points")
    above = [is_released(point) for point in loaded]
    if all(above):
        return "non_latching"
    if not any(above):
        return "latched"
    raise FitError("the loaded points lie on both sides of the latched bound")


def heavy_params(loaded, no_load, light):
    """Doubler parameters of the heavy range in the form its loaded points
    show. The latched form is fitted as range_params does. The non-latching
    form is the released mode, an ideal ratio with a series resistance,
    fitted through the two loaded points."""
    form = bridge_form(loaded)
    if form == "latched":
        params = range_params(latched=loaded, no_load=no_load, loaded=light)
        params["nonlatching"] = 0
        return params
    ordered = sorted(loaded, key=lambda point: _point(point)[0])
    params = {"latched": 0, "released": 1, "nonlatching": 1}
    params.update(released_params(ordered[0], ordered[-1]))
    return params


# ------------------------------------------------------------------------------
# Limiter
# ------------------------------------------------------------------------------

def softplus(x, scale):
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, x + scale * np.log1p(np.exp(-np.abs(x) / scale)),
                    scale * np.log1p(np.exp(-np.abs(x) / scale)))


def limiter_current(vrect, gclamp, vclamp, nclamp):
    return gclamp * softplus(np.asarray(vrect, dtype=float) - vclamp, nclamp)


def limiter_params(voltages, currents, onset_a=1e-6, clamp_a=(10e-3, 30e-3)):
    """Softplus fit of the limiter's DC current against VRECT.

    The straight part is a least-squares line through the points between the
    two clamp currents; nclamp then puts the onset current at the voltage
    where the sweep crosses it."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.ndim != 1 or voltages.shape != currents.shape or len(voltages) < 4:
        raise FitError("the limiter sweep needs matching voltage and current lists")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise FitError("the limiter sweep holds a value that is not finite")
    order = np.argsort(voltages)
    voltages, currents = voltages[order], currents[order]

    straight = (currents >= clamp_a[0]) & (currents <= clamp_a[1])
    if straight.sum() < 2:
        raise FitError("the limiter sweep has fewer than two points on the clamp")
    gclamp, intercept = np.polyfit(voltages[straight], currents[straight], 1)
    if gclamp <= 0:
        raise FitError(f"limiter slope came out non-positive: {gclamp}")
    vclamp = -intercept / gclamp

    # onset voltage by interpolation of log current
    above = np.nonzero(currents >= onset_a)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError("the limiter sweep does not cross the onset current")
    upper = above[0]
    lower = upper - 1
    if currents[lower] <= 0:
        raise FitError("the limiter current below onset is not positive")
    share = (math.log(onset_a) - math.log(currents[lower])) / (
        math.log(currents[upper]) - math.log(currents[lower]))
    vonset = voltages[lower] + share * (voltages[upper] - voltages[lower])
    if vonset >= vclamp:
        raise FitError("the limiter onset lies above its clamp level")

    # gclamp*n*ln(1 + exp((vonset - vclamp)/n)) = onset_a, by bisection on n
    def residual(n):
        ratio = (vonset - vclamp) / n
        log_softplus = ratio if ratio < -30 else math.log(math.log1p(math.exp(ratio)))
        return math.log(gclamp * n) + log_softplus - math.log(onset_a)

    low, high = 1e-4, 1.0
    if residual(low) > 0 or residual(high) < 0:
        raise FitError("no exponential slope puts the onset where the sweep does")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if residual(middle) > 0:
            high = middle
        else:
            low = middle
    return {"gclamp": float(gclamp), "vclamp": float(vclamp), "nclamp": float(math.sqrt(low * high))}


LIMITER_KEYS = ("gclamp", "vclamp", "nclamp", "kcoil", "coil_duty")

# A latched bridge holds each coil end high for half the period.
LATCHED_DUTY = 0.5

# A coil shunt from coil end to coil end has VRECT across it in both
# half-cycles of the latched bridge.
ACROSS_DUTY = 1.0

# Below the clamp the coil-end pair may carry at most this much more than the
# fitted ratio of the VRECT shunt's current, and the floor besides.
COIL_SPREAD = 1.5
COIL_FLOOR_A = 1e-6


def coil_params(currents, coil_currents, duty=LATCHED_DUTY, clamp_a=(10e-3, 30e-3)):
    """Ratio of the coil shunt's DC current (with the coil ends where the
    block run holds them) to the VRECT shunt's, by least squares through zero over the
    points where the VRECT shunt carries between the two clamp currents.
    Below the clamp the VRECT current also holds the fast path's 1.9 kohm,
    which the coil-end pair does not carry."""
    currents = np.asarray(currents, dtype=float)
    coil_currents = np.asarray(coil_currents, dtype=float)
    if currents.ndim != 1 or currents.shape != coil_currents.shape:
        raise FitError("the coil-end sweep needs matching current lists")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(coil_currents))):
        raise FitError("the coil-end sweep holds a value that is not finite")
    duty = _finite("duty", duty)
    if not 0 < duty <= 1:
        raise FitError(f"the coil-end duty must lie in (0, 1], got {duty}")
    window = (currents >= clamp_a[0]) & (currents <= clamp_a[1])
    if window.sum() < 2:
        raise FitError("the coil-end sweep has fewer than two points on the clamp")
    ratio = float(np.dot(coil_currents[window], currents[window])
                  / np.dot(currents[window], currents[window]))
    if ratio < 0:
        raise FitError(f"the coil-end shunts' ratio came out negative: {ratio}")

    # The model draws the coil-end current in proportion to the VRECT shunt's,
    # so a pair that conducts on its own below the clamp is outside it.
    below = currents < clamp_a[0]
    excess = coil_currents[below] - (COIL_SPREAD * ratio * currents[below] + COIL_FLOOR_A)
    if np.any(excess > 0):
        worst = int(np.argmax(excess))
        raise FitError(f"the coil-end shunts carry {coil_currents[below][worst]:.3g} A below the "
                       f"clamp, where the VRECT shunt carries {currents[below][worst]:.3g} A")
    return {"kcoil": ratio, "coil_duty": duty}


# ------------------------------------------------------------------------------
# LDO and quiescent load
# ------------------------------------------------------------------------------

def ldo_params(figures, vref, full_a=1e-3, half_a=0.5e-3, vrect_high=1.55, vrect_low=1.30,
               vrect_dropout=1.14):
    """Offset, load regulation, dropout line and quiescent current."""
    names = ("vout_noload", "vout_load", "iq_high", "iq_low",
             "vout_dropout_full", "vout_dropout_half")
    try:
        values = {name: _finite(name, figures[name]) for name in names}
    except KeyError as missing:
        raise FitError(f"support run figure missing: {missing}") from None
    vref = _finite("vref", vref)

    rout = (values["vout_noload"] - values["vout_load"]) / full_a
    dropout_full = vrect_dropout - values["vout_dropout_full"]
    dropout_half = vrect_dropout - values["vout_dropout_half"]
    rdropout = (dropout_full - dropout_half) / (full_a - half_a)
    vdropout = dropout_half - rdropout * half_a
    gq = (values["iq_high"] - values["iq_low"]) / (vrect_high - vrect_low)
    iq = values["iq_low"] + gq * (1.4 - vrect_low)
    if rout <= 0:
        raise FitError(f"LDO output resistance came out non-positive: {rout}")
    if rdropout <= 0:
        raise FitError(f"LDO dropout slope came out non-positive: {rdropout}")
    if iq <= 0:
        raise FitError(f"quiescent current came out non-positive: {iq}")
    return {"voffset": values["vout_noload"] - vref, "rout": rout, "vdropout": vdropout,
            "rdropout": rdropout, "iq": iq, "gq": gq}


# ------------------------------------------------------------------------------
# Efficiency and figures
# ------------------------------------------------------------------------------

def efficiency_pct(vrect, irect, pin):
    vrect, irect, pin = (_finite(name, value) for name, value in
                         (("vrect", vrect), ("irect", irect), ("pin", pin)))
    if pin <= 0:
        raise FitError(f"input power is not positive: {pin}")
    return 100 * vrect * irect / pin


UNSETTLED = re.compile(r"^\s*error: VRECT has not settled, drift (\S+) mV from (\S+) V\s*$",
                       re.MULTILINE)


def unsettled_start(text):
    """Drift (mV) and VRECT (V) of a core testbench run that reported an
    unsettled start, or None when it reported none."""
    matches = UNSETTLED.findall(text)
    if not matches:
        return None
    if len(matches) > 1:
        raise FitError("the run reported more than one unsettled start")
    drift, vrect = (_finite(name, value) for name, value in zip(("drift", "vrect"), matches[0]))
    if vrect <= 0:
        raise FitError(f"the unsettled run's VRECT is not positive: {vrect}")
    return drift, vrect


def parse_figures(text, required=()):
    """name = number lines of a simulator log; an error line or a missing
    or unreadable figure fails."""
    figures = {}
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"error\s*:", stripped, re.IGNORECASE):
            raise FitError(f"the run reported: {stripped}")
        if "=" not in stripped:
            continue
        name, _, value = stripped.partition("=")
        name = name.strip()
        if not name.replace("_", "").isalnum():
            continue
        fields = value.split()
        if len(fields) != 1:
            continue
        try:
            figures[name] = float(fields[0])
        except ValueError:
            raise FitError(f"figure {name} is not a number: {fields[0]!r}") from None
    for name in required:
        if name not in figures:
            raise FitError(f"figure {name} missing")
        if not math.isfinite(figures[name]):
            raise FitError(f"figure {name} is not finite")
    return figures
