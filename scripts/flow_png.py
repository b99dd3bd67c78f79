#!/usr/bin/env python3
"""A small PNG of the routed counter from the flow's GDS, in the kit's layer colours.

Run with a Python that has the klayout module ($PYTHON_EXE here):
    $PYTHON_EXE scripts/flow_png.py [6_final.gds] [out.png]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "orcip_counter", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "flow", "orcip_counter.png")
WIDTH = 640


def main(gds=GDS, png=PNG):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (gds, properties):
        if not os.path.isfile(path):
            print(f"flow_png: missing {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    # cell names and pin labels would bury the picture at this size
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    box = view.cellview(0).cell.dbbox().enlarged(db.DVector(1.0, 1.0))
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.zoom_box(box)
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, WIDTH, height)
    print(f"{png}: {os.path.getsize(png)} bytes, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
