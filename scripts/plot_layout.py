"""Draws the written GDS of the rail_clamp macro into doc/layout.png."""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
MACRO = ROOT / "build" / "layout" / "rail_clamp.gds"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    out = pathlib.Path(argv[0]) if argv else ROOT / "doc" / "layout.png"
    if not MACRO.is_file():
        print(f"plot_layout: no GDS at {MACRO}; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(MACRO), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 1000, 550)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
