# ==============================================================================
# test_model_params.py  Tests of the model's parameter extraction
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_params as mp  # noqa: E402

AMP = 0.85
KPK = 4 / math.pi


# ------------------------------------------------------------------------------
# Points made from known parameters
# ------------------------------------------------------------------------------

def latched_point(current, rsc, gin, amp=AMP):
    emf, resistance = mp.source_equivalent(amp)
    vin = (emf - resistance * current) / (1 + resistance * gin)
    iin = current + gin * vin
    return dict(irect=current, vrect=vin - rsc * current, pin=vin * iin, amp=amp)


def released_point(current, vpk, rpk, gpk, amp=AMP):
    emf, resistance = mp.source_equivalent(amp)
    vin = (emf - resistance * KPK * current) / (1 + resistance * gpk)
    iin = KPK * current + gpk * vin
    return dict(irect=current, vrect=KPK * vin - vpk - rpk * current, pin=vin * iin, amp=amp)


# ------------------------------------------------------------------------------
# Source equivalent
# ------------------------------------------------------------------------------

def test_source_equivalent_values():
    emf, resistance = mp.source_equivalent(0.85)
    assert emf == pytest.approx(1.335177, abs=1e-6)
    assert resistance == pytest.approx(49.99, abs=0.01)


def test_source_equivalent_matches_fundamental_balance():
    # square wave of amplitude vt behind the tuned loop, as the docstring derives
    amp, vt = 0.85, 1.25
    loop = 2 * (16 + 4.26)
    fundamental = (2 * amp - 4 * vt / math.pi) / loop
    emf, resistance = mp.source_equivalent(amp)
    assert (emf - vt) / resistance == pytest.approx(2 * fundamental / math.pi, rel=1e-12)


def test_terminal_from_power_inverts_the_source():
    emf, resistance = mp.source_equivalent(AMP)
    vin, iin = mp.terminal_from_power(1.2 * (emf - 1.2) / resistance, AMP)
    assert vin == pytest.approx(1.2, abs=1e-9)
    assert iin == pytest.approx((emf - 1.2) / resistance, rel=1e-9)


@pytest.mark.parametrize("pin", [-1e-6, 1.0, float("nan"), "garbled", None])
def test_terminal_from_power_refuses_bad_power(pin):
    with pytest.raises(mp.FitError):
        mp.terminal_from_power(pin, AMP)


def test_source_equivalent_refuses_zero_amplitude():
    with pytest.raises(mp.FitError):
        mp.source_equivalent(0)


# ------------------------------------------------------------------------------
# Latched mode
# ------------------------------------------------------------------------------

def test_latched_fit_returns_known_values():
    points = [latched_point(0.5e-3, 40.0, 1.2e-4), latched_point(1.5e-3, 40.0, 1.2e-4)]
    params = mp.latched_params(points)
    assert params["rsc"] == pytest.approx(40.0, rel=1e-6)
    assert params["gin"] == pytest.approx(1.2e-4, rel=1e-6)


def test_latched_fit_is_independent_of_order():
    low, high = latched_point(0.5e-3, 55.0, 0.8e-4), latched_point(1.5e-3, 55.0, 0.8e-4)
    forward = mp.latched_params([low, high])
    backward = mp.latched_params([high, low])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward["rsc"] == pytest.approx(55.0, rel=1e-6)


def test_latched_fit_sees_sign_of_the_loss():
    # a point that took less input current than it delivered has no loss to fit
    point = latched_point(1e-3, 40.0, 1e-4)
    lossless = dict(point, pin=point["pin"] * 0.5)
    with pytest.raises(mp.FitError):
        mp.latched_params([lossless, dict(lossless, irect=2e-3)])


def test_latched_fit_needs_two_distinct_points():
    point = latched_point(1e-3, 40.0, 1e-4)
    with pytest.raises(mp.FitError):
        mp.latched_params([point])
    with pytest.raises(mp.FitError):
        mp.latched_params([point, dict(point)])


@pytest.mark.parametrize("broken", [{"vrect": None}, {"pin": "x"}, {"irect": float("inf")}])
def test_latched_fit_refuses_garbled_points(broken):
    good = latched_point(0.5e-3, 40.0, 1e-4)
    bad = dict(latched_point(1.5e-3, 40.0, 1e-4), **broken)
    with pytest.raises(mp.FitError):
        mp.latched_params([good, bad])


def test_latched_fit_refuses_missing_key():
    good = latched_point(0.5e-3, 40.0, 1e-4)
    bad = latched_point(1.5e-3, 40.0, 1e-4)
    del bad["pin"]
    with pytest.raises(mp.FitError):
        mp.latched_params([good, bad])


# ------------------------------------------------------------------------------
# Released mode and mode choice
# ------------------------------------------------------------------------------

def test_released_fit_returns_known_values():
    params = mp.released_params(released_point(0.0, 0.22, 1400.0, 1.7e-5),
                                released_point(50e-6, 0.22, 1400.0, 1.7e-5))
    assert params["vpk"] == pytest.approx(0.22, abs=1e-9)
    assert params["rpk"] == pytest.approx(1400.0, rel=1e-6)
    assert params["gpk"] == pytest.approx(1.7e-5, rel=1e-6)


def test_released_fit_with_leaking_no_load_point():
    params = mp.released_params(released_point(-2e-6, 0.2, 1000.0, 1e-5),
                                released_point(50e-6, 0.2, 1000.0, 1e-5))
    assert params["vpk"] == pytest.approx(0.2, abs=1e-9)
    assert params["rpk"] == pytest.approx(1000.0, rel=1e-6)


def test_released_fit_refuses_swapped_points():
    no_load = released_point(0.0, 0.22, 1400.0, 1.7e-5)
    loaded = released_point(50e-6, 0.22, 1400.0, 1.7e-5)
    with pytest.raises(mp.FitError):
        mp.released_params(loaded, no_load)


def test_mode_choice():
    latched = latched_point(0.0, 40.0, 1.8e-4)
    released = released_point(0.0, 0.22, 1400.0, 1.7e-5)
    assert not mp.is_released(latched)
    assert mp.is_released(released)


def test_range_params_picks_the_modes_that_the_runs_show():
    latched = [latched_point(0.5e-3, 40.0, 1e-4), latched_point(1.5e-3, 40.0, 1e-4)]
    heavy = mp.range_params(latched, latched_point(0.0, 40.0, 1e-4), latched_point(50e-6, 40.0, 1e-4))
    assert (heavy["latched"], heavy["released"]) == (1, 0)
    light = mp.range_params(None, released_point(0.0, 0.22, 1400.0, 1.7e-5),
                            released_point(50e-6, 0.22, 1400.0, 1.7e-5))
    assert (light["latched"], light["released"]) == (0, 1)
    assert light["rpk"] == pytest.approx(1400.0, rel=1e-6)
    with pytest.raises(mp.FitError):
        mp.range_params(None, latched_point(0.0, 40.0, 1e-4), latched_point(50e-6, 40.0, 1e-4))


def test_bridge_form_from_the_loaded_points():
    latched = [latched_point(0.5e-3, 40.0, 1e-4), latched_point(1.5e-3, 40.0, 1e-4)]
    open_bridge = [released_point(0.5e-3, 0.05, 40.0, 1e-4), released_point(1.5e-3, 0.05, 40.0, 1e-4)]
    assert mp.bridge_form(latched) == "latched"
    assert mp.bridge_form(open_bridge) == "non_latching"
    with pytest.raises(mp.FitError):
        mp.bridge_form([latched[0], open_bridge[1]])
    with pytest.raises(mp.FitError):
        mp.bridge_form(latched[:1])


def test_heavy_params_latched_form():
    loaded = [latched_point(0.5e-3, 40.0, 1e-4), latched_point(1.5e-3, 40.0, 1e-4)]
    params = mp.heavy_params(loaded, latched_point(0.0, 40.0, 1e-4), latched_point(50e-6, 40.0, 1e-4))
    assert (params["nonlatching"], params["latched"], params["released"]) == (0, 1, 0)
    assert params["rsc"] == pytest.approx(40.0, rel=1e-6)
    assert params["gin"] == pytest.approx(1e-4, rel=1e-6)


def test_heavy_params_non_latching_form_in_either_order():
    loaded = [released_point(0.5e-3, 0.05, 40.0, 1e-4), released_point(1.5e-3, 0.05, 40.0, 1e-4)]
    no_load = latched_point(0.0, 40.0, 1e-4)
    for order in (loaded, loaded[::-1]):
        params = mp.heavy_params(order, no_load, latched_point(50e-6, 40.0, 1e-4))
        assert (params["nonlatching"], params["latched"], params["released"]) == (1, 0, 1)
        assert params["vpk"] == pytest.approx(0.05, abs=1e-9)
        assert params["rpk"] == pytest.approx(40.0, rel=1e-6)
        assert params["gpk"] == pytest.approx(1e-4, rel=1e-6)
        assert "rsc" not in params


# ------------------------------------------------------------------------------
# Limiter
# ------------------------------------------------------------------------------

def limiter_sweep(gclamp=0.1, vclamp=1.70, nclamp=0.02):
    voltages = np.arange(1.2, 2.3001, 0.002)
    return voltages, mp.limiter_current(voltages, gclamp, vclamp, nclamp)


def test_limiter_fit_returns_known_values():
    params = mp.limiter_params(*limiter_sweep())
    assert params["gclamp"] == pytest.approx(0.1, rel=1e-3)
    assert params["vclamp"] == pytest.approx(1.70, abs=1e-3)
    assert params["nclamp"] == pytest.approx(0.02, rel=0.02)


def test_limiter_fit_is_independent_of_order():
    voltages, currents = limiter_sweep(0.2, 1.75, 0.015)
    forward = mp.limiter_params(voltages, currents)
    backward = mp.limiter_params(voltages[::-1], currents[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward["vclamp"] == pytest.approx(1.75, abs=1e-3)


def test_limiter_fit_refuses_broken_sweeps():
    voltages, currents = limiter_sweep()
    with pytest.raises(mp.FitError):
        mp.limiter_params(voltages, currents[:-1])
    spoiled = currents.copy()
    spoiled[10] = float("nan")
    with pytest.raises(mp.FitError):
        mp.limiter_params(voltages, spoiled)
    with pytest.raises(mp.FitError):
        mp.limiter_params(voltages, currents * 1e-6)


def coil_sweep(ratio=3.9, fast_path_a=0.4e-3):
    """VRECT current with the fast path's share below the clamp, and a
    coil-end pair that carries ratio times the shunt device alone."""
    voltages, shunt = limiter_sweep(0.1, 1.70, 0.002)
    fast_path = fast_path_a * np.minimum(shunt / 1e-3, 1.0)
    return shunt + fast_path, ratio * shunt


def test_coil_fit_returns_known_ratio():
    currents, coil_currents = coil_sweep(fast_path_a=0.0)
    params = mp.coil_params(currents, coil_currents)
    assert params["kcoil"] == pytest.approx(3.9, rel=1e-9)
    assert params["coil_duty"] == 0.5


def test_coil_fit_sees_little_of_the_fast_path():
    params = mp.coil_params(*coil_sweep(ratio=2.0, fast_path_a=0.4e-3))
    assert params["kcoil"] == pytest.approx(2.0, rel=0.05)


def test_coil_fit_is_independent_of_order():
    currents, coil_currents = coil_sweep()
    forward = mp.coil_params(currents, coil_currents)
    backward = mp.coil_params(currents[::-1], coil_currents[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_coil_fit_refuses_broken_sweeps():
    currents, coil_currents = coil_sweep()
    with pytest.raises(mp.FitError):
        mp.coil_params(currents, coil_currents[:-1])
    spoiled = coil_currents.copy()
    spoiled[5] = float("inf")
    with pytest.raises(mp.FitError):
        mp.coil_params(currents, spoiled)
    with pytest.raises(mp.FitError):
        mp.coil_params(currents * 1e-3, coil_currents * 1e-3)
    with pytest.raises(mp.FitError):
        mp.coil_params(currents, -coil_currents)
    spoiled = coil_currents.copy()
    spoiled[0] = 0.3
    with pytest.raises(mp.FitError):
        mp.coil_params(currents, spoiled)
    for duty in (0.0, 1.5, "half"):
        with pytest.raises(mp.FitError):
            mp.coil_params(currents, coil_currents, duty=duty)


# ------------------------------------------------------------------------------
# LDO and quiescent load
# ------------------------------------------------------------------------------

def ldo_figures(voffset=0.002, rout=6.0, vdropout=0.001, rdropout=20.0, iq=24.5e-6, gq=1.2e-6):
    return {"vout_noload": 1.2 + voffset, "vout_load": 1.2 + voffset - rout * 1e-3,
            "vout_dropout_full": 1.14 - vdropout - rdropout * 1e-3,
            "vout_dropout_half": 1.14 - vdropout - rdropout * 0.5e-3,
            "iq_high": iq + gq * (1.55 - 1.4), "iq_low": iq + gq * (1.30 - 1.4)}


def test_ldo_fit_returns_known_values():
    params = mp.ldo_params(ldo_figures(), 1.2)
    expected = dict(voffset=0.002, rout=6.0, vdropout=0.001, rdropout=20.0, iq=24.5e-6, gq=1.2e-6)
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_ldo_fit_sees_swapped_dropout_points():
    figures = ldo_figures()
    figures["vout_dropout_full"], figures["vout_dropout_half"] = (
        figures["vout_dropout_half"], figures["vout_dropout_full"])
    with pytest.raises(mp.FitError):
        mp.ldo_params(figures, 1.2)


def test_ldo_fit_refuses_missing_figure():
    figures = ldo_figures()
    del figures["iq_low"]
    with pytest.raises(mp.FitError):
        mp.ldo_params(figures, 1.2)


# ------------------------------------------------------------------------------
# Figures and efficiency
# ------------------------------------------------------------------------------

def test_efficiency():
    assert mp.efficiency_pct(1.2, 1e-3, 1.5e-3) == pytest.approx(80.0)
    with pytest.raises(mp.FitError):
        mp.efficiency_pct(1.2, 1e-3, 0.0)


def test_parse_figures():
    text = "Doing analysis at TEMP = 27\nvrect = 1.2324\nirect = 1.03e-3\nerror_points = 0.3\n"
    assert mp.parse_figures(text, ("vrect", "irect")) == {"vrect": 1.2324, "irect": 1.03e-3,
                                                          "error_points": 0.3}


@pytest.mark.parametrize("text", ["irect = 1e-3\n", "vrect = abc\n",
                                  "vrect = 1.2\nerror: a measure failed\n", ""])
def test_parse_figures_refuses_missing_or_garbled(text):
    with pytest.raises(mp.FitError):
        mp.parse_figures(text, ("vrect",))


def test_released_loss_comes_from_the_loaded_point():
    no_load = released_point(0.0, 0.22, 1400.0, 3e-5)
    loaded = released_point(70e-6, 0.22, 1400.0, 1.5e-5)
    assert mp.released_params(no_load, loaded)["gpk"] == pytest.approx(1.5e-5, rel=1e-6)


# ------------------------------------------------------------------------------
# Unsettled core runs
# ------------------------------------------------------------------------------

def test_unsettled_start_reads_drift_and_level():
    text = ("vrect = 1.2\nerror: VRECT has not settled, drift -7.5 mV from 1.2512 V\n"
            "error: a measure failed, so no figure is printed\n")
    assert mp.unsettled_start(text) == pytest.approx((-7.5, 1.2512))
    assert mp.unsettled_start("efficiency_pct = 83.6\ndrift_mv = 0.1\n") is None


@pytest.mark.parametrize("text", [
    "error: VRECT has not settled, drift nan mV from 1.25 V\n",
    "error: VRECT has not settled, drift 7 mV from -1.25 V\n",
    "error: VRECT has not settled, drift 7 mV from 1.25 V\n"
    "error: VRECT has not settled, drift 8 mV from 1.26 V\n",
])
def test_unsettled_start_refuses_garbled(text):
    with pytest.raises(mp.FitError):
        mp.unsettled_start(text)

