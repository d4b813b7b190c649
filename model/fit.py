import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import (  # noqa: E402
    FALL,
    FIRED,
    OFF,
    RISE,
    MeasureError,
    column,
    first_above,
    first_crossing,
    snapback,
    tlp_window,
    window_mean,
)


class FitError(Exception):
    pass


def _need(value, what):
    if value is None:
        raise FitError(what)
    return float(value)


def _at(t, y, time):
    return float(np.interp(time, t, y))


# CLAMP WITH ITS TRIGGER

def tlp_point(table, r_rail):
    """Pin voltage, current into VDD and trigger current in the tlp bench's
    window of one TLP pulse."""
    t = column(table, "time")
    start, stop = tlp_window(table)
    current = window_mean(t, column(table, "ivdd"), start, stop)
    pad = window_mean(t, column(table, "vpad"), start, stop)
    trigger = window_mean(t, column(table, "itrig"), start, stop)
    return pad - r_rail * current, current, trigger


def fit_tlp(points, count=6):
    """TLP_Vk, TLP_Ik (k = 1..count) rising, and the trigger line
    I_trig = G_T (V - V_T0) by least squares over every point."""
    if len(points) != count:
        raise FitError(f"{len(points)} TLP points, {count} needed")
    points = sorted(points)
    volts = np.array([p[0] for p in points])
    amps = np.array([p[1] for p in points])
    trig = np.array([p[2] for p in points])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(amps) <= 0) or amps[0] <= 0:
        raise FitError("TLP points do not rise in both voltage and current")
    if np.any(trig <= 0):
        raise FitError("a TLP point has no trigger current")
    slope, intercept = np.polyfit(volts, trig, 1)
    if slope <= 0:
        raise FitError("trigger current falls with the rail")
    params = {}
    for k, (v, i) in enumerate(zip(volts, amps), 1):
        params[f"TLP_V{k}"] = float(v)
        params[f"TLP_I{k}"] = float(i)
    params["G_T"] = float(slope)
    params["V_T0"] = float(-intercept / slope)
    return params


# CLAMP WITHOUT ITS TRIGGER

def fit_cell(table, r_wiring):
    """V_T1, V_H and R_H from one cell's quasi-static sweep: without its
    trigger the array conducts in the first cell to snap back, through the
    array's wiring."""
    if r_wiring < 0:
        raise FitError("negative wiring resistance")
    try:
        vt1, vh, ron_ohm_mm = snapback(table)
    except MeasureError as error:
        raise FitError(f"cell sweep: {error}") from None
    width_mm = float(column(table, "width_um")[0]) * 1e-3
    return {"V_T1": vt1, "V_H": vh, "R_H": ron_ohm_mm / width_mm + r_wiring}


def wiring_resistance(netlist_text, names):
    """Sum of the named resistors of a netlist (the top level's wiring)."""
    total = 0.0
    for name in names:
        found = re.findall(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", netlist_text, re.M | re.I)
        if len(found) != 1:
            raise FitError(f"resistor {name}: {len(found)} lines, one expected")
        try:
            total += float(found[0])
        except ValueError:
            raise FitError(f"resistor {name}: value {found[0]!r} is not a number") from None
    return total


# EDGE DETECTOR AND PIN CAPACITANCE

def fit_ramp(table, start=0.2, stop=0.8):
    """TAU_E and C_PIN from a linear supply ramp: on a ramp of slope S the edge
    node settles at S TAU_E, and the pin draws C_PIN S. Both are read between
    start and stop of the ramp's rise."""
    t = column(table, "time")
    vdd = column(table, "vdd")
    top = float(np.max(vdd))
    if top <= 0:
        raise FitError("the ramp never rises")
    t_a = _need(first_above(t, vdd, start * top), "ramp never reaches its window")
    t_b = _need(first_above(t, vdd, stop * top), "ramp never reaches its window")
    if t_b <= t_a:
        raise FitError("ramp window is empty")
    slope = (_at(t, vdd, t_b) - _at(t, vdd, t_a)) / (t_b - t_a)
    if slope <= 0:
        raise FitError("ramp does not rise")
    e = window_mean(t, column(table, "ve"), t_a, t_b)
    current = window_mean(t, column(table, "ivdd"), t_a, t_b)
    if e <= 0 or current <= 0:
        raise FitError("edge node or pin current not positive on a rising ramp")
    return {"TAU_E": e / slope, "C_PIN": current / slope}


# FIRING LEVELS AND THE EN_N FILTER

def fit_force(table):
    """E_TH: the edge node's level when the trigger fires on the first slow
    rise of e; O_TH: the override node's level when it fires on the rise of o,
    with en_n asserted; TAU_EN: the time the en_n filter node takes to reach
    1 - 1/e of its final level after en_n is asserted. EN_TH is taken as E_TH:
    each is the level at which an hv NMOS gate of the detector (Xset and Xien
    on e, Xeen and Xen on the filter node) starts to conduct."""
    t = column(table, "time")
    itrig = column(table, "itrig")
    ve = column(table, "ve")
    vo = column(table, "vo")
    venf = column(table, "venf")
    ven = column(table, "ven")

    e_rise = _need(first_above(t, ve, 0.01), "e is never driven")
    fire_e = _need(first_crossing(t, itrig, FIRED, RISE, after=e_rise), "no firing on the rise of e")
    o_rise = _need(first_above(t, vo, 0.01), "o is never driven")
    if o_rise <= fire_e:
        raise FitError("o rises before the firing on e")
    fire_o = _need(first_crossing(t, itrig, FIRED, RISE, after=o_rise), "no firing on the rise of o")

    en_top = float(np.max(ven))
    en_on = _need(first_above(t, ven, 0.5 * en_top), "en_n is never asserted")
    if en_on >= o_rise:
        raise FitError("en_n is asserted after o rises")
    final = _at(t, venf, o_rise)
    if final <= 0.9 * en_top:
        raise FitError("en_n filter has not settled before o rises")
    start = _at(t, venf, en_on)
    reach = _need(first_crossing(t, venf, start + (1 - math.exp(-1)) * (final - start), RISE, after=en_on),
                  "en_n filter never rises")
    e_th = _at(t, ve, fire_e)
    return {"E_TH": e_th, "O_TH": _at(t, vo, fire_o), "TAU_EN": reach - en_on, "EN_TH": e_th}


# TIMER, RESERVOIR, LOCKOUT, OVERRIDE DETECTOR

def firing_and_release(t, itrig):
    fire = _need(first_above(t, itrig, FIRED), "the trigger never fires")
    release = _need(first_crossing(t, itrig, OFF, FALL, after=fire), "the trigger never releases")
    return fire, release


def fit_edge(table):
    """From the 2 ns edge to 5 V on a steady rail that steps down later:
    TAU_DET from the timer node's rise between 10% and 30% of the reservoir,
    K_TRIP so that n1 = vres (1 - exp(-T/TAU_DET)) reaches K_TRIP vres at the
    measured on-time T, V_DIO from the rail over the reservoir just before the
    release, TAU_LK from the lockout node's fall from 80% to 30% of its level
    at release, TAU_RES from the reservoir's fall toward the stepped-down rail,
    and TAU_O from the override node's fall from 60% to 20% of its peak."""
    t = column(table, "time")
    vdd = column(table, "vdd")
    itrig = column(table, "itrig")
    n1 = column(table, "vn1")
    vres = column(table, "vres")
    vlk = column(table, "vlk")
    vo = column(table, "vo")

    fire, release = firing_and_release(t, itrig)
    ontime = release - fire
    ratio = np.where(vres > 0.5, n1 / np.maximum(vres, 0.5), 0.0)
    t10 = _need(first_crossing(t, ratio, 0.1, RISE, after=fire), "n1 never reaches 10% of vres")
    t30 = _need(first_crossing(t, ratio, 0.3, RISE, after=t10), "n1 never reaches 30% of vres")
    if t30 > release:
        raise FitError("n1 reaches 30% of vres after the release")
    tau_det = (t30 - t10) / math.log(0.9 / 0.7)
    k_trip = 1 - math.exp(-ontime / tau_det)

    before = release - 0.05 * ontime
    v_dio = _at(t, vdd, before) - _at(t, vres, before)
    if v_dio <= 0:
        raise FitError("the reservoir is not below the rail before the release")

    lk0 = float(np.max(vlk[(t >= fire) & (t <= release + 0.05 * ontime)]))
    t80 = _need(first_crossing(t, vlk, 0.8 * lk0, FALL, after=release), "lk never falls to 80%")
    t30lk = _need(first_crossing(t, vlk, 0.3 * lk0, FALL, after=t80), "lk never falls to 30%")
    tau_lk = (t30lk - t80) / math.log(0.8 / 0.3)

    # The rail's step down after the release; the reservoir bleeds toward it
    step = _need(first_crossing(t, vdd, 0.5 * (_at(t, vdd, release) + float(vdd[-1])), FALL, after=release),
                 "the rail never steps down after the release")
    settle = step + 0.2 * (float(t[-1]) - step)
    gap0 = _at(t, vres, settle) - _at(t, vdd, settle)
    gap1 = float(vres[-1] - vdd[-1])
    if not (gap0 > gap1 > 0):
        raise FitError("the reservoir does not bleed toward the fallen rail")
    tau_res = (float(t[-1]) - settle) / math.log(gap0 / gap1)

    peak_k = int(np.argmax(vo))
    o_peak = float(vo[peak_k])
    if o_peak <= 0:
        raise FitError("the override node never rises")
    o60 = _need(first_crossing(t, vo, 0.6 * o_peak, FALL, after=t[peak_k]), "o never falls to 60%")
    o20 = _need(first_crossing(t, vo, 0.2 * o_peak, FALL, after=o60), "o never falls to 20%")
    tau_o = (o20 - o60) / math.log(0.6 / 0.2)

    return {"TAU_DET": tau_det, "K_TRIP": k_trip, "V_DIO": v_dio, "TAU_LK": tau_lk,
            "TAU_RES": tau_res, "TAU_O": tau_o}, ontime


def model_ontime(tau_det, k_trip, vres0, droop, rail, step=1e-9, limit=100e-6):
    """On-time of the model's timer (rail_clamp.sv, TIMER and RESERVOIR) with
    the reservoir starting at vres0 and drooping at droop V/s while it is
    above the rail, given as a function of time from the firing."""
    n1, vres, time = 0.0, vres0, 0.0
    while time < limit:
        time += step
        if vres > rail(time):
            vres = max(vres - droop * step, rail(time))
        n1 += (vres - n1) * step / tau_det
        if n1 >= k_trip * vres:
            return time
    raise FitError("the model's timer does not release within its limit")


def fit_tail(table, tau_det, k_trip, v_dio):
    """S_RES: the reservoir droop for which the model's timer, on this run's
    rail, gives the measured on-time (a bisection on the model's equations).
    The run is the 2 ns edge to 5 V whose rail then falls to 1 V."""
    t = column(table, "time")
    vdd = column(table, "vdd")
    vres = column(table, "vres")
    fire, release = firing_and_release(t, column(table, "itrig"))
    ontime = release - fire
    vres0 = float(np.max(vdd[(t >= fire) & (t <= fire + 0.1 * ontime)])) - v_dio

    def rail(time):
        return _at(t, vdd, fire + time)

    if model_ontime(tau_det, k_trip, vres0, 0.0, rail) <= ontime:
        raise FitError("the measured on-time is longer than the model's with no droop")
    low, high = 0.0, 1.0e6
    while model_ontime(tau_det, k_trip, vres0, high, rail) > ontime:
        high *= 4
        if high > 1e12:
            raise FitError("no droop shortens the model's on-time to the measured one")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if model_ontime(tau_det, k_trip, vres0, middle, rail) > ontime:
            low = middle
        else:
            high = middle
    if not float(np.min(vres[(t >= fire) & (t <= release)])) < vres0:
        raise FitError("the reservoir does not droop in the tail run")
    return {"S_RES": 0.5 * (low + high)}, ontime


# TIMER WHILE IDLE: INV1 AGAINST ITS KEEPER, AND THE RESET

def fit_lag(table, low=0.2, high=0.05, hold=0.3):
    """From the slow rail ramp with n1 held at 0 V, where the lag vres - n1 is
    the reservoir itself: V_LAG, the lag at which the trigger fires; and
    N2_LAG and V_N2 of n2 = N2_LAG exp((lag - V_LAG)/V_N2), how far inv1
    lifts n2 against its keeper below that. The keeper takes n2 down once the
    rail is high enough to drive it, to the least n2 within hold of reservoir
    below the firing, and the lift starts from there. The fit is a
    least-squares line through ln(n2) from V_LAG - low, or from where n2 has
    risen to twice that least n2 if that is later, to V_LAG - high."""
    t = column(table, "time")
    itrig = column(table, "itrig")
    vres = column(table, "vres")
    n2 = column(table, "vn2")
    fire = _need(first_above(t, itrig, FIRED), "the trigger never fires")
    v_lag = _at(t, vres, fire)
    near = np.nonzero((t < fire) & (vres > v_lag - hold))[0]
    if not len(near):
        raise FitError("no point of n2 below the firing")
    kept = near[int(np.argmin(n2[near]))]
    lifted = _need(first_above(t[kept:], n2[kept:], 2 * n2[kept]), "n2 never rises from the keeper's hold")
    window = (t >= lifted) & (t < fire) & (vres > v_lag - low) & (vres < v_lag - high)
    if np.count_nonzero(window) < 10:
        raise FitError("fewer than 10 points of n2 between the keeper's hold and the firing")
    if np.any(n2[window] <= 0):
        raise FitError("n2 is not above 0 V below the firing")
    slope, intercept = np.polyfit(vres[window] - v_lag, np.log(n2[window]), 1)
    if slope <= 0:
        raise FitError("n2 does not rise with the lag")
    return {"V_LAG": v_lag, "N2_LAG": float(np.exp(intercept)), "V_N2": float(1 / slope)}


def idle_lag(vres, step, tau_det, v_rst, v_sr):
    """The lag vres - n1 of the model's idle timer with n2 at 0 V
    (rail_clamp.sv, IDLE TIMER): R_det and the reset together,
    dn1/dt = (vres - n1)(1 + exp((vres - V_RST)/V_SR))/TAU_DET, each step
    taken exactly for that step's conductance, from n1 = 0. v_rst and v_sr
    may be arrays that broadcast together; the lag gets their shape and one
    more axis, the time, first."""
    v_rst, v_sr = np.broadcast_arrays(np.asarray(v_rst, dtype=float), np.asarray(v_sr, dtype=float))
    n1 = np.zeros(v_rst.shape)
    lag = np.empty((len(vres),) + v_rst.shape)
    for k, v in enumerate(vres):
        rate = (1 + np.exp(np.minimum((v - v_rst) / v_sr, 50.0))) * step / tau_det
        n1 = n1 + (v - n1) * -np.expm1(-rate)
        lag[k] = v - n1
    return lag


def fit_reset(table, tau_det, step=1e-9, start=0.2, settled=0.1):
    """V_RST and V_SR of the reset's conductance, exp((vres - V_RST)/V_SR)
    times R_det's, from the ramp with n2 held at 0 V: the pair for which the
    model's idle timer, driven by the run's reservoir, gives the run's lag in
    least squares, from the reservoir's rise through start until the lag has
    fallen to settled of its peak. Searched on a grid, coarse and then fine
    about the best. Returns the parameters and the fit's rms error in V."""
    t = column(table, "time")
    if float(t[-1]) <= 100 * step:
        raise FitError("the reset run is too short")
    grid = np.arange(0.0, float(t[-1]), step)
    vres = np.interp(grid, t, column(table, "vres"))
    lag = vres - np.interp(grid, t, column(table, "vn1"))
    peak = int(np.argmax(lag))
    if lag[peak] < 0.05:
        raise FitError(f"n1 lags the reservoir by only {lag[peak]:.3g} V")
    after = np.nonzero(lag[peak:] < settled * lag[peak])[0]
    if not len(after):
        raise FitError("the reset never returns n1 to the reservoir")
    first = int(np.argmax(vres > start))
    stop = peak + int(after[0]) + 1
    if first >= peak:
        raise FitError("the lag peaks before the reservoir rises")

    v_rst = np.linspace(0.1, 2.0, 191)
    v_sr = np.geomspace(0.01, 0.5, 61)
    for _ in range(2):
        model = idle_lag(vres[:stop], step, tau_det, v_rst[:, None], v_sr[None, :])
        error = ((model[first:] - lag[first:stop, None, None]) ** 2).mean(0)
        i, j = np.unravel_index(int(np.argmin(error)), error.shape)
        best = (float(v_rst[i]), float(v_sr[j]), float(np.sqrt(error[i, j])))
        v_rst = best[0] + np.linspace(-0.02, 0.02, 41)
        v_sr = best[1] * np.geomspace(0.8, 1.25, 41)
    return {"V_RST": best[0], "V_SR": best[1]}, best[2]


# LEAKAGE

def _leak_terms(volts, temps, amps, v_ref, t_ref, v_lk, t_lk):
    """For each (V_LK, T_LK) pair of the grids, the floor and activated parts
    that fit best in relative error, and that error's sum of squares."""
    v_factor = np.exp((volts[None, None, :] - v_ref) / v_lk[:, None, None])
    t_factor = np.exp((temps[None, None, :] - t_ref) / t_lk[None, :, None])
    a = v_factor / amps  # floor column, relative
    b = v_factor * t_factor / amps  # activated column, relative
    aa, ab, bb = (a * a).sum(-1), (a * b).sum(-1), (b * b).sum(-1)
    a1, b1 = a.sum(-1), b.sum(-1)
    det = aa * bb - ab * ab
    floor = np.where(det > 0, (a1 * bb - b1 * ab) / np.where(det > 0, det, 1), -1)
    active = np.where(det > 0, (b1 * aa - a1 * ab) / np.where(det > 0, det, 1), -1)
    residual = ((floor[..., None] * a + active[..., None] * b - 1) ** 2).sum(-1)
    residual = np.where((floor >= 0) & (active > 0), residual, np.inf)
    return floor, active, residual


def fit_leakage(points):
    """(I_LF + I_LT exp((T - T_LKREF)/T_LK)) exp((V - V_LKREF)/V_LK): a floor
    and a thermally activated part, sharing one supply dependence, with the
    grid's middle as reference. V_LK and T_LK are searched on two log grids,
    coarse and then fine about the best; I_LF and I_LT are least squares in
    relative error for each pair. points: (supply V, temperature C, current A).
    Returns the parameters and the worst ratio of fitted to simulated current."""
    if len(points) < 4:
        raise FitError(f"{len(points)} standby points, at least 4 needed")
    volts = np.array([p[0] for p in points], dtype=float)
    temps = np.array([p[1] for p in points], dtype=float)
    amps = np.array([p[2] for p in points], dtype=float)
    if np.any(amps <= 0):
        raise FitError("a standby current is not positive")
    if len(set(volts)) < 2 or len(set(temps)) < 2:
        raise FitError("the grid needs two supplies and two temperatures")
    v_ref = float(np.median(np.unique(volts)))
    t_ref = float(np.median(np.unique(temps)))

    v_lk = np.geomspace(0.1, 1000.0, 161)  # V
    t_lk = np.geomspace(1.0, 1000.0, 121)  # C
    for _ in range(2):
        floor, active, residual = _leak_terms(volts, temps, amps, v_ref, t_ref, v_lk, t_lk)
        i, j = np.unravel_index(int(np.argmin(residual)), residual.shape)
        if not np.isfinite(residual[i, j]):
            raise FitError("no floor and activated part fit: standby current does not rise with temperature")
        v_best, t_best = v_lk[i], t_lk[j]
        v_lk = v_best * np.geomspace(0.9, 1.1, 81)
        t_lk = t_best * np.geomspace(0.9, 1.1, 81)
    i_lf, i_lt = float(floor[i, j]), float(active[i, j])
    fitted = (i_lf + i_lt * np.exp((temps - t_ref) / t_best)) * np.exp((volts - v_ref) / v_best)
    worst = float(np.max(np.maximum(fitted / amps, amps / fitted)))
    return {"I_LF": i_lf, "I_LT": i_lt, "V_LKREF": v_ref, "T_LKREF": t_ref,
            "V_LK": float(v_best), "T_LK": float(t_best)}, worst
