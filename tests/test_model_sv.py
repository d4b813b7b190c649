import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/rail_clamp.sv"
TB = ROOT / "model/tb_rail_clamp.sv"
PAD = ROOT / "model/pad_net.sv"
CASE = ROOT / "tests/cases/model/rail_clamp_fit.svh"


def case_folder(tmp_path, changes=()):
    """A folder with the test's parameter case, each (name, value) changed."""
    text = CASE.read_text()
    for name, value in changes:
        text, count = re.subn(rf"\.{name}\([^)]*\)", f".{name}({value})", text)
        assert count == 1, name
    (tmp_path / "rail_clamp_fit.svh").write_text(text)
    return tmp_path


def icarus(folder, sources, plusargs=()):
    build = subprocess.run(["iverilog", "-g2012", f"-I{folder}", "-o", str(folder / "sim.vvp"),
                            *map(str, sources)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(folder / "sim.vvp"), *plusargs], capture_output=True, text=True)


def verilator(folder, sources):
    build = subprocess.run(["verilator", "--binary", "--timing", f"-I{folder}", "--top-module", "tb_rail_clamp",
                            "-Mdir", str(folder / "obj"), "-o", "sim", *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    def run(plusargs=()):
        return subprocess.run([str(folder / "obj/sim"), *plusargs], capture_output=True, text=True)
    return run


def verdicts(text):
    return dict((name, verdict) for verdict, name in re.findall(r"^(PASS|MISS|FAIL) ([a-z0-9_]+)", text, re.M))


def test_simulators_are_installed():
    assert shutil.which("iverilog") and shutil.which("vvp") and shutil.which("verilator")


def test_bench_stops_at_once_on_an_unknown_output(tmp_path):
    folder = case_folder(tmp_path)
    broken = folder / "rail_clamp.sv"
    text = MODEL.read_text()
    assert text.count("    trig_on = 1'b0;\n  end") == 1
    broken.write_text(text.replace("    trig_on = 1'b0;\n  end", "  end"))
    done = icarus(folder, [broken, PAD, TB])
    assert done.returncode != 0 or "FATAL" in (done.stdout + done.stderr).upper()
    assert "unknown output at 0.000e+00 s" in done.stdout + done.stderr
    assert "PASS" not in done.stdout


def test_model_with_an_unset_parameter_stops(tmp_path):
    folder = case_folder(tmp_path)
    text = (folder / "rail_clamp_fit.svh").read_text()
    (folder / "rail_clamp_fit.svh").write_text(text.replace(".TAU_E(1.0e-7), ", ""))
    done = icarus(folder, [MODEL, PAD, TB])
    assert "a parameter is unset" in done.stdout + done.stderr
    assert "PASS" not in done.stdout


def test_case_passes_every_check(tmp_path):
    run = verilator(case_folder(tmp_path), [MODEL, PAD, TB])
    done = run()
    assert done.returncode == 0, done.stdout + done.stderr
    assert set(verdicts(done.stdout).values()) == {"PASS"}
    assert len(verdicts(done.stdout)) == 7


def test_a_detector_that_fires_on_ramps_fails_and_can_be_listed(tmp_path):
    # E_TH a hundred times too low: every supply ramp fires the clamp
    run = verilator(case_folder(tmp_path, [("E_TH", "0.0074"), ("EN_TH", "0.0074")]), [MODEL, PAD, TB])
    done = run()
    found = verdicts(done.stdout)
    assert done.returncode != 0
    assert found["ramp_10us_off"] == "FAIL" and found["ramp_5us_off"] == "FAIL"
    assert found["leakage_rises"] == "PASS"

    failed = [name for name, verdict in found.items() if verdict == "FAIL"]
    listed = run([f"+miss_{name}" for name in failed])
    assert listed.returncode == 0, listed.stdout + listed.stderr
    assert {verdicts(listed.stdout)[name] for name in failed} == {"MISS"}

    stale = run([f"+miss_{name}" for name in failed] + ["+miss_leakage_rises"])
    assert stale.returncode != 0
    assert "FAIL leakage_rises: listed as a miss but passes" in stale.stdout


RAMP_TB = ROOT / "model/ramp_tb.sv"


def ramp_figures(folder, t_ramp):
    build = subprocess.run(["verilator", "--binary", "--timing", f"-I{folder}", "--top-module", "ramp_tb",
                            f"-GT_RAMP={t_ramp:g}", "-Mdir", str(folder / "obj_ramp"), "-o", "sim",
                            *map(str, [MODEL, PAD, RAMP_TB])], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run([str(folder / "obj_ramp/sim")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_a_1us_ramp_fires_the_clamp_through_the_lagging_timer(tmp_path):
    found = ramp_figures(case_folder(tmp_path), 1e-6)
    assert found["firings"] == 1
    assert 0.3 < found["fire_us"] < 0.45
    assert 1.5 < found["ontime_us"] < 3.5
    assert found["itrig_peak_ma"] > 100 and found["ivdd_peak_ma"] > 300


def test_a_reset_on_at_any_reservoir_leaves_the_1us_ramp_off(tmp_path):
    # V_RST a tenth of the case's: the reset keeps n1 on the reservoir from the
    # start, so nothing lags and only the pin's capacitance draws current
    found = ramp_figures(case_folder(tmp_path, [("V_RST", "0.063")]), 1e-6)
    assert found["firings"] == 0 and found["ontime_us"] == 0
    assert found["ivdd_peak_ma"] < 0.2

