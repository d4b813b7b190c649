import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db", reason="the klayout module is needed to build test layouts")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import layout_rules  # noqa: E402
from layouts import gds  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


# HELPERS

def tie(x, y):
    return [(ACTIV, x, y, x + 2, y + 2), (PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2)]


def counts(path):
    return layout_rules.measure(path)


def both_orders(shapes):
    return [shapes, list(reversed(shapes))]


# LU.b

@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach(tmp_path, gap, expected):
    # N+ to the right of the tie, then to the left
    right = tie(0, 0) + [(ACTIV, 2 + gap - 1, 0.5, 2 + gap, 1.5)]
    left = tie(0, 0) + [(ACTIV, -gap, 0.5, -gap + 1, 1.5)]
    for shapes in both_orders(right) + both_orders(left):
        assert counts(gds(tmp_path, shapes))["lu_b"] == expected


def test_lu_b_counts_only_the_part_out_of_reach(tmp_path):
    # one long N+ stripe from 10 um to 40 um: a single far piece
    shapes = tie(0, 0) + [(ACTIV, 12, 0.5, 42, 1.5)]
    assert counts(gds(tmp_path, shapes))["lu_b"] == 1


def test_lu_b_ignores_diffusion_in_a_well(tmp_path):
    shapes = tie(0, 0) + [(NWELL, 40, -2, 50, 4), (ACTIV, 44, 0.5, 45, 1.5)]
    assert counts(gds(tmp_path, shapes))["lu_b"] == 0


def test_lu_b_with_no_tie_flags_every_n_area(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (ACTIV, 5, 0, 6, 1)]
    assert counts(gds(tmp_path, shapes))["lu_b"] == 2


# WIDE-METAL SPACING

def pair(layer, wide, narrow, space, run, wide_first=True):
    """A wide line and a narrow line side by side, the narrow one above, over run um."""
    lines = [(layer, 0, 0, run, wide), (layer, 0, wide + space, run, wide + space + narrow)]
    return lines if wide_first else list(reversed(lines))


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, space, expected):
    for shapes in (pair(METAL1, 0.5, 0.2, space, 5), pair(METAL1, 0.5, 0.2, space, 5, wide_first=False)):
        assert counts(gds(tmp_path, shapes))["m1_wide"] == expected
    # the narrow line below the wide one
    below = [(METAL1, 0, 0, 5, 0.2), (METAL1, 0, 0.2 + space, 5, 0.7 + space)]
    for shapes in both_orders(below):
        assert counts(gds(tmp_path, shapes))["m1_wide"] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, run, expected):
    shapes = [(METAL1, 0, 0, 5, 0.5), (METAL1, 1, 0.7, 1 + run, 0.9)]
    for ordered in both_orders(shapes):
        assert counts(gds(tmp_path, ordered))["m1_wide"] == expected


def test_metal1_two_narrow_lines_pass(tmp_path):
    shapes = pair(METAL1, 0.29, 0.2, 0.19, 5)
    assert counts(gds(tmp_path, shapes))["m1_wide"] == 0


@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_metal3_beside_a_wide_line(tmp_path, space, expected):
    for shapes in both_orders(pair(METAL3, 0.5, 0.2, space, 5)):
        result = counts(gds(tmp_path, shapes))
        assert result["mx_wide"] == expected
        assert result["m1_wide"] == 0


def test_metal2_at_the_metal1_width(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    shapes = pair(METAL2, 0.35, 0.2, 0.22, 5)
    assert counts(gds(tmp_path, shapes))["mx_wide"] == 0


@pytest.mark.parametrize("space, run, expected", [(0.55, 12, 1), (0.65, 12, 0), (0.55, 9, 0)])
def test_ten_micron_lines(tmp_path, space, run, expected):
    for shapes in both_orders(pair(METAL2, 12, 12, space, run)):
        assert counts(gds(tmp_path, shapes))["metal_10um"] == expected


@pytest.mark.parametrize("space, run, expected", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 45, 0)])
def test_topmetal2(tmp_path, space, run, expected):
    for shapes in both_orders(pair(TOPMETAL2, 6, 3, space, run)):
        assert counts(gds(tmp_path, shapes))["tm2_wide"] == expected


def test_report_lines(tmp_path, capsys):
    path = gds(tmp_path, tie(0, 0) + [(ACTIV, 30, 0, 31, 1)], name="rc_detector")
    assert layout_rules.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "rc_detector_lu_b = 1" in lines
    assert len(lines) == len(layout_rules.RULES)


# NETLIST PORTS

def labelled(tmp_path, names, name="blk"):
    path = gds(tmp_path, tie(0, 0), name=name)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.layer(8, 25)
    for k, text in enumerate(names):
        top.shapes(index).insert(db.DText(text, db.DTrans(k * 1.0, 0)))
    layout.write(str(path))
    return path


def netlist(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return str(path)


def test_ports_found_with_a_continued_subckt_line(tmp_path):
    path = labelled(tmp_path, ["VDD", "VSS", "trig"])
    spice = netlist(tmp_path, "* x\n.subckt blk VDD VSS\n+ trig\nX1 a b c rppd w=1u l=1u\n.ends\n")
    assert layout_rules.measure(path, spice)["lu_b"] == 0


def test_a_port_without_a_label_fails(tmp_path, capsys):
    path = labelled(tmp_path, ["VDD", "VSS"])
    spice = netlist(tmp_path, ".subckt blk VDD VSS trig\n.ends\n")
    assert layout_rules.main([str(path), "--netlist", spice]) == 1
    assert "trig" in capsys.readouterr().err


def test_a_netlist_without_the_cell_fails(tmp_path, capsys):
    path = labelled(tmp_path, ["VDD"])
    spice = netlist(tmp_path, ".subckt other VDD\n.ends\n")
    assert layout_rules.main([str(path), "--netlist", spice]) == 1
    assert "no subcircuit blk" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, capsys):
    path = labelled(tmp_path, ["VDD"])
    assert layout_rules.main([str(path), "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


# BAD INPUT

@pytest.fixture(autouse=True)
def no_signoff_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def test_missing_gds_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file at all")
    assert layout_rules.main([str(path)]) == 1
    assert "garbled.gds" in capsys.readouterr().err


def test_empty_top_cell_fails(tmp_path, capsys):
    assert layout_rules.main([str(gds(tmp_path, []))]) == 1
    assert "empty" in capsys.readouterr().err


def test_no_argument_fails():
    with pytest.raises(SystemExit) as stop:
        layout_rules.main([])
    assert stop.value.code != 0
