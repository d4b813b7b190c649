"""Resistance of drawn metal paths, from squares and via counts with the kit's typical figures."""
import argparse
import collections
import dataclasses
import math
import pathlib
import sys

import klayout.db as db

import layout_rules

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_GDS = ROOT / "build/layout/rail_clamp.gds"

# SG13G2 GDS LAYERS
LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopVia2": (133, 0),
}

# TYPICAL RESISTANCES
SHEET_OHM = {
    "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
    "TopMetal1": 0.018, "TopMetal2": 0.011,
}
CUT_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# WIDTH SAMPLING
SAMPLE_UM = 0.1
MIN_SAMPLES = 20


class WiringError(Exception):
    pass


class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*LAYERS[layer])
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]


def load(path):
    try:
        return Drawing(*layout_rules.read(path))
    except layout_rules.RuleError as error:
        raise WiringError(str(error)) from error


def scaled(factor, copies):
    text = "" if factor == 1 else f" x{factor:.4g}"
    return text + ("" if copies == 1 else f" /{copies}")


# PIECES

@dataclasses.dataclass(frozen=True)
class Strap:
    layer: str
    start: tuple
    end: tuple
    factor: float = 1.0
    copies: int = 1
    cap_um: float = None

    def __post_init__(self):
        if self.layer not in SHEET_OHM:
            raise WiringError(f"{self.layer}: not a metal layer of the kit")
        if self.start == self.end:
            raise WiringError(f"{self}: zero length")
        if self.start[0] != self.end[0] and self.start[1] != self.end[1]:
            raise WiringError(f"{self}: neither horizontal nor vertical")

    def __str__(self):
        cap = "" if self.cap_um is None else f" cap {self.cap_um:g} um"
        return (f"{self.layer} ({self.start[0]:g}, {self.start[1]:g}) to ({self.end[0]:g}, {self.end[1]:g})"
                f"{cap}{scaled(self.factor, self.copies)}")

    def measure(self, drawing):
        metal = drawing.region(self.layer)
        dbu = drawing.dbu
        horizontal = self.start[1] == self.end[1]

        def place(a, c):
            return db.Point(a, c) if horizontal else db.Point(c, a)

        def split(point):
            return (point.x, point.y) if horizontal else (point.y, point.x)

        # sample points
        begin, across = split(db.DPoint(*self.start))
        finish, _ = split(db.DPoint(*self.end))
        count = max(MIN_SAMPLES, math.ceil(abs(finish - begin) / SAMPLE_UM - 1e-9))
        step = (finish - begin) / count
        positions = [round((begin + (k + 0.5) * step) / dbu) for k in range(count)]
        line = round(across / dbu)

        # Cut all perpendicular lines in one boolean and keep, for each sample,
        # only the piece that holds the point. A neighbour across a gap, or the
        # other arm of a U, must not add to the width.
        box = metal.bbox()
        low, high = (box.bottom, box.top) if horizontal else (box.left, box.right)
        lines = db.Edges([db.Edge(place(a, low - 1), place(a, high + 1)) for a in positions])
        spans = collections.defaultdict(list)
        for edge in (lines & metal).merged().each():
            (a, first), (_, second) = split(edge.p1), split(edge.p2)
            spans[a].append((min(first, second), max(first, second)))

        squares = 0.0
        for a in positions:
            widths = [upper - lower for lower, upper in spans[a] if lower <= line <= upper]
            if not widths:
                x, y = split(place(a, line))
                raise WiringError(f"{self.layer}: no metal at ({x * dbu:.3f}, {y * dbu:.3f}) um")
            width = max(widths) * dbu
            if self.cap_um is not None:
                width = min(width, self.cap_um)
            squares += abs(step) / width
        return squares, SHEET_OHM[self.layer] * squares * self.factor / self.copies


@dataclasses.dataclass(frozen=True)
class Vias:
    layer: str
    box: tuple
    factor: float = 1.0
    copies: int = 1

    def __post_init__(self):
        if self.layer not in CUT_OHM:
            raise WiringError(f"{self.layer}: not a via layer of the kit")

    def __str__(self):
        return f"{self.layer} in ({', '.join(f'{value:g}' for value in self.box)}){scaled(self.factor, self.copies)}"

    def measure(self, drawing):
        # A cut that overlaps or touches the box counts (interacting).
        window = db.Region(db.DBox(*self.box).to_itype(drawing.dbu))
        count = drawing.region(self.layer).interacting(window).count()
        if count == 0:
            raise WiringError(f"{self}: no cuts")
        return count, CUT_OHM[self.layer] / count * self.factor / self.copies


@dataclasses.dataclass(frozen=True)
class Parallel:
    branches: tuple                  # each a tuple of pieces in series

    def __str__(self):
        return " | ".join(" + ".join(str(piece) for piece in branch) for branch in self.branches)

    def measure(self, drawing):
        conductance = 0.0
        for branch in self.branches:
            conductance += 1.0 / sum(piece.measure(drawing)[1] for piece in branch)
        return len(self.branches), 1.0 / conductance


# FLOORPLAN OF THE MACRO, um
# The leaves' own coordinates, moved to where layout/rail_clamp.tcl places them.
ARRAY_X, ARRAY_Y = 90.7, 92.0
DRIVER_X = 162.4
CELL_X, CELL_Y = ARRAY_X - 42.0, ARRAY_Y - 63.9  # one clamp cell; all sixteen are copies
CELLS = 16
VDD_STRIPE, VSS_STRIPE = -5.58, -6.41             # one source and one drain strip of that cell
VDD_STRIPES, VSS_STRIPES = 8, 10
STRAP_VDD, STRAP_VSS = ARRAY_Y - 54.6, ARRAY_Y - 73.2
STRAP_START, LAST_CELL = ARRAY_X - 60.7, ARRAY_X + 42.0
PAIR_Y, ROW_Y = ARRAY_Y - 42.6, ARRAY_Y - 21.3
RISER_X, LEG_X, FOOT_END = ARRAY_X + 25.2, ARRAY_X + 31.95, ARRAY_X + 47.8
FOOT_Y = ROW_Y + 18.82
HEAD = (ARRAY_X + 0.67, FOOT_Y - 1.28, ARRAY_X + 60.53, FOOT_Y + 1.28)
BANDS = 8                                         # trig and VDD bands of inv3, each
TRIG_BAND, VDD_BAND = (11.855, 13.855), (9.345, 11.345)
TRIG_FINGER, VDD_FINGER = (16.38, 21.0), (10.78, 14.68)
FINGER_BOTTOM, FINGER_TOP, BUS_TOP = 6.835, 48.155, 5.135
FINGERS_FIRST, FINGERS_LAST = DRIVER_X + 6.77, DRIVER_X + 66.37


def cell_stack(net):
    """Vias of one clamp cell from its TopMetal2 strap down to the diffusion, for all sixteen."""
    x, y = CELL_X, CELL_Y
    if net == "VDD":
        bars, strap, stripe, stripes = [(x - 2.1, x + 2.1)], (y + 5.1, y + 13.5), VDD_STRIPE, VDD_STRIPES
    else:
        bars, strap, stripe, stripes = [(x - 6.3, x - 3.8)], (y - 13.5, y - 5.1), VSS_STRIPE, VSS_STRIPES
    copies = CELLS * (1 if net == "VDD" else 2)
    x1, x2 = bars[0]
    column = (x + stripe - 0.15, y - 8.4, x + stripe + 0.15, y + 8.4)
    return [
        Vias("TopVia2", (x - 6.3 if net == "VSS" else x1, strap[0], x + 6.3 if net == "VSS" else x2, strap[1]),
             copies=CELLS),
        Strap("TopMetal1", ((x1 + x2) / 2, sum(strap) / 2), ((x1 + x2) / 2, y), copies=copies),
        Vias("TopVia1", (x1, y - 8.4, x2, y + 8.4), copies=copies),
        Vias("Via4", (x1, y - 8.4, x2, y + 8.4), copies=copies),
        Vias("Via3", column, copies=CELLS * stripes),
        Vias("Via2", column, copies=CELLS * stripes),
        Vias("Via1", column, copies=CELLS * stripes),
        Vias("Cont", column, copies=CELLS * stripes),
    ]


def inv3_stack(net):
    """inv3's vias from its strips up to the TopMetal1 fingers, for every band and finger."""
    band = TRIG_BAND if net == "trig" else VDD_BAND
    finger = TRIG_FINGER if net == "trig" else VDD_FINGER
    box = (DRIVER_X, band[0], DRIVER_X + 69.5, band[1])
    return [
        Vias("Via2", box, copies=BANDS),
        Vias("Via3", box, copies=BANDS),
        Vias("Via4", box, copies=BANDS),
        Vias("TopVia1", (DRIVER_X + finger[0], FINGER_BOTTOM, DRIVER_X + finger[1], FINGER_TOP),
             copies=6 if net == "trig" else 5),
    ]


# A strap that collects or delivers evenly along its length counts a third of
# its end-to-end resistance. A tree level counts with the share of the trigger
# current that it carries, so each path gives the drop to one limit. A VDD or
# VSS strap feeds four cells from its left end (0.42 of its length to the last
# cell for the mean cell).
SUPPLY_VDD = [
    Vias("TopVia2", (4.0, 14.6, 10.0, 169.4)),
    Strap("TopMetal1", (7.0, ARRAY_Y), (ARRAY_X - 63.7, ARRAY_Y)),
    Vias("TopVia2", (ARRAY_X - 63.7, 14.6, ARRAY_X - 57.7, 169.4)),
]
VSS_STACK = (ARRAY_X + 65.4, STRAP_VSS - 4.2, DRIVER_X - 2.0, STRAP_VSS + 4.2)
DETECTOR_LEFT, DETECTOR_STRAP, DETECTOR_RIGHT = DRIVER_X + 77.5, DRIVER_X + 159.5, DRIVER_X + 167.5

# Where layout/rail_clamp.tcl places each leaf (origin, flipped left to right).
# The paths below are written for these places, so a drawing whose leaves sit
# elsewhere is refused rather than measured at the wrong spots.
FLOORPLAN = {
    "clamp_array": (ARRAY_X, ARRAY_Y, False),
    "trigger_driver": (DRIVER_X, 0.0, False),
    "rc_detector": (DETECTOR_RIGHT, 0.0, True),
}
DETECTOR_DROP = (DETECTOR_STRAP - 24.0, 166.6, DETECTOR_STRAP - 4.0, 169.5)
STRAP_TOP = ARRAY_Y + 73.2

PATHS = {
    "array VDD": SUPPLY_VDD + [
        Strap("TopMetal2", (STRAP_START, STRAP_VDD), (LAST_CELL, STRAP_VDD), factor=0.42, copies=4),
        *cell_stack("VDD"),
    ],
    "array VSS": [
        Strap("TopMetal2", (25.1, STRAP_VSS), (STRAP_START, STRAP_VSS), copies=4),
        Strap("TopMetal2", (STRAP_START, STRAP_VSS), (LAST_CELL, STRAP_VSS), factor=0.42, copies=4),
        *cell_stack("VSS"),
    ],
    "driver VDD": SUPPLY_VDD + [
        Strap("TopMetal2", (STRAP_START, STRAP_VDD), (ARRAY_X + 63.7, STRAP_VDD), copies=4),
        Strap("TopMetal2", (ARRAY_X + 63.7, STRAP_VDD), (DRIVER_X, STRAP_VDD), copies=4),
        Vias("TopVia2", (DRIVER_X, FINGER_BOTTOM, DRIVER_X + 69.5, 87.35)),
        *reversed(inv3_stack("VDD")),
    ],
    "detector VDD": SUPPLY_VDD + [
        Strap("TopMetal2", (STRAP_START, STRAP_TOP), (ARRAY_X + 63.7, STRAP_TOP)),
        Strap("TopMetal2", (ARRAY_X + 63.7, STRAP_TOP), (DETECTOR_STRAP, STRAP_TOP), cap_um=8.4),
        Vias("TopVia2", (DETECTOR_STRAP - 24.0, STRAP_TOP - 4.2, DETECTOR_STRAP + 4.0, STRAP_TOP + 4.2)),
        Vias("TopVia1", DETECTOR_DROP),
        Vias("Via4", DETECTOR_DROP),
        Vias("Via3", DETECTOR_DROP),
    ],
    "driver VSS": [
        Strap("TopMetal2", (25.1, STRAP_VSS), (ARRAY_X + 63.7, STRAP_VSS)),
        Strap("TopMetal2", (ARRAY_X + 63.7, STRAP_VSS), (VSS_STACK[0] + 2.15, STRAP_VSS)),
        Vias("TopVia2", VSS_STACK),
        Vias("TopVia1", VSS_STACK),
        Vias("Via4", VSS_STACK),
        Vias("Via3", VSS_STACK),
        Vias("Via2", VSS_STACK),
        Strap("Metal2", (VSS_STACK[2], STRAP_VSS), (DRIVER_X + 0.4, STRAP_VSS), cap_um=7.4),
    ],
    "detector VSS": [
        Parallel((
            (Strap("Metal2", (VSS_STACK[0] + 1.0, VSS_STACK[1] + 0.5), (VSS_STACK[0] + 1.0, 4.0)),
             Strap("Metal2", (VSS_STACK[0] + 2.0, 2.25), (DETECTOR_LEFT, 2.25))),
            (Strap("Metal3", (VSS_STACK[0] + 1.0, VSS_STACK[1] + 0.5), (VSS_STACK[0] + 1.0, 4.0)),
             Strap("Metal3", (VSS_STACK[0] + 2.0, 2.25), (DETECTOR_LEFT, 2.25))),
        )),
    ],
    "trig": [
        *inv3_stack("trig"),
        Strap("TopMetal1", (DRIVER_X + 18.69, FINGER_TOP), (DRIVER_X + 18.69, FINGER_BOTTOM), factor=1 / 3, copies=6),
        Strap("TopMetal1", (DRIVER_X + 18.69, FINGER_BOTTOM), (DRIVER_X + 18.69, BUS_TOP), copies=6),
        Parallel((
            (Strap("TopMetal1", (FINGERS_LAST, 2.5), (FINGERS_FIRST, 2.5), factor=0.5, cap_um=BUS_TOP),),
            (Strap("TopMetal2", (FINGERS_LAST, 2.5), (FINGERS_FIRST, 2.5), factor=0.5),),
        )),
        Parallel((
            (Strap("TopMetal1", (FINGERS_FIRST, 3.15), (ARRAY_X + 6.0, 3.15), cap_um=6.3),),
            (Strap("TopMetal2", (FINGERS_FIRST, 2.4), (ARRAY_X + 6.0, 2.4)),),
        )),
        Strap("TopMetal1", (ARRAY_X, 6.3), (ARRAY_X, PAIR_Y - 3.0)),
        Strap("TopMetal1", (ARRAY_X, PAIR_Y), (ARRAY_X, 2 * ARRAY_Y - PAIR_Y), factor=0.25),
        Vias("TopVia2", (ARRAY_X - 10.0, PAIR_Y - 2.8, ARRAY_X + 10.0, PAIR_Y + 2.8), factor=0.5),
        Strap("TopMetal2", (ARRAY_X + 10.0, PAIR_Y), (RISER_X, PAIR_Y), factor=0.25),
        Vias("TopVia2", (RISER_X - 3.1, PAIR_Y - 2.8, RISER_X + 3.1, PAIR_Y + 2.8), factor=0.25),
        Strap("TopMetal1", (RISER_X, PAIR_Y), (RISER_X, ROW_Y), factor=0.125),
        Vias("TopVia2", (RISER_X - 3.1, ROW_Y - 3.0, RISER_X + 3.1, ROW_Y + 3.0), factor=0.125),
        Strap("TopMetal2", (RISER_X, ROW_Y), (LEG_X, ROW_Y), factor=0.125),
        Vias("TopVia2", (LEG_X - 1.95, ROW_Y - 3.0, LEG_X + 1.95, ROW_Y + 3.0), factor=0.125),
        Strap("TopMetal1", (LEG_X, ROW_Y), (LEG_X, FOOT_Y), factor=1 / 16),
        Strap("TopMetal1", (LEG_X, FOOT_Y), (FOOT_END, FOOT_Y), factor=1 / 48),
        Vias("TopVia1", (LEG_X - 1.95, FOOT_Y - 1.28, FOOT_END, FOOT_Y + 1.28), factor=1 / 16),
        Vias("Via4", HEAD, factor=1 / 16),
        Vias("Via3", HEAD, factor=1 / 16),
        Vias("Via2", HEAD, factor=1 / 16),
        Vias("Via1", HEAD, factor=1 / 16),
    ],
}


# PATH TOTALS

def resistance(drawing, pieces):
    rows = [(str(piece), *piece.measure(drawing)) for piece in pieces]
    return sum(row[2] for row in rows), rows


def check_floorplan(drawing):
    for cell, (x, y, flipped) in FLOORPLAN.items():
        places = [(round(inst.dcplx_trans.disp.x, 3), round(inst.dcplx_trans.disp.y, 3), inst.dcplx_trans.is_mirror())
                  for inst in drawing.top.each_inst() if inst.cell.name == cell]
        if places != [(round(x, 3), round(y, 3), flipped)]:
            raise WiringError(f"{cell}: placed at {places or 'nowhere'}, the paths expect ({x:g}, {y:g}, flipped {flipped})")


def compute(path):
    drawing = load(path)
    check_floorplan(drawing)
    return {name: resistance(drawing, pieces)[0] for name, pieces in PATHS.items()}


def main(argv):
    parser = argparse.ArgumentParser(description="Print the resistance of the drawn wiring paths.")
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS))
    args = parser.parse_args(argv)
    try:
        drawing = load(args.gds)
        check_floorplan(drawing)
        results = {name: resistance(drawing, pieces) for name, pieces in PATHS.items()}
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, (total, rows) in results.items():
        print(name)
        for text, quantity, ohm in rows:
            amount = f"{quantity:9.2f} sq" if isinstance(quantity, float) else f"{quantity:6d} cuts"
            print(f"  {text:<60} {amount:>12} {ohm * 1e3:9.1f} mOhm")
        print(f"  {'total':<60} {'':>12} {total * 1e3:9.1f} mOhm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
