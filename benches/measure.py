#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

RISE = 1
FALL = -1

FIRED = 1e-3  # itrig level that counts as a firing
OFF = 10e-6  # itrig level below which the trigger is off again
RELEASE_DWELL = 1e-9  # time below OFF that ends a firing
ZAP_LEAD = 5e-9  # hbm_repeat windows open this long before each edge


class MeasureError(Exception):
    pass


# TABLE

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header_number, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_number}: no header of vector names (set wr_vecnames)")
    if names[0] != "time":
        raise MeasureError(f"{path}:{header_number}: first column is {names[0]!r}, not 'time' (set wr_singlescale)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_number}: repeated column name")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    time = data[:, 0]

    # Repeated time stamps are accepted: wrdata prints nine significant digits,
    # and the solver steps near breakpoints can be shorter than that.
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasureError(f"{path}: time goes backwards after {time[backwards[0]]:g} s")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: run has zero length")

    return {name: data[:, k] for k, name in enumerate(names)}


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"missing column {name!r}") from None


def indexed_columns(table, prefix):
    pattern = re.compile(rf"{prefix}(0|[1-9][0-9]*)")
    indices = sorted(int(match.group(1)) for name in table if (match := pattern.fullmatch(name)))
    if indices != list(range(len(indices))):
        raise MeasureError(f"{prefix} columns are not {prefix}0 to {prefix}{len(indices) - 1}: found indices {indices}")
    return [f"{prefix}{k}" for k in indices]


def cell_columns(table):
    return indexed_columns(table, "icol")


def constant(table, name):
    values = column(table, name)
    if np.ptp(values) > 1e-6 * abs(float(values[0])):
        raise MeasureError(f"{name} is not constant")
    return float(values[0])


def peak_over(table, names):
    if not names:
        raise MeasureError("no columns to take a peak over")
    return max(float(np.max(column(table, name))) for name in names)


# CROSSINGS

def crossings(t, y, level, direction):
    # Rising: from below the level to at or above it. Falling: the reverse.
    below = y < level
    if direction == RISE:
        hits = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == FALL:
        hits = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise ValueError(f"direction must be RISE or FALL, not {direction!r}")

    before, after = y[hits], y[hits + 1]
    fraction = (level - before) / (after - before)
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def first_crossing(t, y, level, direction, after=None):
    times = crossings(t, y, level, direction)
    if after is not None:
        times = times[times >= after]
    return float(times[0]) if times.size else None


def last_crossing(t, y, level, direction):
    times = crossings(t, y, level, direction)
    return float(times[-1]) if times.size else None


def first_time_where(t, *margins):
    # Earliest time at which every margin is at or above zero, each margin
    # taken as linear between samples; None if there is no such time.
    lower = np.zeros(t.size - 1)
    upper = np.ones(t.size - 1)
    for margin in margins:
        before, after = margin[:-1], margin[1:]
        with np.errstate(divide="ignore", invalid="ignore"):
            zero = np.where(before != after, before / (before - after), 0.0)
        entering = (before < 0) & (after >= 0)
        leaving = (before >= 0) & (after < 0)
        outside = (before < 0) & (after < 0)
        lower = np.where(entering, np.maximum(lower, zero), lower)
        upper = np.where(leaving, np.minimum(upper, zero), upper)
        upper = np.where(outside, -1.0, upper)

    hits = np.flatnonzero(lower <= upper)
    if not hits.size:
        return None
    i = hits[0]
    return float(t[i] + lower[i] * (t[i + 1] - t[i]))


def first_above(t, y, level):
    return first_time_where(t, y - level)


def rising_edges(t, y):
    # A run of intervals steeper than 1% of the steepest is one edge, and runs
    # that climb less than half the largest are dropped as ripple. Samples that
    # repeat both time and value are removed first so that they cannot split an edge.
    moved = np.concatenate(([True], (np.diff(t) > 0) | (np.diff(y) != 0)))
    t, y = t[moved], y[moved]
    dt, dy = np.diff(t), np.diff(y)
    timed = dt > 0
    slope = np.divide(dy, dt, out=np.zeros_like(dy), where=timed)
    steepest = float(np.max(slope, initial=0.0))
    fast = (dy > 0) & (~timed | (slope > 0.01 * steepest))

    bounds = np.diff(np.concatenate(([0], fast.astype(int), [0])))
    starts, stops = np.flatnonzero(bounds == 1), np.flatnonzero(bounds == -1)
    if not starts.size:
        return []
    climb = y[stops] - y[starts]
    return [float(time) for time in t[starts[climb >= 0.5 * np.max(climb)]]]


# WINDOWS

def clip(t, start, stop, *columns):
    # Samples from start to stop, with the two ends interpolated
    if not t[0] <= start <= stop <= t[-1]:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s is outside the run {t[0]:.6g} s to {t[-1]:.6g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    clipped = [np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)])) for y in columns]
    return (times, *clipped)


def window_mean(t, y, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:.6g} s to {stop:.6g} s")
    times, values = clip(t, start, stop, y)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def stays_below_from(t, y, level, start=None):
    # Time from which y stays below level to the end of the run, searched from
    # start; start itself if y is below throughout, None if it ends at or above.
    if start is None:
        start = float(t[0])
    times, values = clip(t, start, float(t[-1]), y)
    if values[-1] >= level:
        return None
    last = last_crossing(times, values, level, FALL)
    return start if last is None else last


def stays_within_from(t, y, low, high, start=None):
    upper = stays_below_from(t, y, high, start)
    lower = stays_below_from(t, -y, -low, start)
    if upper is None or lower is None:
        return None
    return max(upper, lower)


# SHARED STEPS

def positive_peak(y, name):
    peak = float(np.max(y))
    if peak <= 0:
        raise MeasureError(f"{name} never rises above zero")
    return peak


def last_fall(t, y, level, name):
    time = last_crossing(t, y, level, FALL)
    if time is None:
        raise MeasureError(f"{name} never falls through {level:.6g}")
    return time


def settle_from(t, y, level, start):
    settled = stays_below_from(t, y, level, start)
    return (float(t[-1]) if settled is None else settled) - start


def firings(table):
    # A firing is itrig rising through FIRED while the trigger is off, which it
    # is from the start and again once itrig has stayed below OFF for
    # RELEASE_DWELL. A wobble about FIRED on one edge is one firing, and so is
    # the turn-on of a powered zap: inv3's drain junction and gate overlap pass
    # a milliamp or two while the pad climbs, and as n3 falls the current
    # swings below zero for about 0.1 ns before the driver's own current rises.
    # A release and a second firing take far longer than RELEASE_DWELL: the
    # trigger falls over tens of nanoseconds, and the driver takes about 1 ns
    # from the detector to its current. A run that starts at FIRED counts one.
    t = column(table, "time")
    itrig = column(table, "itrig")
    count, off, below_since = 0, True, None
    for time, value in zip(t, itrig):
        if value < OFF:
            if below_since is None:
                below_since = time
            continue
        if below_since is not None and time - below_since >= RELEASE_DWELL:
            off = True
        below_since = None
        if off and value >= FIRED:
            count, off = count + 1, False
    return count


def limit_density(table, limits):
    width = constant(table, "rlim_w_um")
    if width <= 0:
        raise MeasureError(f"rlim_w_um is {width:g}, not a positive width")
    peak = max(float(np.max(np.abs(column(table, name)))) for name in limits)
    return peak * 1e3 / width


# BENCHES

def measure_hbm(table, notes=None, require_takeover=True):
    t = column(table, "time")
    vsrc = column(table, "vsrc")
    vpad = column(table, "vpad")
    isrc = column(table, "isrc")
    ivdd = column(table, "ivdd")
    itrig = column(table, "itrig")
    cells = cell_columns(table)
    if not cells:
        raise MeasureError("no icol columns for icell_max_ma")
    limits = indexed_columns(table, "irlim")
    if len(limits) != len(cells):
        raise MeasureError(f"{len(limits)} irlim columns for {len(cells)} icol columns")

    start = first_above(t, vsrc, 0.01 * positive_peak(vsrc, "vsrc"))
    figures = {"vpeak_v": float(np.max(vpad))}

    # Trigger hold
    peak = int(np.argmax(itrig))
    if itrig[peak] <= 10e-6:
        hold = 0.0
        if notes is not None:
            notes.append("itrig never exceeds 10 uA: the detector did not trigger")
    else:
        fall = first_crossing(t, itrig, 10e-6, FALL, after=t[peak])
        hold = (float(t[-1]) if fall is None else fall) - start
    figures["trigger_hold_us"] = hold * 1e6
    figures["trigger_end_us"] = settle_from(t, itrig, 1e-6, start) * 1e6

    # Clamp takeover
    drive_peak = int(np.argmax(isrc))
    drive_top = positive_peak(isrc, "isrc")
    stop = min(float(t[drive_peak]) + 50e-9, float(t[-1]))
    if stop <= start:
        raise MeasureError("isrc peaks before the edge start")
    times, drive, clamp = clip(t, start, stop, isrc, ivdd)
    takeover = first_time_where(times, drive - 0.1 * drive_top, clamp - 0.9 * drive)
    if takeover is not None:
        figures["t_clamp_ns"] = (takeover - start) * 1e9
    elif require_takeover:
        raise MeasureError("ivdd never reaches 90% of isrc within 50 ns of the isrc peak")
    elif notes is not None:
        notes.append("ivdd never reaches 90% of isrc within 50 ns of the isrc peak: takeover not reached")

    figures["itrig_peak_ma"] = float(np.max(itrig)) * 1e3
    figures["icell_max_ma"] = peak_over(table, cells) * 1e3
    figures["rlim_ma_um"] = limit_density(table, limits)
    figures["firings"] = firings(table)
    return figures


def measure_hbm_powered(table, notes=None):
    # A weak zap that the clamp never takes over still has a peak, which its
    # row judges; took_over says which case the figures describe.
    figures = measure_hbm(table, notes, require_takeover=False)
    figures["took_over"] = 1 if "t_clamp_ns" in figures else 0
    figures["icell_end_ua"] = float(column(table, "ivdd")[-1]) * 1e6
    return figures


REPEAT_WORST = {
    "vpeak_v": max,
    "trigger_hold_us": min,
    "trigger_end_us": max,
    "t_clamp_ns": max,
    "itrig_peak_ma": min,
    "icell_max_ma": max,
    "rlim_ma_um": max,
    "firings": max,
}


def measure_hbm_repeat(table, notes=None):
    t = column(table, "time")
    edges = rising_edges(t, column(table, "vsrc"))
    if len(edges) < 3:
        raise MeasureError(f"zap edges found in vsrc: {len(edges)}, at least 3 needed")

    # One window a zap, each judged as a fresh hbm run
    starts = [max(float(t[0]), edge - ZAP_LEAD) for edge in edges]
    stops = starts[1:] + [float(t[-1])]
    names = list(table)
    zaps = []
    for number, (start, stop) in enumerate(zip(starts, stops), 1):
        window = dict(zip(names, clip(t, start, stop, *(table[name] for name in names))[1:]))
        window["vsrc"] = window["vsrc"] - window["vsrc"][0]
        zap_notes = []
        try:
            zaps.append(measure_hbm(window, zap_notes))
        except MeasureError as error:
            raise MeasureError(f"zap {number}: {error}") from None
        if notes is not None:
            notes.extend(f"zap {number}: {note}" for note in zap_notes)

    figures = {name: worst(zap[name] for zap in zaps) for name, worst in REPEAT_WORST.items()}
    figures["zaps"] = len(zaps)
    return figures


def measure_ramp(table, notes=None):
    return {
        "icell_peak_ua": float(np.max(column(table, "ivdd"))) * 1e6,
        "firings": firings(table),
    }


def measure_overshoot(table, notes=None, nominal=3.3, tolerance=0.01):
    t = column(table, "time")
    vsrc = column(table, "vsrc")
    vpad = column(table, "vpad")
    ivdd = column(table, "ivdd")
    itrig = column(table, "itrig")

    top, final = float(np.max(vsrc)), float(vsrc[-1])
    if top <= final:
        raise MeasureError("vsrc has no pulse above its final value")
    end = last_fall(t, vsrc, (top + final) / 2, "vsrc")

    settled = stays_within_from(t, vpad, nominal * (1 - tolerance), nominal * (1 + tolerance), end)
    recover = (float(t[-1]) if settled is None else settled) - end
    return {
        "recover_us": recover * 1e6,
        "icell_end_ua": float(ivdd[-1]) * 1e6,
        "itrig_peak_ma": float(np.max(itrig)) * 1e3,
        "firings": firings(table),
    }


def measure_live(table, notes=None):
    t = column(table, "time")
    vsrc = column(table, "vsrc")
    ivdd = column(table, "ivdd")
    itrig = column(table, "itrig")

    release = last_fall(t, vsrc, 0.5 * positive_peak(vsrc, "vsrc"), "vsrc")
    return {
        "icell_end_ua": float(ivdd[-1]) * 1e6,
        "trigger_end_us": settle_from(t, itrig, 1e-6, release) * 1e6,
        "firings": firings(table),
    }


def measure_standby(table, notes=None):
    t = column(table, "time")
    ivdd = column(table, "ivdd")
    ien = column(table, "ien")
    start, stop = float(t[-1]) - 10e-6, float(t[-1])
    return {
        "idd_na": window_mean(t, ivdd, start, stop) * 1e9,
        "itotal_na": window_mean(t, ivdd + ien, start, stop) * 1e9,
    }


def tlp_window(table):
    # 70 to 90 ns after the pulser reaches half its top
    t = column(table, "time")
    vsrc = column(table, "vsrc")
    on = first_above(t, vsrc, 0.5 * positive_peak(vsrc, "vsrc"))
    start, stop = on + 70e-9, on + 90e-9
    if stop > t[-1]:
        raise MeasureError("the run ends before the TLP window, 70 to 90 ns into the pulse")
    return start, stop


# Voltage budget of the tlp bench: each part's drop as the difference of two
# columns, in the order the current meets them
TLP_BUDGET = [
    ("rail_v", "vpad", "vpin"),
    ("array_wiring_v", "vpin", None),
    ("array_v", "varray", "vsarray"),
    ("driver_wiring_v", "vpin", "vdriver"),
    ("inv3_v", "vdriver", "vtrigd"),
    ("trig_wiring_v", "vtrigd", "vtrig"),
    ("rlim_v", "vtrig", "vbase"),
    ("vbe_v", "vbase", "vsarray"),
]


def pad_figures(table):
    t = column(table, "time")
    start, stop = tlp_window(table)
    return {
        "vpad_v": window_mean(t, column(table, "vpad"), start, stop),
        "i_a": window_mean(t, column(table, "ivdd"), start, stop),
    }


def measure_tlp(table, notes=None):
    figures = pad_figures(table)
    t = column(table, "time")
    start, stop = tlp_window(table)
    figures["itrig_a"] = window_mean(t, column(table, "itrig"), start, stop)
    array = column(table, "varray") - column(table, "vsarray")
    for name, high, low in TLP_BUDGET:
        drop = column(table, high) - (array if low is None else column(table, low))
        figures[name] = window_mean(t, drop, start, stop)
    return figures


def measure_macro_tlp(table, notes=None):
    return pad_figures(table)


def measure_detector_ontime(table, notes=None):
    # From the supply edge until the trigger current falls back below 10 uA
    t = column(table, "time")
    vsup = column(table, "vsup")
    itrig = column(table, "itrig")
    start = first_above(t, vsup, 0.1 * positive_peak(vsup, "vsup"))
    on = first_above(t, itrig, FIRED)
    if on is None:
        if notes is not None:
            notes.append("itrig never reaches 1 mA: the detector did not fire")
        return {"ontime_us": 0.0}
    off = first_crossing(t, itrig, OFF, FALL, after=on)
    end = float(t[-1]) if off is None else off
    return {"ontime_us": (end - start) * 1e6}


def measure_driver_trigger(table, notes=None):
    # Settled trigger current, the last 100 ns of the run
    t = column(table, "time")
    itrig = column(table, "itrig")
    vn1 = column(table, "vn1")
    fall = first_crossing(t, vn1, 0.5 * positive_peak(vn1, "vn1"), FALL)
    stop = float(t[-1])
    if fall is None or fall > stop - 200e-9:
        raise MeasureError("n1 does not fall at least 200 ns before the end of the run")
    return {"itrig_ma": window_mean(t, itrig, stop - 100e-9, stop) * 1e3}


def measure_array_on(table, notes=None):
    # The TLP window, and the share of the least-conducting cell in it: every
    # cell must be triggered, not only most of them
    figures = pad_figures(table)
    t = column(table, "time")
    start, stop = tlp_window(table)
    cells = [window_mean(t, column(table, name), start, stop) for name in cell_columns(table)]
    if not cells:
        raise MeasureError("no icol columns for icell_min_ratio")
    if max(cells) <= 0:
        raise MeasureError("no cell carries collector current in the window")
    figures["icell_min_ratio"] = min(cells) / max(cells)
    return figures


def measure_hbm_rearm(table, notes=None):
    # The second discharge is a further 2 kV step on the same source; judge it
    # as a fresh hbm run from just before its edge
    t = column(table, "time")
    vsrc = column(table, "vsrc")
    top = positive_peak(vsrc, "vsrc")
    second = first_above(t, vsrc, 0.75 * top)
    keep = t >= second - 5e-9
    plateau = float(np.interp(second - 5e-9, t, vsrc))
    if np.count_nonzero(keep) < 2 or plateau < 0.25 * top:
        raise MeasureError("no second discharge in vsrc")
    clipped = {name: values[keep] for name, values in table.items()}
    clipped["vsrc"] = clipped["vsrc"] - plateau
    return measure_hbm(clipped, notes)


def snapback(table):
    current = column(table, "icell")
    voltage = column(table, "vcell")
    width = column(table, "width_um")
    if np.any(np.diff(current) < 0):
        raise MeasureError("icell is not a rising sweep")
    top = float(current[-1])
    if top <= 0:
        raise MeasureError("icell never rises above zero")

    # Snapback is the first drop of more than 0.1 V below the running maximum,
    # since a high on-resistance can carry the branch above Vt1 again later
    running = np.maximum.accumulate(voltage)
    drops = np.flatnonzero(voltage < running - 0.1)
    if not drops.size:
        raise MeasureError("vcell never snaps back")
    trigger = int(np.argmax(voltage[:drops[0]]))
    hold = drops[0] + int(np.argmin(voltage[drops[0]:]))

    upper = current >= 0.5 * top
    if np.count_nonzero(upper) < 2 or hold >= np.flatnonzero(upper)[0]:
        raise MeasureError("no on-state branch above half the top current")
    slope = float(np.polyfit(current[upper], voltage[upper], 1)[0])
    return float(voltage[trigger]), float(voltage[hold]), slope * float(width[0]) * 1e-3


def measure_lnpn_cell(table, notes=None, hot=None):
    if hot is None:
        raise MeasureError("no 70 C sweep")
    vt1, vh, ron = snapback(table)
    return {
        "vt1_v": vt1,
        "vh_v": vh,
        "ron_ohm_mm": ron,
        "vhold_3v6_70c_v": snapback(hot)[1],
    }


BENCHES = {
    "hbm": measure_hbm,
    "hbm_en": measure_hbm,
    "ramp": measure_ramp,
    "overshoot": measure_overshoot,
    "live": measure_live,
    "standby": measure_standby,
    "tlp": measure_tlp,
    "macro_tlp": measure_macro_tlp,
    "lnpn_cell": measure_lnpn_cell,
    "hbm_rearm": measure_hbm_rearm,
    "live_ilim": measure_live,
    "hbm_powered": measure_hbm_powered,
    "hbm_repeat": measure_hbm_repeat,
    "hbm_en_high": measure_hbm,
    "power_cycle": measure_ramp,
    "detector_ontime": measure_detector_ontime,
    "driver_trigger": measure_driver_trigger,
    "array_on": measure_array_on,
}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one bench from its wrdata table.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--data", type=Path, help="table to read instead of BENCH.dat in the run folder")
    args = parser.parse_args(argv)

    # Sign-off runs the script from the project root with the run folder in SIGNOFF_DIR
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = args.data if args.data is not None else folder / f"{args.bench}.dat"
    notes = []
    try:
        table = read_table(path)
        if args.bench == "lnpn_cell":
            figures = measure_lnpn_cell(table, notes, read_table(path.with_name("lnpn_cell_hot.dat")))
        else:
            figures = BENCHES[args.bench](table, notes)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.py {args.bench}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"measure.py {args.bench}: note: {note}", file=sys.stderr)
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
