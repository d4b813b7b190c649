"""Draws the written GDS of the three leaf blocks side by side into doc/layout.png."""
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ("rc_detector", "trigger_driver", "clamp_array")
GAP_UM = 20.0
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def side_by_side(paths):
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("rail_clamp_leaves")
    x = 0.0
    for path in paths:
        block = db.Layout()
        block.read(str(path))
        (source,) = block.top_cells()
        target = sheet.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return sheet


def main(argv):
    out = pathlib.Path(argv[0]) if argv else ROOT / "doc" / "layout.png"
    paths = [ROOT / "build" / "layout" / f"{block}.gds" for block in BLOCKS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        print(f"plot_layout: no GDS at {', '.join(missing)}; run make layout first", file=sys.stderr)
        return 1

    sheet = side_by_side(paths)
    sheet_path = ROOT / "build" / "layout" / "leaves.gds"
    sheet.write(str(sheet_path))

    view = lay.LayoutView()
    view.load_layout(str(sheet_path), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 1200, 500)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
