import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db", reason="the klayout module is needed to build test layouts")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import wiring  # noqa: E402
from layouts import gds  # noqa: E402

METAL2 = (10, 0)
VIA1 = (19, 0)


# HELPERS

def drawing(tmp_path, shapes):
    return wiring.load(gds(tmp_path, shapes))


def measure(tmp_path, shapes, piece):
    return piece.measure(drawing(tmp_path, shapes))


def via_array(x, y, rows, columns, size=0.19, pitch=0.5):
    return [(VIA1, x + i * pitch, y + j * pitch, x + i * pitch + size, y + j * pitch + size)
            for i in range(columns) for j in range(rows)]


# STRAPS

@pytest.mark.parametrize("rectangle, start, end", [
    ((0, 0, 100, 10), (0, 5), (100, 5)),
    ((0, 0, 100, 10), (100, 5), (0, 5)),
    ((0, 0, 10, 100), (5, 0), (5, 100)),
    ((0, 0, 10, 100), (5, 100), (5, 0)),
])
def test_straight_strap(tmp_path, rectangle, start, end):
    squares, ohm = measure(tmp_path, [(METAL2, *rectangle)], wiring.Strap("Metal2", start, end))
    assert squares == pytest.approx(10, rel=0.01)
    assert ohm == pytest.approx(0.88, rel=0.01)


def test_two_widths_in_series(tmp_path):
    shapes = [(METAL2, 0, 0, 50, 10), (METAL2, 50, 2.5, 100, 7.5)]
    for start, end in (((0, 5), (100, 5)), ((100, 5), (0, 5))):
        squares, _ = measure(tmp_path, shapes, wiring.Strap("Metal2", start, end))
        assert squares == pytest.approx(15, rel=0.01)


def test_cap_limits_the_width_of_a_plate(tmp_path):
    shapes = [(METAL2, 0, 0, 100, 100)]
    assert measure(tmp_path, shapes, wiring.Strap("Metal2", (0, 50), (100, 50)))[0] == pytest.approx(1, rel=0.01)
    squares, _ = measure(tmp_path, shapes, wiring.Strap("Metal2", (0, 50), (100, 50), cap_um=10))
    assert squares == pytest.approx(10, rel=0.01)


def test_a_separate_neighbour_does_not_widen(tmp_path):
    shapes = [(METAL2, 0, 0, 100, 10), (METAL2, 0, 10.5, 100, 30), (METAL2, 0, -20, 100, -1)]
    squares, _ = measure(tmp_path, shapes, wiring.Strap("Metal2", (0, 5), (100, 5)))
    assert squares == pytest.approx(10, rel=0.01)


def test_the_other_arm_of_a_u_does_not_widen(tmp_path):
    shapes = [(METAL2, 0, 0, 100, 10), (METAL2, 0, 20, 100, 45), (METAL2, 100, 0, 110, 45)]
    squares, _ = measure(tmp_path, shapes, wiring.Strap("Metal2", (0, 5), (100, 5)))
    assert squares == pytest.approx(10, rel=0.01)


def test_factor_and_copies_scale_a_strap(tmp_path):
    shapes = [(METAL2, 0, 0, 100, 10)]
    _, ohm = measure(tmp_path, shapes, wiring.Strap("Metal2", (0, 5), (100, 5), factor=1 / 3, copies=2))
    assert ohm == pytest.approx(0.88 / 6, rel=0.01)


# VIAS

def test_via_array(tmp_path):
    count, ohm = measure(tmp_path, via_array(0, 0, 4, 4), wiring.Vias("Via1", (0, 0, 2, 2)))
    assert count == 16
    assert ohm == pytest.approx(9 / 16)


@pytest.mark.parametrize("factor, copies, expected", [(1, 2, 9 / 32), (1 / 3, 1, 9 / 48), (1 / 12, 3, 9 / 576)])
def test_factor_and_copies_scale_vias(tmp_path, factor, copies, expected):
    piece = wiring.Vias("Via1", (0, 0, 2, 2), factor=factor, copies=copies)
    assert measure(tmp_path, via_array(0, 0, 4, 4), piece)[1] == pytest.approx(expected)


def test_cuts_touching_the_box_count(tmp_path):
    # the box ends on the first column's right edge and crosses the third column
    piece = wiring.Vias("Via1", (0.19, 0, 1.1, 2))
    assert measure(tmp_path, via_array(0, 0, 4, 4), piece)[0] == 12


def test_parallel_branches(tmp_path):
    # 10 squares of Metal2 beside 5 of Metal2 in series with 16 Via1 cuts
    shapes = [(METAL2, 0, 0, 100, 10), (METAL2, 0, 20, 100, 40)] + via_array(200, 0, 4, 4)
    wide = wiring.Strap("Metal2", (0, 30), (100, 30))
    narrow = wiring.Strap("Metal2", (0, 5), (100, 5))
    cuts = wiring.Vias("Via1", (199, -1, 203, 3))
    layout = drawing(tmp_path, shapes)
    count, ohm = wiring.Parallel(((narrow,), (wide, cuts))).measure(layout)
    a, b = 0.88, 0.44 + 9.0 / 16
    assert count == 2
    assert ohm == pytest.approx(a * b / (a + b), rel=1e-3)
    assert wiring.Parallel(((narrow,), (narrow,))).measure(layout)[1] == pytest.approx(0.44, rel=1e-3)
    with pytest.raises(wiring.WiringError):
        wiring.Parallel(((narrow,), (wiring.Strap("Metal2", (0, 15), (100, 15)),))).measure(layout)


def test_path_total_and_rows(tmp_path):
    shapes = [(METAL2, 0, 0, 100, 10)] + via_array(1, 1, 4, 4)
    pieces = [wiring.Strap("Metal2", (0, 5), (100, 5)), wiring.Vias("Via1", (0, 0, 5, 5))]
    total, rows = wiring.resistance(drawing(tmp_path, shapes), pieces)
    assert total == pytest.approx(0.88 + 9 / 16, rel=0.01)
    assert [row[1] for row in rows] == [pytest.approx(10, rel=0.01), 16]


def test_main_prints_each_path(tmp_path, monkeypatch, capsys):
    path = gds(tmp_path, [(METAL2, 0, 0, 100, 10)])
    monkeypatch.setattr(wiring, "PATHS", {"vdd_array": [wiring.Strap("Metal2", (0, 5), (100, 5))]})
    monkeypatch.setattr(wiring, "FLOORPLAN", {})
    assert wiring.compute(path)["vdd_array"] == pytest.approx(0.88, rel=0.01)
    assert wiring.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "vdd_array" in out
    assert "880.0 mOhm" in out


def placed(tmp_path, places):
    """A top cell holding one instance of each named leaf at (x, y, flipped)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rail_clamp")
    for name, (x, y, flipped) in places.items():
        leaf = layout.create_cell(name)
        leaf.shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DCplxTrans(1, 0, flipped, x, y)))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    return wiring.load(path)


def test_leaves_where_the_paths_expect_them(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring, "FLOORPLAN", {"array": (10.0, 20.0, False), "detector": (50.0, 0.0, True)})
    wiring.check_floorplan(placed(tmp_path, {"array": (10.0, 20.0, False), "detector": (50.0, 0.0, True)}))


@pytest.mark.parametrize("places", [
    {"array": (10.5, 20.0, False), "detector": (50.0, 0.0, True)},
    {"array": (10.0, 20.0, False), "detector": (50.0, 0.0, False)},
    {"array": (10.0, 20.0, False)},
])
def test_a_leaf_moved_flipped_or_missing_fails(tmp_path, monkeypatch, places):
    monkeypatch.setattr(wiring, "FLOORPLAN", {"array": (10.0, 20.0, False), "detector": (50.0, 0.0, True)})
    with pytest.raises(wiring.WiringError):
        wiring.check_floorplan(placed(tmp_path, places))


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such GDS"):
        wiring.load(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file at all\n")
    with pytest.raises(wiring.WiringError, match="garbled.gds"):
        wiring.load(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(wiring.WiringError, match="2 top cells"):
        wiring.load(path)


def test_strap_leaving_the_metal_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match=r"Metal2: no metal at \(100\.\d+, 5\.000\)"):
        measure(tmp_path, [(METAL2, 0, 0, 100, 10)], wiring.Strap("Metal2", (0, 5), (120, 5)))


def test_strap_on_an_absent_layer_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="Metal3: no metal"):
        measure(tmp_path, [(METAL2, 0, 0, 100, 10)], wiring.Strap("Metal3", (0, 5), (100, 5)))


@pytest.mark.parametrize("start, end, reason", [
    ((0, 0), (10, 10), "neither horizontal nor vertical"),
    ((5, 5), (5, 5), "zero length"),
])
def test_bad_segment_fails(start, end, reason):
    with pytest.raises(wiring.WiringError, match=reason):
        wiring.Strap("Metal2", start, end)


def test_via_box_without_cuts_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no cuts"):
        measure(tmp_path, via_array(0, 0, 4, 4), wiring.Vias("Via1", (10, 10, 12, 12)))


@pytest.mark.parametrize("make", [
    lambda: wiring.Strap("Metal9", (0, 0), (1, 0)),
    lambda: wiring.Strap("Via1", (0, 0), (1, 0)),
    lambda: wiring.Vias("nokit_via", (0, 0, 1, 1)),
    lambda: wiring.Vias("Metal2", (0, 0, 1, 1)),
])
def test_unknown_layer_fails(make):
    with pytest.raises(wiring.WiringError, match="not a (metal|via) layer"):
        make()


def test_main_on_a_missing_gds_returns_1(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.gds")]) == 1
    error = capsys.readouterr().err
    assert "no such GDS" in error
    assert len(error.splitlines()) == 1
