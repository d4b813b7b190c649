import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parents[1] / "benches"))

import measure  # noqa: E402

NS = 1e-9
US = 1e-6


# HELPERS

def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    rows = ["".join(f" {value: .10e}" for value in row) for row in data]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def run(bench, path, capsys):
    code = measure.main([bench, "--data", str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def measure_columns(bench, columns, tmp_path, capsys):
    code, figures, _ = run(bench, write_table(tmp_path / f"{bench}.dat", columns), capsys)
    assert code == 0
    return figures


def piecewise(t, *points):
    times, values = zip(*points)
    return np.interp(t, np.array(times), np.array(values))


def ramp(t, start, width):
    return np.clip((t - start) / width, 0.0, 1.0)


# PRIMITIVES

def test_triangle_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, y, 0.25, measure.RISE) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, y, 0.25, measure.FALL) == pytest.approx([1.75, 3.75])
    assert measure.first_crossing(t, y, 0.25, measure.RISE, after=1.0) == pytest.approx(2.25)
    assert measure.last_crossing(t, y, 0.25, measure.FALL) == pytest.approx(3.75)
    assert measure.first_crossing(t, y, 2.0, measure.RISE) is None


def test_exponential_decay_crossing():
    t = np.linspace(0.0, 10.0, 2001)
    y = np.exp(-t / 2.0)
    assert measure.first_crossing(t, y, 0.1, measure.FALL) == pytest.approx(2.0 * np.log(10.0), abs=1e-4)


def test_stays_below_from():
    t = np.arange(6.0)
    y = np.array([0.0, 4.0, 0.0, 2.0, 0.0, 0.0])
    assert measure.stays_below_from(t, y, 1.0) == pytest.approx(3.5)
    assert measure.stays_below_from(t, y, 1.0, start=4.0) == 4.0
    assert measure.stays_below_from(t, y, 5.0) == 0.0
    assert measure.stays_below_from(t, 1.0 - y, 0.5) is None


def test_window_mean_is_time_weighted_with_interpolated_ends():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    assert measure.window_mean(t, 2.0 * t + 1.0, 0.25, 3.5) == pytest.approx(4.75)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 2.0, 5.0)


def test_first_time_where_needs_every_margin():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    rising = np.array([-1.0, 1.0, 3.0, 5.0])
    falling = np.array([2.0, 1.0, -1.0, -3.0])
    assert measure.first_time_where(t, rising) == pytest.approx(0.5)
    assert measure.first_time_where(t, rising - 2.0, falling) == pytest.approx(1.5)
    assert measure.first_time_where(t, rising - 4.0, falling) is None


def test_firings_count_rises_through_one_milliamp_from_off():
    for milliamps, count in [
        ([0.0, 2.0, 0.0, 2.0], 2),
        ([2.0, 0.0, 2.0, 0.0], 2),
        ([2.0, 1.5, 2.0], 1),
        ([0.0, 1.0, 0.005, 1.0], 2),
        ([0.0, 1.0, 0.5, 1.0], 1),
        ([0.0, 1.2, 0.9, 1.2, 300.0, 0.0], 1),
        ([0.0, 1.5, 0.0, 0.6, 0.0, 0.9], 1),
        ([0.0, -2.0, 0.0], 0),
    ]:
        itrig = np.array(milliamps) * 1e-3
        assert measure.firings({"time": np.arange(itrig.size, dtype=float), "itrig": itrig}) == count, milliamps


def test_firings_need_a_nanosecond_below_ten_microamps_to_release():
    # A powered zap's turn-on: 1.5 mA through inv3's capacitance while the pad
    # climbs, a 0.1 ns swing to -2 mA as n3 falls, then the driver's 700 mA
    ns = 1e-9
    turn_on = {
        "time": np.array([0.0, 1.4, 2.2, 2.25, 2.3, 2.4, 3.0, 1500.0, 1550.0]) * ns,
        "itrig": np.array([0.0, 1.5e-3, 1.4e-3, -2e-3, 2e-3, 0.3, 0.7, 1e-3, 0.0]),
    }
    assert measure.firings(turn_on) == 1
    # Below 10 uA for 0.5 ns is one firing, for 1.5 ns two: a factor of 2 in
    # RELEASE_DWELL either way changes one of the counts
    for dip_ns, count in [(0.5, 1), (1.5, 2), (2.0, 2), (0.4, 1)]:
        t = np.array([0.0, 1.0, 2.0, 2.0 + dip_ns, 3.0 + dip_ns]) * ns
        itrig = np.array([0.0, 0.5, 0.0, 0.5, 0.5])
        assert measure.firings({"time": t, "itrig": itrig}) == count, dip_ns


def test_rising_edges_of_a_staircase():
    # Slow drift, a short fast ripple, a repeated sample and a jump at one time stamp
    t = np.array([0.0, 10.0, 12.0, 50.0, 50.0, 100.0, 102.0, 150.0, 160.0, 162.0, 180.0, 180.001, 250.0, 250.0, 300.0])
    y = np.array([0.0, 0.0, 2.0, 2.0, 2.0, 2.0, 4.0, 4.01, 4.01, 6.0, 6.0, 6.01, 6.01, 8.01, 8.01])
    assert measure.rising_edges(t, y) == pytest.approx([10.0, 100.0, 160.0, 250.0])
    assert measure.rising_edges(t, 8.0 - y) == []
    assert measure.rising_edges(t, np.zeros_like(t)) == []


def test_repeated_time_stamps(tmp_path):
    columns = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v": np.array([0.0, 0.0, 1.0, 1.0])}
    table = measure.read_table(write_table(tmp_path / "step.dat", columns))
    assert measure.first_crossing(table["time"], table["v"], 0.5, measure.RISE) == 1.0
    assert measure.window_mean(table["time"], table["v"], 0.0, 2.0) == pytest.approx(0.5)


# HBM

def hbm_columns(cells=(0.4, 0.7, 0.2), itrig=None, catch_up=11 * NS, limits=(0.3, -0.5, 0.2), step=2000.0,
                swing=2.5, trigger_peak=5e-3, tau=0.5 * US, bump=8 * US, refires=0):
    picoseconds = np.unique(np.concatenate([np.arange(0, 100_001, 100), np.arange(0, 15_000_001, 10_000)]))
    t = picoseconds * 1e-12
    edge = ramp(t, 10 * NS, 2 * NS)
    isrc = 1.33 * edge * np.exp(-np.maximum(t - 12 * NS, 0.0) / (150 * NS))
    # A second burst at bump to bump + 1 us moves the last 1 uA crossing but not the first 10 uA one
    if itrig is None:
        decay = trigger_peak * np.exp(-np.maximum(t - 20 * NS, 0.0) / tau)
        burst = piecewise(t, (0.0, 0.0), (bump, 0.0), (bump + 0.5 * US, 20e-6), (bump + 1 * US, 0.0), (15 * US, 0.0))
        itrig = decay * ramp(t, 10 * NS, 10 * NS) + burst
        for k in range(refires):
            fire = 5.5 * US + k * 0.4 * US
            itrig = itrig + piecewise(t, (0.0, 0.0), (fire, 0.0), (fire + 0.1 * US, 2e-3), (fire + 0.2 * US, 0.0),
                                      (15 * US, 0.0))
    else:
        itrig = itrig(t)

    # ivdd follows isrc while isrc is under 10% of its peak, where the takeover search must not look
    columns = {
        "time": t,
        "vsrc": step * edge,
        "vpad": 3.3 + swing * edge * np.exp(-np.maximum(t - 12 * NS, 0.0) / (20 * NS)),
        "isrc": isrc,
        "ivdd": isrc * piecewise(t, (0.0, 1.0), (10.1 * NS, 1.0), (10.2 * NS, 0.0), (catch_up, 0.0),
                                 (catch_up + 2 * NS, 1.0), (15 * US, 1.0)),
        "itrig": itrig,
    }
    for k, peak in enumerate(cells):
        columns[f"icol{k}"] = peak * isrc / 1.33
    for k, share in enumerate(limits):
        columns[f"irlim{k}"] = share * itrig
    columns["rlim_w_um"] = np.full_like(t, 2.0)
    return columns


HBM_FIGURES = ["vpeak_v", "trigger_hold_us", "trigger_end_us", "t_clamp_ns", "itrig_peak_ma", "icell_max_ma",
               "rlim_ma_um", "firings"]


@pytest.mark.parametrize("cells, limits", [
    ((0.7, 0.2, 0.4), (0.3, -0.5, 0.2)),
    ((0.4, 0.7, 0.2), (-0.5, 0.2, 0.3)),
    ((0.2, 0.4, 0.7), (0.2, 0.3, -0.5)),
])
def test_hbm_figures(cells, limits, tmp_path, capsys):
    figures = measure_columns("hbm", hbm_columns(cells, limits=limits), tmp_path, capsys)
    start = 10.02 * NS
    assert list(figures) == HBM_FIGURES
    assert figures["vpeak_v"] == pytest.approx(5.8)
    assert figures["trigger_hold_us"] == pytest.approx((20 * NS + 0.5 * US * np.log(500) - start) / US, abs=1e-3)
    assert figures["trigger_end_us"] == pytest.approx((8.975 * US - start) / US, abs=1e-3)
    assert figures["t_clamp_ns"] == pytest.approx(2.78, abs=1e-3)
    assert figures["itrig_peak_ma"] == pytest.approx(5.0)
    assert figures["icell_max_ma"] == pytest.approx(700.0)
    assert figures["rlim_ma_um"] == pytest.approx(2.5 / 2.0)
    assert figures["firings"] == 1


def test_hbm_limit_current_takes_the_largest_magnitude_of_either_sign(tmp_path, capsys):
    for limits, density in [((0.4, -0.3), 1.0), ((-0.3, 0.4), 1.0), ((0.1, 0.2), 0.5)]:
        columns = hbm_columns(cells=(0.4, 0.7), limits=limits)
        assert measure_columns("hbm", columns, tmp_path, capsys)["rlim_ma_um"] == pytest.approx(density)


def test_hbm_counts_every_firing(tmp_path, capsys):
    figures = measure_columns("hbm", hbm_columns(refires=2), tmp_path, capsys)
    assert figures["firings"] == 3
    assert figures["itrig_peak_ma"] == pytest.approx(5.0)


def test_hbm_en_benches_measure_as_hbm(tmp_path, capsys):
    columns = hbm_columns()
    figures = measure_columns("hbm", columns, tmp_path, capsys)
    assert measure_columns("hbm_en", columns, tmp_path, capsys) == figures
    assert measure_columns("hbm_en_high", columns, tmp_path, capsys) == figures


def test_hbm_trigger_that_never_falls_runs_to_the_end(tmp_path, capsys):
    figures = measure_columns("hbm", hbm_columns(itrig=lambda t: 5e-3 * ramp(t, 10 * NS, 10 * NS)), tmp_path, capsys)
    assert figures["trigger_hold_us"] == pytest.approx(15.0 - 0.01002, abs=1e-4)
    assert figures["trigger_end_us"] == pytest.approx(15.0 - 0.01002, abs=1e-4)


def test_hbm_without_trigger_reports_zero_with_a_note(tmp_path, capsys):
    columns = hbm_columns(itrig=lambda t: piecewise(t, (0.0, 0.0), (1 * US, 5e-6), (2 * US, 0.0), (15 * US, 0.0)))
    code, figures, err = run("hbm", write_table(tmp_path / "hbm.dat", columns), capsys)
    assert code == 0
    assert figures["trigger_hold_us"] == 0.0
    assert figures["trigger_end_us"] == pytest.approx(1.8 - 0.01002, abs=1e-6)
    assert "10 uA" in err


def test_hbm_clamp_that_takes_over_late_fails(tmp_path, capsys):
    code, figures, err = run("hbm", write_table(tmp_path / "hbm.dat", hbm_columns(catch_up=70 * NS)), capsys)
    assert code != 0 and not figures and "90%" in err


def test_hbm_cell_columns(tmp_path, capsys):
    gap = hbm_columns(cells=(0.4, 0.7))
    gap["icol2"] = gap.pop("icol1")
    for columns in [hbm_columns(cells=()), gap]:
        code, figures, _ = run("hbm", write_table(tmp_path / "hbm.dat", columns), capsys)
        assert code != 0 and not figures


def without(columns, *names):
    return {name: values for name, values in columns.items() if name not in names}


def limit_faults():
    columns = hbm_columns()
    gap = without(columns, "irlim1")
    gap["irlim3"] = columns["irlim1"]
    zero_width = dict(columns, rlim_w_um=np.zeros_like(columns["time"]))
    sloped_width = dict(columns, rlim_w_um=np.linspace(2.0, 2.2, columns["time"].size))
    return [
        (without(columns, "irlim0", "irlim1", "irlim2"), "irlim"),
        (without(columns, "rlim_w_um"), "rlim_w_um"),
        (gap, "irlim"),
        (without(columns, "irlim2"), "irlim"),
        (zero_width, "rlim_w_um"),
        (sloped_width, "rlim_w_um"),
    ]


@pytest.mark.parametrize("bench", ["hbm", "hbm_powered"])
def test_hbm_without_proper_limit_columns_fails(bench, tmp_path, capsys):
    for columns, word in limit_faults():
        code, figures, err = run(bench, write_table(tmp_path / f"{bench}.dat", columns), capsys)
        assert code != 0 and not figures and word in err


# POWERED AND REPEATED HBM

def powered_columns(ramp_firing=False, **changes):
    # 150 us of supply ramp and settle, then the hbm_columns discharge with 0.25 uA of standby current
    settle = 150 * US
    t = np.arange(0, 150) * US
    supply = ramp(t, 0.0, 50 * US)
    itrig = 0.2e-6 * supply
    if ramp_firing:
        itrig = itrig + piecewise(t, (0.0, 0.0), (20 * US, 0.0), (21 * US, 1.5e-3), (22 * US, 0.0), (settle, 0.0))
    zap = hbm_columns(**changes)
    prefix = {
        "time": t,
        "vsrc": np.zeros_like(t),
        "vpad": 3.3 * supply,
        "isrc": np.where(t < 50 * US, 66e-6, 0.0) + 0.25e-6 * supply,
        "ivdd": 0.25e-6 * supply,
        "itrig": itrig,
        "rlim_w_um": np.full_like(t, 2.0),
    }
    for name in zap:
        if name.startswith("icol"):
            prefix[name] = np.zeros_like(t)
        elif name.startswith("irlim"):
            prefix[name] = -0.5 * itrig
    zap["time"] = zap["time"] + settle
    zap["isrc"] = zap["isrc"] + 0.25e-6
    zap["ivdd"] = zap["ivdd"] + 0.25e-6
    return {name: np.concatenate([prefix[name], zap[name]]) for name in zap}


@pytest.mark.parametrize("ramp_firing, count", [(False, 1), (True, 2)])
def test_hbm_powered_figures(ramp_firing, count, tmp_path, capsys):
    figures = measure_columns("hbm_powered", powered_columns(ramp_firing), tmp_path, capsys)
    start = 10.02 * NS
    assert list(figures) == HBM_FIGURES + ["took_over", "icell_end_ua"]
    assert figures["vpeak_v"] == pytest.approx(5.8)
    assert figures["trigger_hold_us"] == pytest.approx((20 * NS + 0.5 * US * np.log(500) - start) / US, abs=1e-3)
    assert figures["trigger_end_us"] == pytest.approx((8.975 * US - start) / US, abs=1e-3)
    assert figures["t_clamp_ns"] == pytest.approx(2.78, abs=1e-3)
    assert figures["itrig_peak_ma"] == pytest.approx(5.0)
    assert figures["icell_max_ma"] == pytest.approx(700.0)
    assert figures["rlim_ma_um"] == pytest.approx(1.25)
    assert figures["firings"] == count
    assert figures["icell_end_ua"] == pytest.approx(0.25)


def test_hbm_powered_clamp_that_never_takes_over_keeps_its_peak(tmp_path, capsys):
    code, figures, err = run("hbm_powered", write_table(tmp_path / "hbm_powered.dat", powered_columns(catch_up=70 * NS)),
                             capsys)
    assert code == 0 and "takeover not reached" in err
    assert "t_clamp_ns" not in figures
    assert figures["took_over"] == 0
    assert figures["vpeak_v"] == pytest.approx(5.8)
    assert figures["icell_end_ua"] == pytest.approx(0.25)


def test_hbm_powered_without_a_discharge_fails(tmp_path, capsys):
    columns = powered_columns()
    columns["vsrc"] = np.zeros_like(columns["time"])
    code, figures, err = run("hbm_powered", write_table(tmp_path / "hbm_powered.dat", columns), capsys)
    assert code != 0 and not figures and "vsrc" in err


# Worst figure of each kind: vpeak_v on A, trigger_hold_us on C, trigger_end_us, t_clamp_ns,
# itrig_peak_ma and firings on B, icell_max_ma on C, rlim_ma_um on A
ZAPS = {
    "A": dict(swing=2.6, tau=0.6 * US, trigger_peak=5e-3, bump=8.0 * US, catch_up=11 * NS, cells=(0.4, 0.7, 0.2),
              limits=(0.3, -0.5, 0.2)),
    "B": dict(swing=2.0, tau=0.5 * US, trigger_peak=4e-3, bump=9.0 * US, catch_up=12 * NS, cells=(0.9, 0.1, 0.3),
              limits=(-0.6, 0.2, 0.2), refires=1),
    "C": dict(swing=2.3, tau=0.3 * US, trigger_peak=6e-3, bump=7.5 * US, catch_up=10.5 * NS, cells=(0.5, 0.95, 0.6),
              limits=(0.1, 0.2, 0.4)),
}


def repeat_columns(order, step=1500.0, gap=100e-3, **changes):
    parts = []
    for position, name in enumerate(order):
        zap = hbm_columns(step=step, **dict(ZAPS[name], **changes.get(name, {})))
        zap["time"] = zap["time"] + position * gap
        zap["vsrc"] = zap["vsrc"] + position * step
        parts.append(zap)
    return {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}


@pytest.mark.parametrize("order", ["ABC", "CBA", "BCA", "CAB"])
def test_hbm_repeat_takes_the_worst_zap(order, tmp_path, capsys):
    figures = measure_columns("hbm_repeat", repeat_columns(order), tmp_path, capsys)
    start = 10.02 * NS
    assert list(figures) == HBM_FIGURES + ["zaps"]
    assert figures["vpeak_v"] == pytest.approx(5.9)
    assert figures["trigger_hold_us"] == pytest.approx((20 * NS + 0.3 * US * np.log(600) - start) / US, abs=1e-3)
    assert figures["trigger_end_us"] == pytest.approx((9.975 * US - start) / US, abs=1e-3)
    assert figures["t_clamp_ns"] == pytest.approx(3.78, abs=1e-3)
    assert figures["itrig_peak_ma"] == pytest.approx(4.0)
    assert figures["icell_max_ma"] == pytest.approx(950.0)
    assert figures["rlim_ma_um"] == pytest.approx(1.25)
    assert figures["firings"] == 2
    assert figures["zaps"] == 3


def test_hbm_repeat_needs_three_zaps(tmp_path, capsys):
    for columns, found in [(repeat_columns("AB"), 2), (hbm_columns(), 1)]:
        code, figures, err = run("hbm_repeat", write_table(tmp_path / "hbm_repeat.dat", columns), capsys)
        assert code != 0 and not figures and f"vsrc: {found}," in err


def test_hbm_repeat_names_the_zap_that_fails(tmp_path, capsys):
    columns = repeat_columns("ABC", B={"catch_up": 70 * NS})
    code, figures, err = run("hbm_repeat", write_table(tmp_path / "hbm_repeat.dat", columns), capsys)
    assert code != 0 and not figures and "zap 2" in err and "90%" in err


# OVERSHOOT, LIVE, STANDBY, TLP

def overshoot_columns(vpad_end=3.3):
    t = np.arange(0, 20_001, 4) * NS
    vpad = piecewise(t, (0.0, 3.3), (1000 * NS, 3.3), (1010 * NS, 4.5), (1210 * NS, 4.5), (1300 * NS, 3.1),
                     (2000 * NS, 3.1), (4000 * NS, 3.3), (19 * US, 3.3), (20 * US, vpad_end))
    return {
        "time": t,
        "vsrc": piecewise(t, (0.0, 3.3), (1000 * NS, 3.3), (1010 * NS, 5.0), (1200 * NS, 5.0), (1210 * NS, 3.3),
                          (20 * US, 3.3)),
        "vpad": vpad,
        "ivdd": piecewise(t, (0.0, 0.0), (1010 * NS, 0.4), (2000 * NS, 1e-6), (20 * US, 0.25e-6)),
        "itrig": piecewise(t, (0.0, 0.0), (1012 * NS, 2e-3), (1500 * NS, 0.0), (20 * US, 0.0)),
    }


def test_overshoot_figures(tmp_path, capsys):
    figures = measure_columns("overshoot", overshoot_columns(), tmp_path, capsys)
    assert list(figures) == ["recover_us", "icell_end_ua", "itrig_peak_ma", "firings"]
    assert figures["recover_us"] == pytest.approx(3.67 - 1.205, abs=1e-6)
    assert figures["icell_end_ua"] == pytest.approx(0.25)
    assert figures["itrig_peak_ma"] == pytest.approx(2.0)
    assert figures["firings"] == 1


def test_overshoot_recovery_limits(tmp_path, capsys):
    assert measure_columns("overshoot", overshoot_columns(vpad_end=3.4), tmp_path, capsys)["recover_us"] == (
        pytest.approx(20 - 1.205))
    columns = overshoot_columns()
    columns["vpad"] = np.full_like(columns["time"], 3.3)
    assert measure_columns("overshoot", columns, tmp_path, capsys)["recover_us"] == 0.0


def live_columns(trigger_off=8 * US):
    t = np.arange(0, 20_001, 4) * NS
    return {
        "time": t,
        "vsrc": piecewise(t, (0.0, 0.0), (1 * US, 3.3), (5 * US, 3.3), (5.01 * US, 0.0), (20 * US, 0.0)),
        "ivdd": piecewise(t, (0.0, 0.0), (1 * US, 1e-3), (20 * US, 0.1e-6)),
        "itrig": piecewise(t, (0.0, 0.0), (1 * US, 0.0), (1.1 * US, 2e-3), (trigger_off - 2 * US, 2e-3),
                           (trigger_off, 0.0), (20 * US, 0.0)),
    }


@pytest.mark.parametrize("bench", ["live", "live_ilim"])
def test_live_figures(bench, tmp_path, capsys):
    figures = measure_columns(bench, live_columns(), tmp_path, capsys)
    assert list(figures) == ["icell_end_ua", "trigger_end_us", "firings"]
    assert figures["icell_end_ua"] == pytest.approx(0.1)
    assert figures["trigger_end_us"] == pytest.approx(7.999 - 5.005, abs=1e-6)
    assert figures["firings"] == 1
    assert measure_columns(bench, live_columns(trigger_off=3.5 * US), tmp_path, capsys)["trigger_end_us"] == 0.0


def test_standby_mean_of_last_ten_microseconds(tmp_path, capsys):
    t = np.array([0.0, 7.0, 14.0, 21.0, 28.0, 30.0]) * US
    columns = {"time": t, "ivdd": 10e-9 + t * 1e-3, "ien": 4e-9 - t * 0.5e-3}
    figures = measure_columns("standby", columns, tmp_path, capsys)
    assert list(figures) == ["idd_na", "itotal_na"]
    assert figures["idd_na"] == pytest.approx(35.0)
    assert figures["itotal_na"] == pytest.approx(35.0 + 4.0 - 12.5)
    short = {name: values[:2] for name, values in columns.items()}
    for table in [short, without(columns, "ien")]:
        code, figures, _ = run("standby", write_table(tmp_path / "bad.dat", table), capsys)
        assert code != 0 and not figures


def test_power_cycle_figures(tmp_path, capsys):
    t = np.arange(0, 1001) * 0.1 * US
    columns = {
        "time": t,
        "ivdd": piecewise(t, (0.0, 0.0), (5 * US, 30e-6), (10 * US, 1e-9), (65 * US, 12e-6), (70 * US, 1e-9),
                          (100 * US, 1e-9)),
        "itrig": piecewise(t, (0.0, 0.0), (4 * US, 0.0), (5 * US, 1.2e-3), (6 * US, 0.0), (64 * US, 0.0),
                           (65 * US, 1.2e-3), (66 * US, 0.0), (100 * US, 0.0)),
    }
    figures = measure_columns("power_cycle", columns, tmp_path, capsys)
    assert list(figures) == ["icell_peak_ua", "firings"]
    assert figures["icell_peak_ua"] == pytest.approx(30.0)
    assert figures["firings"] == 2
    code, figures, err = run("power_cycle", write_table(tmp_path / "bad.dat", without(columns, "itrig")), capsys)
    assert code != 0 and not figures and "itrig" in err


def tlp_pulse_columns():
    t = np.arange(0, 301, 3) * NS
    return {
        "time": t,
        "vsrc": piecewise(t, (0.0, 0.0), (10 * NS, 0.0), (20 * NS, 72.0), (110 * NS, 72.0), (120 * NS, 0.0),
                          (300 * NS, 0.0)),
        "vpad": piecewise(t, (0.0, 0.0), (20 * NS, 4.0), (150 * NS, 5.3), (300 * NS, 0.0)),
        "ivdd": piecewise(t, (0.0, 0.0), (20 * NS, 1.0), (150 * NS, 1.26), (300 * NS, 0.0)),
    }


def test_tlp_window_from_half_rise(tmp_path, capsys):
    columns = tlp_pulse_columns()
    columns.update(tlp_budget_columns(columns["time"]))
    figures = measure_columns("tlp", columns, tmp_path, capsys)
    assert figures["vpad_v"] == pytest.approx(4.75, abs=1e-6)
    assert figures["i_a"] == pytest.approx(1.15, abs=1e-6)


# Node voltages of the budget, flat but for the top-level VDD pin, which
# steps up in the window so that its mean is read there
BUDGET_NODES = {"vpin": 4.6, "varray": 4.5, "vsarray": 0.05, "vdriver": 4.5, "vtrigd": 2.5, "vtrig": 2.3,
                "vbase": 1.0, "itrig": 0.6}


def tlp_budget_columns(t, **changes):
    nodes = dict(BUDGET_NODES, **changes)
    columns = {name: np.full_like(t, value) for name, value in nodes.items()}
    columns["vpin"] = piecewise(t, (0.0, 0.0), (30 * NS, 0.0), (31 * NS, nodes["vpin"]), (300 * NS, nodes["vpin"]))
    return columns


def tlp_columns(t, **changes):
    columns = {
        "time": t,
        "vsrc": piecewise(t, (0.0, 0.0), (10 * NS, 0.0), (20 * NS, 72.0), (110 * NS, 72.0), (120 * NS, 0.0),
                          (300 * NS, 0.0)),
        "vpad": np.full_like(t, 5.3),
        "ivdd": np.full_like(t, 1.33),
    }
    columns.update(tlp_budget_columns(t, **changes))
    return columns


def test_tlp_budget(tmp_path, capsys):
    figures = measure_columns("tlp", tlp_columns(np.arange(0, 301, 1) * NS), tmp_path, capsys)
    expected = {"vpad_v": 5.3, "i_a": 1.33, "itrig_a": 0.6, "rail_v": 0.7, "array_wiring_v": 0.15, "array_v": 4.45,
                "driver_wiring_v": 0.1, "inv3_v": 2.0, "trig_wiring_v": 0.2, "rlim_v": 1.3, "vbe_v": 0.95}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_tlp_budget_follows_the_nodes_and_their_signs(tmp_path, capsys):
    # A base above the trigger node reads a negative drop across R_lim
    figures = measure_columns("tlp", tlp_columns(np.arange(0, 301, 1) * NS, vtrig=1.0, vbase=2.3), tmp_path, capsys)
    assert figures["rlim_v"] == pytest.approx(-1.3)
    assert figures["trig_wiring_v"] == pytest.approx(1.5)
    assert figures["vbe_v"] == pytest.approx(2.25)


@pytest.mark.parametrize("missing", ["vpin", "varray", "vsarray", "vdriver", "vtrigd", "vtrig", "vbase", "itrig"])
def test_tlp_without_a_budget_node_fails(missing, tmp_path, capsys):
    columns = without(tlp_columns(np.arange(0, 301, 1) * NS), missing)
    code, figures, err = run("tlp", write_table(tmp_path / "tlp.dat", columns), capsys)
    assert code != 0 and not figures and missing in err


def test_macro_tlp_reads_the_pad_alone(tmp_path, capsys):
    columns = tlp_pulse_columns()
    t = columns["time"]
    figures = measure_columns("macro_tlp", columns, tmp_path, capsys)
    assert list(figures) == ["vpad_v", "i_a"]
    assert figures["vpad_v"] == pytest.approx(4.75, abs=1e-6)
    assert figures["i_a"] == pytest.approx(1.15, abs=1e-6)
    for missing in ["vpad", "vsrc", "ivdd"]:
        code, figures, err = run("macro_tlp", write_table(tmp_path / "bad.dat", without(columns, missing)), capsys)
        assert code != 0 and not figures and missing in err
    late = dict(columns, vsrc=piecewise(t, (0.0, 0.0), (250 * NS, 0.0), (260 * NS, 72.0), (300 * NS, 72.0)))
    code, figures, err = run("macro_tlp", write_table(tmp_path / "late.dat", late), capsys)
    assert code != 0 and not figures


# BLOCK BENCHES

def detector_columns(t, fire, release):
    return {
        "time": t,
        "vsup": piecewise(t, (0.0, 0.0), (10 * NS, 0.0), (12 * NS, 5.0), (6 * US, 5.0)),
        "itrig": piecewise(t, (0.0, 0.0), (fire, 0.0), (fire + 10 * NS, 0.5), (release - 10 * NS, 0.5),
                           (release, 0.0), (6 * US, 0.0)),
        "vn1": np.zeros_like(t),
        "vres": np.full_like(t, 5.0),
    }


def test_detector_ontime_from_edge_to_release(tmp_path, capsys):
    # The supply passes 10% at 10.2 ns; itrig falls through 10 uA 0.2 ns before 2.1 us
    t = np.linspace(0, 6 * US, 60001)
    figures = measure_columns("detector_ontime", detector_columns(t, 20 * NS, 2.1 * US), tmp_path, capsys)
    assert figures["ontime_us"] == pytest.approx(2.1 - 0.0102, abs=2e-4)


def test_detector_ontime_runs_to_the_end_when_never_released(tmp_path, capsys):
    t = np.linspace(0, 6 * US, 60001)
    columns = detector_columns(t, 20 * NS, 7 * US)
    figures = measure_columns("detector_ontime", columns, tmp_path, capsys)
    assert figures["ontime_us"] == pytest.approx(6 - 0.0102, abs=2e-4)


def test_detector_ontime_is_zero_without_a_firing(tmp_path, capsys):
    t = np.linspace(0, 6 * US, 6001)
    columns = detector_columns(t, 20 * NS, 2 * US)
    columns["itrig"] = np.full_like(t, 0.5e-3)
    code, figures, err = run("detector_ontime", write_table(tmp_path / "d.dat", columns), capsys)
    assert code == 0 and figures["ontime_us"] == 0.0
    assert "did not fire" in err


def test_driver_trigger_settled_current(tmp_path, capsys):
    t = np.arange(0, 401) * NS
    columns = {
        "time": t,
        "vn1": piecewise(t, (0.0, 5.0), (20 * NS, 5.0), (22 * NS, 0.0), (400 * NS, 0.0)),
        "itrig": piecewise(t, (0.0, 0.0), (22 * NS, 0.0), (60 * NS, 0.6), (300 * NS, 0.6), (400 * NS, 0.4)),
        "vtrig": np.zeros_like(t),
    }
    figures = measure_columns("driver_trigger", columns, tmp_path, capsys)
    assert figures["itrig_ma"] == pytest.approx(500.0, abs=1e-6)


def test_driver_trigger_needs_a_falling_n1(tmp_path, capsys):
    t = np.arange(0, 401) * NS
    columns = {"time": t, "vn1": np.full_like(t, 5.0), "itrig": np.full_like(t, 0.6), "vtrig": np.zeros_like(t)}
    code, _, err = run("driver_trigger", write_table(tmp_path / "d.dat", columns), capsys)
    assert code == 1 and "n1 does not fall" in err


def array_columns(t, shares):
    columns = {
        "time": t,
        "vsrc": piecewise(t, (0.0, 0.0), (10 * NS, 0.0), (20 * NS, 72.0), (110 * NS, 72.0), (120 * NS, 0.0),
                          (300 * NS, 0.0)),
        "vpad": piecewise(t, (0.0, 0.0), (20 * NS, 4.0), (150 * NS, 5.3), (300 * NS, 0.0)),
        "ivdd": piecewise(t, (0.0, 0.0), (20 * NS, 1.0), (150 * NS, 1.26), (300 * NS, 0.0)),
    }
    for k, share in enumerate(shares):
        columns[f"icol{k}"] = share * columns["ivdd"]
    return columns


@pytest.mark.parametrize("shares, expected", [([0.06, 0.03, 0.06], 0.5), ([0.03, 0.06, 0.06], 0.5),
                                              ([0.06, 0.06, 0.06], 1.0)])
def test_array_on_least_cell_share(tmp_path, capsys, shares, expected):
    t = np.arange(0, 301, 3) * NS
    figures = measure_columns("array_on", array_columns(t, shares), tmp_path, capsys)
    assert figures["vpad_v"] == pytest.approx(4.75, abs=1e-6)
    assert figures["icell_min_ratio"] == pytest.approx(expected, abs=1e-9)


def test_array_on_needs_cell_columns(tmp_path, capsys):
    t = np.arange(0, 301, 3) * NS
    code, _, err = run("array_on", write_table(tmp_path / "a.dat", array_columns(t, [])), capsys)
    assert code == 1 and "no icol columns" in err


# FILES

def test_ramp_case_from_the_current_folder(monkeypatch, capsys):
    monkeypatch.chdir(CASES)
    assert measure.main(["ramp"]) == 0
    assert capsys.readouterr().out == "icell_peak_ua = 42\nfirings = 0\n"


@pytest.mark.parametrize("bench, name", [
    ("ramp", "absent.dat"),
    ("hbm", "ramp.dat"),
    ("ramp", "garbled.dat"),
    ("ramp", "nan.dat"),
    ("ramp", "header_only.dat"),
    ("ramp", "backwards.dat"),
    ("ramp", "short_row.dat"),
])
def test_bad_tables_fail(bench, name, capsys):
    code, figures, err = run(bench, CASES / name, capsys)
    assert code != 0 and not figures and err


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "ramp.dat"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_command_line_script(tmp_path):
    write_table(tmp_path / "ramp.dat", {"time": np.array([0.0, 1.0]), "ivdd": np.array([0.0, 2e-6]),
                                        "itrig": np.array([0.0, 2e-3])})
    script = CASES.parents[1] / "benches" / "measure.py"
    good = subprocess.run([sys.executable, str(script), "ramp"], cwd=tmp_path, capture_output=True, text=True)
    write_table(tmp_path / "no_ivdd.dat", {"time": np.array([0.0, 1.0]), "itrig": np.array([0.0, 2e-6])})
    bad = subprocess.run([sys.executable, str(script), "standby", "--data", "no_ivdd.dat"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert (good.returncode, good.stdout) == (0, "icell_peak_ua = 2\nfirings = 1\n")
    assert bad.returncode != 0 and not bad.stdout and "ivdd" in bad.stderr


# SNAPBACK SWEEP

def snapback_columns(vt1, vh, ron_ohm, width_um=160.0):
    current = np.logspace(-6, 0, 601)
    voltage = np.where(
        current <= 1e-3,
        vt1 * (0.9 + 0.1 * (np.log10(current) + 6) / 3),
        np.maximum(vh, vt1 - (vt1 - vh) * (np.log10(current) + 3) / 1.5) + ron_ohm * current,
    )
    return {"time": np.linspace(0, 1e-3, current.size), "vcell": voltage, "icell": current,
            "width_um": np.full(current.size, width_um)}


def test_lnpn_cell_figures(tmp_path, capsys):
    write_table(tmp_path / "lnpn_cell_hot.dat", snapback_columns(6.5, 4.4, 2.0))
    code, figures, _ = run("lnpn_cell", write_table(tmp_path / "lnpn_cell.dat", snapback_columns(7.0, 4.8, 4.0)), capsys)
    assert code == 0
    assert figures["vt1_v"] == pytest.approx(7.0, abs=0.02)
    assert figures["vh_v"] == pytest.approx(4.8 + 4.0 * 10 ** -1.5, abs=0.02)
    assert figures["ron_ohm_mm"] == pytest.approx(4.0 * 0.16, rel=0.02)
    assert figures["vhold_3v6_70c_v"] == pytest.approx(4.4 + 2.0 * 10 ** -1.5, abs=0.02)


def test_lnpn_cell_without_snapback_or_hot_sweep_fails(tmp_path, capsys):
    flat = snapback_columns(7.0, 4.8, 4.0)
    flat["vcell"] = np.linspace(1.0, 8.0, flat["icell"].size)
    write_table(tmp_path / "lnpn_cell_hot.dat", flat)
    code, _, err = run("lnpn_cell", write_table(tmp_path / "lnpn_cell.dat", flat), capsys)
    assert code == 1 and "snaps back" in err

    (tmp_path / "lnpn_cell_hot.dat").unlink()
    code, _, err = run("lnpn_cell", write_table(tmp_path / "lnpn_cell.dat", snapback_columns(7.0, 4.8, 4.0)), capsys)
    assert code == 1 and "lnpn_cell_hot.dat" in err


# SECOND DISCHARGE

def test_hbm_rearm_judges_the_second_discharge(tmp_path, capsys):
    first = hbm_columns()
    second = hbm_columns(cells=(0.9, 0.1, 0.3))
    # Second event lower on the pad, so a measure that looked at the first would read 5.8 V
    second["vpad"] = 3.3 + 1.5 * (second["vpad"] - 3.3) / 2.5
    second["vsrc"] = second["vsrc"] + 2000.0
    offset = 20 * US
    columns = {name: np.concatenate([first[name], second[name][1:]]) for name in first}
    columns["time"] = np.concatenate([first["time"], second["time"][1:] + offset])
    figures = measure_columns("hbm_rearm", columns, tmp_path, capsys)
    assert figures["vpeak_v"] == pytest.approx(4.8)
    assert figures["icell_max_ma"] == pytest.approx(900.0)
    assert figures["t_clamp_ns"] == pytest.approx(2.78, abs=1e-3)
    assert figures["firings"] == 1


def test_hbm_rearm_without_a_second_discharge_fails(tmp_path, capsys):
    code, figures, err = run("hbm_rearm", write_table(tmp_path / "hbm_rearm.dat", hbm_columns()), capsys)
    assert code != 0 and not figures and "second discharge" in err
