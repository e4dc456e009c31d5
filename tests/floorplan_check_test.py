#!/usr/bin/env python3
"""Tests of layout/floorplan_check.py (make test; run with $PYTHON_EXE, which has klayout).

Each case draws a small floor plan from tests/cases/floorplan/*.txt as GDS (as layout/macro.tcl
lays its cells out: outline cells with a prBoundary box and labelled ports, one cell a route),
runs the check against a top from the same folder, and expects it to pass or to fail; a case that
passes is also expected to print the route's length. Prints one line a case and 'N passed, N failed'.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "floorplan"
CHECK = ROOT / "layout" / "floorplan_check.py"
GDS_LAYER = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}


def draw(txt, gds):
    """GDS of a case's drawing (units um, dbu 1 nm)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("macro")
    cells = {}

    def um(v):
        return round(float(v) * 1000)

    for line in txt.read_text().split("\n"):
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] == "macro":
            top.shapes(ly.layer(189, 4)).insert(db.Box(*map(um, w[1:5])))
        elif w[0] == "outline":
            c = cells[w[1]] = ly.create_cell(w[1])
            c.shapes(ly.layer(189, 4)).insert(db.Box(*map(um, w[2:6])))
            top.insert(db.CellInstArray(c.cell_index(), db.Trans()))
        elif w[0] in ("port", "pin"):
            c, (name, lay, x, y) = (cells[w[1]], w[2:6]) if w[0] == "port" else (top, w[1:5])
            layer = GDS_LAYER[int(lay)]
            c.shapes(ly.layer(layer, 25)).insert(db.Text(name, db.Trans(um(x), um(y))))
            c.shapes(ly.layer(layer, 0)).insert(db.Box(um(x) - 500, um(y) - 500, um(x) + 500, um(y) + 500))
        elif w[0] == "route":
            name, lay, width = w[1], int(w[2]), float(w[3])
            pts = [(float(a), float(b)) for a, b in zip(w[4::2], w[5::2])]
            c = ly.create_cell(name)
            path = db.DPath([db.DPoint(x, y) for x, y in pts], width)
            c.shapes(ly.layer(GDS_LAYER[lay], 0)).insert(path.polygon().to_itype(ly.dbu))
            c.shapes(ly.layer(GDS_LAYER[lay], 25)).insert(db.Text(name, db.Trans(um(pts[0][0]), um(pts[0][1]))))
            top.insert(db.CellInstArray(c.cell_index(), db.Trans()))
    ly.write(str(gds))


def run(gds, top, core=None):
    args = [sys.executable, str(CHECK), "-v", str(gds), str(top)] + ([str(core)] if core else [])
    r = subprocess.run(args, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory() as tmp:
        known, moved = Path(tmp) / "known.gds", Path(tmp) / "moved_port.gds"
        draw(CASES / "known.txt", known)
        draw(CASES / "moved_port.txt", moved)
        cases = [
            # (what, gds, top, expect pass, text the output must hold)
            ("a known route (30 um, two corners)", known, "known.sp", True, "XW_T       TopMetal2 w  4.00 len   30.00 um"),
            ("a length 1.7 % off (within 2 %)", known, "len_within.sp", True, "ok   XW_T"),
            ("a length 3 % off", known, "len_off.sp", False, "length 30.9 um in the top"),
            ("another width", known, "width_off.sp", False, "width 3 um in the top"),
            ("another layer", known, "layer_off.sp", False, "layer TopMetal1 in the top"),
            ("a moved port (drawn on the north edge, the top says west)", moved, "known.sp", False, "on the north edge of XB"),
            ("the moved port with a top that agrees", moved, "moved_port.sp", True, "ok   XW_T"),
            ("a route line naming a port its nets do not reach", known, "wrong_net.sp", False, "are not those of"),
            ("a wire with no route line", known, "no_route_line.sp", False, "no route line"),
            ("a missing drawing", Path(tmp) / "none.gds", "known.sp", False, "no such file"),
            ("a missing top", known, "none.sp", False, "no such file"),
            ("a garbled drawing", CASES / "garbled_drawing.txt", "known.sp", False, "not a readable GDS"),
            ("a garbled top", known, "garbled.sp", False, "without a number"),
            # the core's own routes (XLK_*) against the core's drawn routes
            ("a core route as drawn, through it to the port", known, "known_core.sp", True, "ok   XLK_Q", "core_routes.txt"),
            ("a core route 3 % off", known, "known_core.sp", False, "length 3 um in the top", "core_routes_off.txt"),
            ("a core route the drawing lacks", known, "known_core.sp", False, "not among the core's drawn routes", "core_routes_none.txt"),
            ("a missing file of core routes", known, "known_core.sp", False, "no such file", "none.txt"),
            ("a garbled file of core routes", known, "known_core.sp", False, "cannot read", "core_routes_garbled.txt"),
        ]
        for what, gds, top, ok, text, *core in cases:
            rc, out = run(gds, CASES / top, CASES / core[0] if core else None)
            good = (rc == 0) == ok and text in out and (ok or "Traceback" not in out)
            passed += good
            failed += not good
            print(f"{'pass' if good else 'FAIL'}  floorplan check, {what}: exit {rc}"
                  + ("" if good else f"\n{out}"))
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
