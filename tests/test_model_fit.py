import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

US = 1e-6
NS = 1e-9


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


# CLAMP WITH ITS TRIGGER

def tlp_table(vpad=4.0, ivdd=1.0, itrig=0.4, top=72.0):
    t = np.linspace(0, 400 * NS, 4001)
    window = (t > 20 * NS) & (t < 120 * NS)
    return {
        "time": t,
        "vsrc": pwl(t, [(0, 0), (10 * NS, 0), (20 * NS, top), (120 * NS, top), (130 * NS, 0), (400 * NS, 0)]),
        "vpad": np.where(window, vpad, 0.0),
        "ivdd": np.where(window, ivdd, 0.0),
        "itrig": np.where(window, itrig, 0.0),
    }


def test_tlp_point_reads_the_window_and_takes_the_rail_off():
    volts, amps, trig = fit.tlp_point(tlp_table(), 0.5)
    assert volts == pytest.approx(3.5)
    assert amps == pytest.approx(1.0)
    assert trig == pytest.approx(0.4)


def test_tlp_point_without_trigger_column_fails():
    table = tlp_table()
    del table["itrig"]
    with pytest.raises(MeasureError):
        fit.tlp_point(table, 0.5)


def test_tlp_point_of_a_run_that_ends_early_fails():
    table = {name: values[:800] for name, values in tlp_table().items()}
    with pytest.raises(MeasureError):
        fit.tlp_point(table, 0.5)


def line_points():
    volts = [2.0, 2.8, 3.6, 4.2, 4.8, 5.2]
    amps = [0.1, 0.3, 0.6, 0.9, 1.3, 1.8]
    return [(v, i, 0.2 * (v - 1.5)) for v, i in zip(volts, amps)]


@pytest.mark.parametrize("order", [1, -1])
def test_fit_tlp_sorts_the_points_and_finds_the_trigger_line(order):
    params = fit.fit_tlp(line_points()[::order])
    assert params["TLP_V1"] == 2.0 and params["TLP_I1"] == 0.1
    assert params["TLP_V6"] == 5.2 and params["TLP_I6"] == 1.8
    assert params["G_T"] == pytest.approx(0.2)
    assert params["V_T0"] == pytest.approx(1.5)


def test_fit_tlp_with_a_point_missing_fails():
    with pytest.raises(fit.FitError):
        fit.fit_tlp(line_points()[:5])


def test_fit_tlp_with_current_falling_fails():
    points = line_points()
    points[3] = (points[3][0], 0.2, points[3][2])
    with pytest.raises(fit.FitError):
        fit.fit_tlp(points)


# CLAMP WITHOUT ITS TRIGGER

def cell_table(r_on=0.5):
    current = np.logspace(-6, math.log10(1.5), 2000)
    rise = 5.0 + 2.0 * (np.log10(current) + 6) / 3
    voltage = np.where(current < 1e-3, rise, 6.0 + r_on * current)
    return {"time": np.linspace(0, 1e-3, current.size), "icell": current, "vcell": voltage,
            "width_um": np.full(current.size, 160.0)}


def test_fit_cell_gives_trigger_holding_and_resistance_with_wiring():
    params = fit.fit_cell(cell_table(0.5), 0.142)
    assert params["V_T1"] == pytest.approx(7.0, abs=0.01)
    assert params["V_H"] == pytest.approx(6.0, abs=0.01)
    assert params["R_H"] == pytest.approx(0.642, rel=1e-3)


def test_fit_cell_without_snapback_fails():
    table = cell_table()
    table["vcell"] = 5.0 + table["icell"]
    with pytest.raises(fit.FitError):
        fit.fit_cell(table, 0.1)


NETLIST = """.subckt rail_clamp VDD VSS en_n test
Rwvdda VDD vdd_array 0.073
Rwvssa VSS vss_array 0.069
Rwvddd VDD vdd_driver 0.11
.ends rail_clamp
"""


def test_wiring_resistance_adds_the_named_resistors():
    assert fit.wiring_resistance(NETLIST, ["Rwvdda", "Rwvssa"]) == pytest.approx(0.142)


@pytest.mark.parametrize("text", [NETLIST.replace("Rwvssa", "Rxxx"),
                                  NETLIST + "Rwvssa VSS x 1\n",
                                  NETLIST.replace("0.069", "0.0x9")])
def test_wiring_resistance_missing_repeated_or_garbled_fails(text):
    with pytest.raises(fit.FitError):
        fit.wiring_resistance(text, ["Rwvdda", "Rwvssa"])


# EDGE DETECTOR AND PIN CAPACITANCE

def ramp_table(tau=100 * NS, cap=30e-12, sign=1.0):
    t = np.linspace(0, 20 * US, 4001)
    slope = 0.36e6
    on = t < 10 * US
    return {"time": t, "vdd": np.where(on, slope * t, 3.6),
            "ve": np.where(on, sign * tau * slope, 0.0), "ivdd": np.where(on, cap * slope, 0.0)}


def test_fit_ramp_gives_tau_e_and_pin_capacitance():
    params = fit.fit_ramp(ramp_table(100 * NS, 30e-12))
    assert params["TAU_E"] == pytest.approx(100 * NS, rel=0.01)
    assert params["C_PIN"] == pytest.approx(30e-12, rel=0.01)


def test_fit_ramp_with_the_edge_node_negative_fails():
    with pytest.raises(fit.FitError):
        fit.fit_ramp(ramp_table(sign=-1.0))


# FIRING LEVELS AND THE EN_N FILTER

def force_table(e_th=0.74, o_th=0.8, tau_en=9 * US):
    t = np.linspace(0, 95 * US, 95001)
    ve = pwl(t, [(0, 0), (25 * US, 0), (28 * US, 1.5), (28.1 * US, 1.5), (28.2 * US, 0), (95 * US, 0)])
    vo = pwl(t, [(0, 0), (85 * US, 0), (89 * US, 2.0), (89.1 * US, 2.0), (89.2 * US, 0), (95 * US, 0)])
    ven = np.where(t >= 35 * US, 3.3, 0.0)
    venf = np.where(t >= 35 * US, 3.3 * (1 - np.exp(-(t - 35 * US) / tau_en)), 0.0)
    fire_e = 25 * US + e_th / 0.5e6
    fire_o = 85 * US + o_th / 0.5e6
    on = ((t >= fire_e) & (t < 30.3 * US)) | ((t >= fire_o) & (t < 89.6 * US))
    return {"time": t, "itrig": np.where(on, 0.26, 0.0), "ve": ve, "vo": vo, "venf": venf, "ven": ven,
            "vdd": np.full(t.size, 3.3)}


def test_fit_force_gives_both_levels_and_the_filter():
    params = fit.fit_force(force_table(0.74, 0.8, 9 * US))
    assert params["E_TH"] == pytest.approx(0.74, abs=0.002)
    assert params["O_TH"] == pytest.approx(0.8, abs=0.002)
    assert params["TAU_EN"] == pytest.approx(9 * US, rel=0.01)
    assert params["EN_TH"] == params["E_TH"]


def test_fit_force_with_unequal_levels_keeps_them_apart():
    params = fit.fit_force(force_table(0.9, 0.5, 4 * US))
    assert params["E_TH"] == pytest.approx(0.9, abs=0.002)
    assert params["O_TH"] == pytest.approx(0.5, abs=0.002)
    assert params["TAU_EN"] == pytest.approx(4 * US, rel=0.01)


def test_fit_force_without_a_firing_on_o_fails():
    table = force_table()
    table["itrig"] = np.where(table["time"] < 50 * US, table["itrig"], 0.0)
    with pytest.raises(fit.FitError):
        fit.fit_force(table)


# TIMER, RESERVOIR, LOCKOUT, OVERRIDE

def edge_table(tau=2.3 * US, ontime=2.07 * US, v_dio=0.5, tau_lk=0.6 * US, tau_res=20 * US, tau_o=2.4 * NS):
    t = np.concatenate([np.linspace(0, 100 * NS, 20001), np.linspace(100.5 * NS, 12 * US, 23800)])
    fire = 11 * NS
    release = fire + ontime
    vdd = pwl(t, [(0, 0), (10 * NS, 0), (12 * NS, 5.0), (6 * US, 5.0), (6.2 * US, 3.3), (12 * US, 3.3)])
    vres_on = 5.0 - v_dio
    vres = np.where(t < 6.2 * US, np.minimum(vres_on, np.maximum(vdd - v_dio, 0)),
                    3.3 + (vres_on - 3.3) * np.exp(-(t - 6.2 * US) / tau_res))
    n1 = np.where(t < fire, 0.0, np.where(t < release, vres_on * (1 - np.exp(-(t - fire) / tau)), vres))
    lk = np.where(t < release, 4.3 * np.clip((t - fire) / (100 * NS), 0, 1), 4.3 * np.exp(-(t - release) / tau_lk))
    vo = np.where(t < 12 * NS, 3.0 * np.clip((t - 10 * NS) / (2 * NS), 0, 1), 3.0 * np.exp(-(t - 12 * NS) / tau_o))
    itrig = np.where((t >= fire) & (t < release), 0.6, 0.0)
    return {"time": t, "vdd": vdd, "itrig": itrig, "vn1": n1, "vres": vres, "vlk": lk, "vo": vo}


def test_fit_edge_gives_the_timer_reservoir_lockout_and_override():
    params, ontime = fit.fit_edge(edge_table())
    assert ontime == pytest.approx(2.07 * US, rel=1e-3)
    assert params["TAU_DET"] == pytest.approx(2.3 * US, rel=0.01)
    assert params["K_TRIP"] == pytest.approx(1 - math.exp(-2.07 / 2.3), rel=0.01)
    assert params["V_DIO"] == pytest.approx(0.5, abs=0.01)
    assert params["TAU_LK"] == pytest.approx(0.6 * US, rel=0.01)
    assert params["TAU_RES"] == pytest.approx(20 * US, rel=0.02)
    assert params["TAU_O"] == pytest.approx(2.4 * NS, rel=0.02)


def test_fit_edge_keeps_unequal_time_constants_apart():
    params, _ = fit.fit_edge(edge_table(tau=1.2 * US, tau_lk=0.3 * US, tau_res=40 * US, tau_o=1.2 * NS))
    assert params["TAU_DET"] == pytest.approx(1.2 * US, rel=0.01)
    assert params["TAU_LK"] == pytest.approx(0.3 * US, rel=0.01)
    assert params["TAU_RES"] == pytest.approx(40 * US, rel=0.02)
    assert params["TAU_O"] == pytest.approx(1.2 * NS, rel=0.02)


def test_fit_edge_without_a_release_fails():
    table = edge_table()
    table["itrig"] = np.where(table["time"] > 11 * NS, 0.6, 0.0)
    with pytest.raises(fit.FitError):
        fit.fit_edge(table)


def test_model_ontime_on_a_steady_rail_is_the_exponential_one():
    ontime = fit.model_ontime(2.3 * US, 0.6, 4.5, 0.0, lambda time: 5.0)
    assert ontime == pytest.approx(-2.3 * US * math.log(0.4), rel=1e-3)


def tail_table(droop):
    tau, k_trip, v_dio = 2.3 * US, 0.6, 0.5
    fire = 11 * NS
    t = np.linspace(0, 8 * US, 16001)
    vdd = pwl(t, [(0, 0), (10 * NS, 0), (12 * NS, 5.0), (100 * NS, 5.0), (600 * NS, 1.0), (8 * US, 1.0)])

    def rail(time):
        return float(np.interp(fire + time, t, vdd))

    ontime = fit.model_ontime(tau, k_trip, 5.0 - v_dio, droop, rail)
    vres = np.where(t < fire + ontime, np.maximum(5.0 - v_dio - droop * np.maximum(t - 150 * NS, 0), vdd), 2.0)
    itrig = np.where((t >= fire) & (t < fire + ontime), 0.3, 0.0)
    return {"time": t, "vdd": vdd, "vres": vres, "itrig": itrig}, (tau, k_trip, v_dio)


@pytest.mark.parametrize("droop", [0.5e6, 2.0e6])
def test_fit_tail_recovers_the_droop_that_made_the_ontime(droop):
    table, args = tail_table(droop)
    params, _ = fit.fit_tail(table, *args)
    assert params["S_RES"] == pytest.approx(droop, rel=0.02)


def test_fit_tail_longer_than_the_model_allows_fails():
    table, (tau, k_trip, v_dio) = tail_table(1.0e6)
    with pytest.raises(fit.FitError):
        fit.fit_tail(table, tau * 0.5, k_trip, v_dio)


# TIMER WHILE IDLE

def lag_table(v_lag=0.75, n2_lag=0.4, v_n2=0.06):
    """The slow ramp with n1 held at 0 V: vres rises at 0.1 V/us, n2 follows
    the keeper law below the firing and the trigger fires at v_lag."""
    t = np.linspace(0, 20 * US, 4001)
    vres = 0.1e6 * t
    on = vres >= v_lag
    n2 = np.where(on, vres, np.minimum(vres, n2_lag * np.exp((vres - v_lag) / v_n2)))
    return {"time": t, "itrig": np.where(on, 0.05, 0.0), "vres": vres, "vn2": n2}


def test_fit_lag_gives_the_trip_and_the_keeper_law():
    params = fit.fit_lag(lag_table(0.75, 0.4, 0.06))
    assert params["V_LAG"] == pytest.approx(0.75, abs=0.002)
    assert params["N2_LAG"] == pytest.approx(0.4, rel=0.02)
    assert params["V_N2"] == pytest.approx(0.06, rel=0.01)


def test_fit_lag_keeps_unequal_values_apart():
    params = fit.fit_lag(lag_table(0.9, 0.2, 0.03))
    assert params["V_LAG"] == pytest.approx(0.9, abs=0.002)
    assert params["N2_LAG"] == pytest.approx(0.2, rel=0.02)
    assert params["V_N2"] == pytest.approx(0.03, rel=0.01)


def test_fit_lag_starts_where_the_keeper_has_taken_n2_down():
    # Before the keeper turns on, n2 follows the reservoir up to 0.2 V and
    # stays there up to 0.55 V of it; then the keeper takes n2 down, e-fold
    # every 20 mV, to a least n2 at 0.61 V, inside the window of 0.2 V below a
    # 0.75 V firing, and inv1 lifts it from there.
    table = lag_table(0.75, 0.4, 0.06)
    vres = table["vres"]
    keeper = np.where(vres < 0.55, np.minimum(vres, 0.2), 0.2 * np.exp(-(vres - 0.55) / 0.02))
    table["vn2"] = np.where(vres < 0.75, keeper + table["vn2"], table["vn2"])
    params = fit.fit_lag(table)
    assert params["V_LAG"] == pytest.approx(0.75, abs=0.002)
    assert params["V_N2"] == pytest.approx(0.06, rel=0.05)
    assert params["N2_LAG"] == pytest.approx(0.4, rel=0.05)


def test_fit_lag_without_a_firing_or_with_n2_falling_fails():
    table = lag_table()
    table["itrig"] = np.zeros_like(table["time"])
    with pytest.raises(fit.FitError):
        fit.fit_lag(table)
    table = lag_table()
    table["vn2"] = np.where(table["vres"] < 0.75, 0.4 * np.exp(-(table["vres"] - 0.75) / 0.06), 0.75)
    with pytest.raises(fit.FitError):
        fit.fit_lag(table)


def test_fit_lag_without_n2_fails():
    table = lag_table()
    del table["vn2"]
    with pytest.raises(MeasureError):
        fit.fit_lag(table)


def test_idle_lag_with_the_reset_off_is_the_rc_lag_of_a_ramp():
    step, tau, slope = 1 * NS, 2 * US, 0.5e6
    t = np.arange(0, 4 * US, step)
    lag = fit.idle_lag(slope * t, step, tau, 100.0, 0.05)
    expected = slope * tau * (1 - np.exp(-t / tau))
    assert lag[-1] == pytest.approx(expected[-1], rel=2e-3)
    assert lag[len(t) // 4] == pytest.approx(expected[len(t) // 4], rel=2e-3)


def reset_table(v_rst=0.63, v_sr=0.06, tau=2.2 * US):
    """n1 on the 5 us ramp with n2 at 0 V, from the reset's law by forward
    Euler on a step ten times finer than the fit's."""
    step = 0.1 * NS
    t = np.arange(0, 3 * US, step)
    vdd = 0.72e6 * t
    vres = np.maximum(vdd - 0.4, 0.0)
    n1 = np.zeros_like(t)
    for k in range(1, len(t)):
        rate = (1 + np.exp(min((vres[k] - v_rst) / v_sr, 50.0))) / tau
        n1[k] = n1[k - 1] + (vres[k] - n1[k - 1]) * min(1.0, rate * step)
    keep = slice(None, None, 20)
    return {"time": t[keep], "vres": vres[keep], "vn1": n1[keep]}


def test_fit_reset_recovers_the_reset_that_made_the_lag():
    params, rms = fit.fit_reset(reset_table(0.63, 0.06), 2.2 * US)
    assert params["V_RST"] == pytest.approx(0.63, abs=0.005)
    assert params["V_SR"] == pytest.approx(0.06, rel=0.05)
    assert rms < 5e-3


def test_fit_reset_keeps_unequal_values_apart():
    params, _ = fit.fit_reset(reset_table(0.9, 0.12), 2.2 * US)
    assert params["V_RST"] == pytest.approx(0.9, abs=0.005)
    assert params["V_SR"] == pytest.approx(0.12, rel=0.05)


def test_fit_reset_without_a_lag_or_without_the_reset_taking_over_fails():
    table = reset_table()
    table["vn1"] = table["vres"]
    with pytest.raises(fit.FitError):
        fit.fit_reset(table, 2.2 * US)
    table = reset_table(v_rst=5.0)
    with pytest.raises(fit.FitError):
        fit.fit_reset(table, 2.2 * US)


# LEAKAGE

def leak_points(i_lf=3e-9, i_lt=1e-9, v_lk=6.0, t_lk=20.0):
    return [(v, t, (i_lf + i_lt * math.exp((t - 27) / t_lk)) * math.exp((v - 3.3) / v_lk))
            for v in (3.0, 3.3, 3.6) for t in (0, 27, 70)]


@pytest.mark.parametrize("order", [1, -1])
def test_fit_leakage_recovers_floor_and_activated_part(order):
    params, worst = fit.fit_leakage(leak_points()[::order])
    assert params["I_LF"] == pytest.approx(3e-9, rel=0.01)
    assert params["I_LT"] == pytest.approx(1e-9, rel=0.01)
    assert params["V_LK"] == pytest.approx(6.0, rel=0.01)
    assert params["T_LK"] == pytest.approx(20.0, rel=0.01)
    assert (params["V_LKREF"], params["T_LKREF"]) == (3.3, 27.0)
    assert worst == pytest.approx(1.0, abs=0.005)


def test_fit_leakage_keeps_supply_and_temperature_apart():
    params, _ = fit.fit_leakage(leak_points(i_lf=1e-9, i_lt=2e-9, v_lk=0.5, t_lk=60.0))
    assert params["V_LK"] == pytest.approx(0.5, rel=0.01)
    assert params["T_LK"] == pytest.approx(60.0, rel=0.01)
    assert params["I_LF"] == pytest.approx(1e-9, rel=0.02)
    assert params["I_LT"] == pytest.approx(2e-9, rel=0.02)


@pytest.mark.parametrize("points", [
    [(3.3, 27, 4e-9), (3.6, 27, 5e-9), (3.0, 70, 3e-9), (3.3, 70, -1e-9)],
    [(3.0, 27, 3e-9), (3.3, 27, 4e-9), (3.6, 27, 5e-9), (3.3, 27, 4e-9)],
    [(3.0, 27, 3e-9), (3.6, 27, 5e-9)],
    [(v, t, 4e-9 * math.exp(-(t - 27) / 20)) for v in (3.0, 3.6) for t in (27, 70)],
])
def test_fit_leakage_rejects_bad_grids(points):
    with pytest.raises(fit.FitError):
        fit.fit_leakage(points)
