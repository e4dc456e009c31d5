"""Writes the floor plan's plot (make floorplan-png): build/layout/macro.gds with each block's name
written in its outline (as text on prBoundary, in a copy), then drawn as layout/png.py draws the core.

    $PYTHON_EXE layout/floorplan_png.py build/layout/macro.gds doc/floorplan.png [WIDTH_PX]
"""
import os
import subprocess
import sys
import tempfile

import klayout.db as db

gds, png = sys.argv[1], sys.argv[2]
width = sys.argv[3] if len(sys.argv) > 3 else "600"
NAMES = {"XLO": "lobuf", "XRF": "rfbuf", "XIF": "ifamp", "XBG": "biasgen", "XLSB": "lvlshift",
         "XLSC": "lvlshift", "seq": "seq"}
ly = db.Layout()
ly.read(gds)
top = ly.top_cell()
bnd = ly.find_layer(189, 4)
text = ly.layer(189, 4)   # prBoundary: drawn in the plot with the outlines
for inst in top.each_inst():
    cell = ly.cell(inst.cell_index)
    base = cell.name.split("_")[0]
    if bnd is None or base not in NAMES:
        continue
    for s in cell.shapes(bnd).each():
        c = s.bbox().transformed(inst.trans).center()
        top.shapes(text).insert(db.Text(NAMES[base], db.Trans(c)))
with tempfile.TemporaryDirectory() as tmp:
    named = os.path.join(tmp, "macro_named.gds")
    ly.write(named)
    here = os.path.dirname(os.path.abspath(__file__))
    subprocess.run([sys.executable, os.path.join(here, "png.py"), named, png, width], check=True)
