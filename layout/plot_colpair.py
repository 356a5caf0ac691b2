#!/usr/bin/env python3
"""The picture of the drawn column pair, doc/colpair.png, in the kit's layer colours.

$PYTHON_EXE layout/plot_colpair.py [build/gds/colpair.gds] [doc/colpair.png], after make gds.
"""
import os
import sys

import klayout.db as kdb
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/colpair.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/colpair.png"
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
bb = view.cellview(0).layout().top_cell().dbbox()
# caption: what was drawn and by which commands
note = lay.Annotation()
note.p1 = kdb.DPoint(bb.left, bb.bottom - 2.0)
note.p2 = kdb.DPoint(bb.right, bb.bottom - 2.0)
note.fmt = (f"colpair {bb.width():.1f} x {bb.height():.1f} um: make gds; "
            f"layout/plot_colpair.py")
note.style = lay.Annotation.StyleLine
view.insert_annotation(note)
view.zoom_box(kdb.DBox(bb.left - 1, bb.bottom - 4, bb.right + 1, bb.top + 1))
height = 1400
view.save_image(png, int(height * (bb.width() + 2) / (bb.height() + 5)), height)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
