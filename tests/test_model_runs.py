import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import runs  # noqa: E402

HEADER = """* typ
.lib /kit/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
"""


def test_header_gets_its_temperature_and_supply():
    text = runs.header_for(HEADER, temp=70, vdd=3.6)
    assert ".temp 70\n" in text and ".param vdd=3.6\n" in text
    assert ".temp 27" not in text and "vdd=3.3" not in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 0\n"])
def test_header_without_one_temperature_line_fails(header):
    with pytest.raises(runs.RunError):
        runs.header_for(header, temp=70)


def test_expand_drops_listed_cells_and_inlines_bench_includes(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice/rail_clamp.spice").write_text(".subckt rail_clamp a b\n.ends\n")
    (tmp_path / "benches/load.inc").write_text(".include $ROOT/spice/clamp_array.spice\nVload x 0 1\n")
    deck = ".include $ROOT/spice/rail_clamp.spice\n.include $ROOT/benches/load.inc\n"
    text = runs.expand(deck, {"clamp_array"}, root=tmp_path)
    assert f".include {tmp_path}/spice/rail_clamp.spice" in text
    assert "Vload x 0 1" in text
    assert "clamp_array.spice: from the signoff netlist" in text


def test_expand_with_a_missing_include_fails(tmp_path):
    with pytest.raises(runs.RunError):
        runs.expand(".include $ROOT/benches/none.inc\n", set(), root=tmp_path)


def test_deck_sets_its_parameter_and_adds_lines(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.param vtlp = 72  ; swept\nV1 a 0 {vtlp}\n.end\n")
    run = runs.Run("tlp_10", "deck.sp", params={"vtlp": 10}, lines=["Vx b 0 0"])
    text = runs.deck_for(run, HEADER, "/n/cells.spice", set(), root=tmp_path)
    assert text.splitlines()[0] == "* title (model bench run tlp_10)"
    assert ".param vtlp = 10\n" in text and "vtlp = 72" not in text
    assert "Vx b 0 0\n.end" in text
    assert ".include /n/cells.spice" in text


def test_deck_without_the_parameter_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\nV1 a 0 72\n.end\n")
    with pytest.raises(runs.RunError):
        runs.deck_for(runs.Run("x", "deck.sp", params={"vtlp": 10}), HEADER, "/n", set(), root=tmp_path)


def test_netlist_without_a_subcircuit_fails():
    with pytest.raises(runs.RunError):
        runs.netlist_cells("* empty\n")


def test_every_run_has_its_own_folder_and_deck():
    found = bench.runs()
    assert len({run.name for run in found}) == len(found)
    for run in found:
        assert (ROOT / run.deck).is_file(), run.deck
    assert bench.leak_name(3.3, 27) == "leak_3v3_27c"


def test_figures_and_checks_are_read_and_a_silent_log_fails():
    log = "PASS ramp_5us_off: 0 firing(s)\nMISS hbm_fires_once (listed): 2\nvpeak_v = 5.25\nnoise\n"
    assert bench.figures_of(log, "x") == {"vpeak_v": 5.25}
    assert bench.checks_of(log, "x") == {"ramp_5us_off": "PASS", "hbm_fires_once": "MISS"}
    with pytest.raises(bench.BenchError):
        bench.figures_of("nothing here\n", "x")
    with pytest.raises(bench.BenchError):
        bench.checks_of("vpeak_v = 5.25\n", "x")


def test_listed_misses_are_read_and_a_bad_name_fails(tmp_path, monkeypatch):
    listed = tmp_path / "misses.txt"
    listed.write_text("# header\nramp_5us_off  # reason\n\n")
    monkeypatch.setattr(bench, "MISSES", listed)
    assert bench.misses() == ["ramp_5us_off"]
    listed.write_text("Ramp-5us\n")
    with pytest.raises(bench.BenchError):
        bench.misses()


# THE RAMP AGAINST THE MODEL

US = 1e-6


def ramp_table(fire=0.4 * US, release=2.5 * US, itrig=0.36, ivdd=0.61, rest=100e-6):
    """A ramp run's table: the trigger on from fire to release (none where fire
    is None), the pin drawing ivdd while it is on and rest otherwise."""
    t = np.linspace(0, 20 * US, 20001)
    on = np.zeros_like(t, dtype=bool) if fire is None else (t >= fire) & (t < release)
    return {"time": t, "itrig": np.where(on, itrig, 0.0), "ivdd": np.where(on, ivdd, rest)}


def test_tran_ramp_reads_one_firing():
    found = bench.tran_ramp(ramp_table())
    assert found["firings"] == 1
    assert found["fire_us"] == pytest.approx(0.4, abs=2e-3)
    assert found["ontime_us"] == pytest.approx(2.1, abs=2e-3)
    assert found["itrig_peak_ma"] == pytest.approx(360)
    assert found["ivdd_peak_ma"] == pytest.approx(610)


def test_tran_ramp_without_a_firing_gives_zero_times():
    found = bench.tran_ramp(ramp_table(fire=None))
    assert found == {"firings": 0, "fire_us": 0.0, "ontime_us": 0.0, "itrig_peak_ma": 0.0,
                     "ivdd_peak_ma": pytest.approx(0.1)}


def test_tran_ramp_that_never_releases_runs_to_the_end():
    found = bench.tran_ramp(ramp_table(release=30 * US))
    assert found["ontime_us"] == pytest.approx(19.6, abs=2e-3)


def test_tran_ramp_without_a_trigger_column_fails():
    table = ramp_table()
    del table["itrig"]
    with pytest.raises(bench.measure.MeasureError):
        bench.tran_ramp(table)


MODEL_OFF = {"firings": 0, "fire_us": 0.0, "ontime_us": 0.0, "itrig_peak_ma": 0.0, "ivdd_peak_ma": 0.11}


def test_ramp_figures_of_a_model_that_stays_off():
    tran = bench.tran_ramp(ramp_table())
    found = bench.ramp_figures(tran, {"icarus": MODEL_OFF, "verilator": MODEL_OFF})
    assert found["firings_diff"] == 1
    assert found["tran_ontime_us"] == pytest.approx(2.1, abs=2e-3) and found["model_ontime_us"] == 0
    assert found["ontime_error_pct"] == 100 and found["itrig_error_pct"] == 100


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_figures_take_the_simulator_farthest_from_the_transistors(order):
    tran = {"firings": 1, "fire_us": 0.38, "ontime_us": 2.0, "itrig_peak_ma": 360.0, "ivdd_peak_ma": 610.0}
    near = {"firings": 1, "fire_us": 0.36, "ontime_us": 2.1, "itrig_peak_ma": 370.0, "ivdd_peak_ma": 600.0}
    far = {"firings": 2, "fire_us": 0.30, "ontime_us": 1.8, "itrig_peak_ma": 340.0, "ivdd_peak_ma": 640.0}
    models = dict(list({"icarus": near, "verilator": far}.items())[::order])
    found = bench.ramp_figures(tran, models)
    assert found["model_firings"] == 2 and found["firings_diff"] == 1
    assert found["model_fire_us"] == 0.30
    assert found["model_ontime_us"] == 1.8 and found["ontime_error_pct"] == pytest.approx(10)
    assert found["model_itrig_peak_ma"] == 340 and found["itrig_error_pct"] == pytest.approx(100 * 20 / 360)
    assert found["model_ivdd_peak_ma"] == 640


def test_ramp_figures_with_a_figure_missing_or_no_model_fail():
    tran = bench.tran_ramp(ramp_table())
    partial = dict(MODEL_OFF)
    del partial["ontime_us"]
    with pytest.raises(bench.BenchError):
        bench.ramp_figures(tran, {"icarus": MODEL_OFF, "verilator": partial})
    with pytest.raises(bench.BenchError):
        bench.ramp_figures(tran, {})


def test_error_pct_against_zero():
    assert bench.error_pct(0.0, 0.0) == 0.0
    assert bench.error_pct(1.0, 0.0) == 100.0
    assert bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
