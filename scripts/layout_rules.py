"""Measures two of the kit's rules on drawn blocks: LU.b and the wide-metal spacing rules.

Prints one count of violations for each rule and block, as "BLOCK_RULE = N",
and exits non-zero when a GDS is missing, unreadable or empty, or when its top
cell lacks a label for a port of the same subcircuit in the netlist given by
--netlist (by default $SIGNOFF_NETLIST), so the counts belong to that circuit.
"""
import argparse
import math
import os
import pathlib
import sys

import klayout.db as db

# SG13G2 GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METAL1 = (8, 0)
METALS_2_TO_5 = ((10, 0), (30, 0), (50, 0), (67, 0))
TOPMETAL2 = (134, 0)

# RULES, um
LU_B_REACH = 20.0
# name, layers, space, wider than, parallel run above
SPACING_RULES = (
    ("m1_wide", (METAL1,), 0.22, 0.3, 1.0),
    ("mx_wide", METALS_2_TO_5, 0.24, 0.39, 1.0),
    ("metal_10um", (METAL1,) + METALS_2_TO_5, 0.6, 10.0, 10.0),
    ("tm2_wide", (TOPMETAL2,), 5.0, 5.0, 50.0),
)
RULES = ("lu_b",) + tuple(rule[0] for rule in SPACING_RULES)


class RuleError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: the top cell {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, top, *layers):
    merged = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            merged += db.Region(top.begin_shapes_rec(index))
    return merged.merged()


def lu_b(layout, top):
    """N+ diffusion outside an n-well that lies farther than 20 um from a substrate tie."""
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    p_implant = region(layout, top, PSD)
    n_area = activ - region(layout, top, GATPOLY) - p_implant - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & p_implant) - nwell
    far = n_area - ties.minkowski_sum(disc(LU_B_REACH / layout.dbu))
    return far.count()


def disc(radius, sides=64):
    """A polygon inside a circle, so the reach it gives is never longer than radius."""
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)), round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)])


def wide_spacing(layout, top, layers, space, wider, run):
    """Pairs of edges closer than space, beside a line wider than wider, over a run above run."""
    count = 0
    dbu = layout.dbu
    half = int(round(wider / 2 / dbu))
    for layer in layers:
        metal = region(layout, top, layer)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Unshielded, because a wide line's own edge lies on itself in both
        # regions and would hide every gap between two wide lines.
        pairs = metal.separation_check(
            wide, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
            int(round(run / dbu)) + 1, None, False)
        count += pairs.polygons().merged().count()  # one marker for each gap, whichever line is wide
    return count


def subcircuit_ports(netlist, name):
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise RuleError(f"{path}: no subcircuit {name}")


def labels(top):
    texts = set()
    layout = top.layout()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts.add(shape.text_string)
    return texts


def measure(path, netlist=None):
    layout, top = read(path)
    if netlist is not None:
        missing = [port for port in subcircuit_ports(netlist, top.name) if port not in labels(top)]
        if missing:
            raise RuleError(f"{path}: no label in the top cell for the ports {' '.join(missing)} of {netlist}")
    counts = {"lu_b": lu_b(layout, top)}
    for name, layers, space, wider, run in SPACING_RULES:
        counts[name] = wide_spacing(layout, top, layers, space, wider, run)
    return counts


def main(argv):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-metal spacing violations in drawn blocks.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose subcircuit of the top cell's name gives the ports to find")
    args = parser.parse_args(argv)
    try:
        results = {pathlib.Path(path).stem: measure(path, args.netlist) for path in args.gds}
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for block, counts in results.items():
        for rule in RULES:
            print(f"{block}_{rule} = {counts[rule]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
