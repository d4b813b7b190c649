#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import measure  # noqa: E402
from runs import Run, RunError, default_jobs, simulate_all  # noqa: E402

TLP_VOLTS = [10, 20, 35, 50, 72, 95]  # V into 50 ohm: about 0.15 to 1.8 A
LEAK_VOLTS = [3.0, 3.6]  # V, the ends of the supply range; the fit's reference is their middle
LEAK_TEMPS = [0, 27, 70]  # C, both ends of the specification's range and the middle
ARRAY_WIRING = ["Rwvdda", "Rwvssa"]  # top-level wiring in series with the array
RAMP_RISE = 1e-6  # s, 0 to 3.6 V: the ramp that the transistors and the model must agree on
MODEL = [HERE / "rail_clamp.sv", HERE / "pad_net.sv"]
BENCHES = {"hbm": HERE / "hbm_tb.sv", "tb": HERE / "tb_rail_clamp.sv", "ramp": HERE / "ramp_tb.sv"}
TOPS = {"hbm": "hbm_tb", "tb": "tb_rail_clamp", "ramp": "ramp_tb"}
PARAMS = {"ramp": {"T_RAMP": RAMP_RISE}}
SIMULATORS = ("icarus", "verilator")
MISSES = HERE / "tb_misses.txt"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)$")
CHECK = re.compile(r"^(PASS|MISS|FAIL) ([a-z0-9_]+)")


class BenchError(Exception):
    pass


def runs():
    found = [Run(f"tlp_{v}", "benches/tlp.sp", params={"vtlp": v}, table="tlp.dat") for v in TLP_VOLTS]
    found += [
        Run("cell", "benches/lnpn_cell.sp", table="lnpn_cell.dat"),
        Run("det_edge", "model/decks/det_edge.sp"),
        Run("det_tail", "model/decks/det_tail.sp"),
        Run("det_force", "model/decks/det_force.sp"),
        Run("det_lag", "model/decks/det_lag.sp"),
        Run("det_reset", "model/decks/det_reset.sp"),
        Run("ramp_e", "model/decks/ramp_e.sp"),
        Run("hbm", "benches/hbm.sp"),
    ]
    found += [Run(leak_name(v, t), "benches/standby.sp", temp=t, vdd=v, table="standby.dat")
              for v in LEAK_VOLTS for t in LEAK_TEMPS]
    return found


def ramp_run():
    return Run("ramp_1us", "benches/ramp.sp", params={"tramp": RAMP_RISE}, table="ramp.dat")


def leak_name(volts, temp):
    return f"leak_{volts:.1f}_{temp}c".replace(".", "v")


# FIT

def fit_all(tables):
    read = {name: measure.read_table(path) for name, path in tables.items()}
    params, notes = {}, []

    r_rail = fit.wiring_resistance((ROOT / "benches/tlp.sp").read_text(), ["Rrail"])
    points = [fit.tlp_point(read[f"tlp_{v}"], r_rail) for v in TLP_VOLTS]
    params.update(fit.fit_tlp(points))
    notes.append("TLP_Vk, TLP_Ik, G_T, V_T0: tlp bench at " + ", ".join(f"{v} V" for v in TLP_VOLTS)
                 + f" into 50 ohm, 70 to 90 ns window, pin voltage = pad - {r_rail:g} ohm x current")

    wiring = fit.wiring_resistance((ROOT / "spice/rail_clamp.spice").read_text(), ARRAY_WIRING)
    params.update(fit.fit_cell(read["cell"], wiring))
    notes.append(f"V_T1, V_H, R_H: lnpn_cell bench (one cell, quasi-static), R_H adds {wiring:g} ohm of "
                 f"array wiring ({' + '.join(ARRAY_WIRING)} in spice/rail_clamp.spice)")

    params.update(fit.fit_ramp(read["ramp_e"]))
    notes.append("TAU_E, C_PIN: whole clamp on a 0 to 3.6 V ramp in 10 us (model/decks/ramp_e.sp)")

    params.update(fit.fit_force(read["det_force"]))
    notes.append("E_TH, O_TH, TAU_EN: detector and driver with e and o driven slowly (model/decks/det_force.sp); "
                 "EN_TH = E_TH")

    edge, ontime_edge = fit.fit_edge(read["det_edge"])
    params.update(edge)
    notes.append(f"TAU_DET, K_TRIP, V_DIO, TAU_LK, TAU_RES, TAU_O: 2 ns edge to 5 V (model/decks/det_edge.sp), "
                 f"on-time {ontime_edge * 1e6:.4g} us")

    tail, ontime_tail = fit.fit_tail(read["det_tail"], params["TAU_DET"], params["K_TRIP"], params["V_DIO"])
    params.update(tail)
    notes.append(f"S_RES: 2 ns edge to 5 V, rail falling to 1 V (model/decks/det_tail.sp), "
                 f"on-time {ontime_tail * 1e6:.4g} us")

    params.update(fit.fit_lag(read["det_lag"]))
    notes.append("V_LAG, N2_LAG, V_N2: detector and driver on 0 to 2 V in 20 us with n1 held at 0 V "
                 "(model/decks/det_lag.sp)")

    reset, rms = fit.fit_reset(read["det_reset"], params["TAU_DET"])
    params.update(reset)
    notes.append(f"V_RST, V_SR: detector and driver on 0 to 3.6 V in 5 us with n2 held at 0 V "
                 f"(model/decks/det_reset.sp), lag of n1 fitted to {rms * 1e3:.3g} mV rms")

    grid = []
    for v in LEAK_VOLTS:
        for t in LEAK_TEMPS:
            grid.append((v, t, measure.measure_standby(read[leak_name(v, t)])["idd_na"] * 1e-9))
    leak, worst = fit.fit_leakage(grid)
    params.update(leak)
    notes.append(f"I_LF, I_LT, V_LKREF, T_LKREF, V_LK, T_LK: standby bench at {LEAK_VOLTS} V x {LEAK_TEMPS} C, "
                 f"worst fitted/simulated ratio {worst:.3g}")

    tran = measure.measure_hbm(read["hbm"])
    standby = {(v, t): i for v, t, i in grid}
    return params, notes, tran, standby, worst


def write_fit(folder, params, notes, temp):
    names = ", ".join(f".{name}({value:.9g})" for name, value in params.items())
    (folder / "rail_clamp_fit.svh").write_text(
        f"// Written by model/bench.py from the block runs of this folder; do not edit.\n"
        f"`define RAIL_CLAMP_TEMP {float(temp):.6g}\n"
        f"`define RAIL_CLAMP_FIT #({names})\n")
    (folder / "fit.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in params.items())
        + "\n" + "".join(f"{note}\n" for note in notes))


# MODEL RUNS

def misses():
    names = []
    for line in MISSES.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            if not re.fullmatch(r"[a-z0-9_]+", line.split()[0]):
                raise BenchError(f"{MISSES.name}: bad check name {line.split()[0]!r}")
            names.append(line.split()[0])
    return names


def simulate_model(simulator, bench, folder):
    work = folder / f"{simulator}_{bench}"
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in MODEL + [BENCHES[bench]]]
    plusargs = [f"+miss_{name}" for name in misses()] if bench == "tb" else []
    params = PARAMS.get(bench, {})
    if simulator == "icarus":
        steps = [["iverilog", "-g2012", f"-I{folder}", *(f"-P{TOPS[bench]}.{name}={value:g}" for name, value in params.items()),
                  "-o", "sim.vvp", *sources],
                 ["vvp", "-n", "sim.vvp", *plusargs]]
    else:
        steps = [["verilator", "--binary", "--timing", f"-I{folder}", "--top-module", TOPS[bench],
                  *(f"-G{name}={value:g}" for name, value in params.items()), "-Mdir", "obj", "-o", "sim", *sources],
                 ["obj/sim", *plusargs]]
    with open(work / "run.log", "w") as log:
        for step in steps:
            log.write("$ " + " ".join(step) + "\n")
            log.flush()
            done = subprocess.run(step, cwd=work, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise BenchError(f"{simulator} {bench}: '{step[0]}' exited {done.returncode} (see {work / 'run.log'})")
    return (work / "run.log").read_text()


def figures_of(text, what):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise BenchError(f"{what}: no figures printed")
    return found


def checks_of(text, what):
    found = {}
    for line in text.splitlines():
        match = CHECK.match(line.strip())
        if match:
            found[match.group(2)] = match.group(1)
    if not found:
        raise BenchError(f"{what}: no checks printed")
    return found


# THE MODEL AGAINST THE TRANSISTORS

def hbm_figures(logs, params, tran, standby, worst):
    """The model's HBM peak, hold and leakage beside the transistors', and the
    testbench's checks, from the logs of hbm_tb and tb_rail_clamp."""
    try:
        hbm = {sim: figures_of(logs[(sim, "hbm")], f"{sim} hbm") for sim in SIMULATORS}
        tb = {sim: figures_of(logs[(sim, "tb")], f"{sim} tb") for sim in SIMULATORS}
        checks = {sim: checks_of(logs[(sim, "tb")], f"{sim} tb") for sim in SIMULATORS}
        peaks = {sim: hbm[sim]["vpeak_v"] for sim in hbm}
    except KeyError as missing:
        raise BenchError(f"a model run printed no {missing}") from None
    if checks["icarus"] != checks["verilator"]:
        raise BenchError(f"the simulators disagree on the checks: {checks}")
    for name, verdict in checks["icarus"].items():
        print(f"model bench: check {name}: {verdict.lower()} in both simulators", file=sys.stderr)

    tran_peak = tran["vpeak_v"]
    error = {sim: error_pct(peak, tran_peak) for sim, peak in peaks.items()}
    return {
        "hbm_error_pct": max(error.values()),
        "hbm_peak_v": max(peaks.values()),
        "hbm_peak_icarus_v": peaks["icarus"],
        "hbm_peak_verilator_v": peaks["verilator"],
        "hbm_peak_diff_v": abs(peaks["icarus"] - peaks["verilator"]),
        "tran_hbm_peak_v": tran_peak,
        "hold_us": max(hbm[sim]["trigger_hold_us"] for sim in hbm),
        "tran_hold_us": tran["trigger_hold_us"],
        "firings": max(hbm[sim]["firings"] for sim in hbm),
        "leak_3v3_27c_na": max(tb[sim]["leak_3v3_27c_na"] for sim in tb),
        "leak_3v6_70c_na": max(tb[sim]["leak_3v6_70c_na"] for sim in tb),
        "tran_leak_3v6_70c_na": standby[(3.6, 70)] * 1e9,
        "leak_fit_worst_ratio": worst,
        "ontime_us": params["TAU_DET"] * -math.log(1 - params["K_TRIP"]) * 1e6,
        "tb_misses": sum(1 for verdict in checks["icarus"].values() if verdict == "MISS"),
    }


RAMP_FIGURES = ("firings", "fire_us", "ontime_us", "itrig_peak_ma", "ivdd_peak_ma")


def tran_ramp(table):
    """The transistors' figures on a supply ramp, as model/ramp_tb.sv prints
    the model's: firings, the time from the ramp's start to the first firing,
    from there to the last release (or the run's end), and the peak trigger
    and pin currents."""
    t = measure.column(table, "time")
    itrig = measure.column(table, "itrig")
    ivdd = measure.column(table, "ivdd")
    count = measure.firings(table)
    fire = ontime = 0.0
    if count:
        fire = measure.first_above(t, itrig, measure.FIRED)
        release = measure.last_crossing(t, itrig, measure.OFF, measure.FALL)
        end = release if release is not None and release > fire else float(t[-1])
        ontime = end - fire
    return {"firings": count, "fire_us": fire * 1e6, "ontime_us": ontime * 1e6,
            "itrig_peak_ma": float(np.max(itrig)) * 1e3, "ivdd_peak_ma": float(np.max(ivdd)) * 1e3}


def error_pct(model, tran):
    """The model's error against the transistors in percent; where the
    transistors give 0, any other value is 100 % off."""
    if tran == 0:
        return 0.0 if model == 0 else 100.0
    return 100 * abs(model - tran) / abs(tran)


def ramp_figures(tran, models):
    """The transistors' ramp figures beside the model's, each of the model's
    from the simulator farthest from the transistors, and the difference in
    firings that the row judges."""
    if not models:
        raise BenchError("no model run on the ramp")
    figures = {}
    for name in RAMP_FIGURES:
        try:
            values = [tran[name]] + [model[name] for model in models.values()]
        except KeyError:
            raise BenchError(f"a ramp run printed no {name}") from None
        figures[f"tran_{name}"] = values[0]
        figures[f"model_{name}"] = max(values[1:], key=lambda value: abs(value - values[0]))
    figures["firings_diff"] = abs(figures["model_firings"] - figures["tran_firings"])
    figures["ontime_error_pct"] = error_pct(figures["model_ontime_us"], figures["tran_ontime_us"])
    figures["itrig_error_pct"] = error_pct(figures["model_itrig_peak_ma"], figures["tran_itrig_peak_ma"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's block runs, fit and runs against the transistors.")
    parser.add_argument("against", nargs="?", choices=["hbm", "ramp"], default="hbm",
                        help="hbm: the HBM bench and the model's testbench (default); "
                             f"ramp: the supply ramp in {RAMP_RISE * 1e6:g} us")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set (run it from signoff)", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        found = runs() + ([ramp_run()] if args.against == "ramp" else [])
        tables = simulate_all(found, folder / "runs", header, netlist, pdk_root, default_jobs())
        params, notes, tran, standby, worst = fit_all(tables)
        write_fit(folder, params, notes, temp)

        benches = ("ramp",) if args.against == "ramp" else ("hbm", "tb")
        jobs = [(sim, bench) for sim in SIMULATORS for bench in benches]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            logs = dict(zip(jobs, pool.map(lambda job: simulate_model(*job, folder), jobs)))

        if args.against == "ramp":
            models = {sim: figures_of(logs[(sim, "ramp")], f"{sim} ramp") for sim in SIMULATORS}
            figures = ramp_figures(tran_ramp(measure.read_table(tables["ramp_1us"])), models)
        else:
            figures = hbm_figures(logs, params, tran, standby, worst)
    except (RunError, fit.FitError, measure.MeasureError, BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
