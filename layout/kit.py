"""KLayout steps of the core's layout, called by layout/core.tcl (run with $PYTHON_EXE).

  kit.py npn NX OUT.gds PINS.tcl   the kit's npn13G2 PCell (SG13_dev) with Nx = NX, alone in
                                   OUT.gds, and its pins (C, B rails on Metal1, E on Metal2) in
                                   its own coordinates as Tcl, for core.tcl to route to.
  kit.py extblock GDS              adds EXTBlock (111/0) over the pSD of every rppd cell that
                                   Magic wrote (Magic's rppd has none; the kit's PCell has it).

Magic's own npn generator gives GDS that the kit's DRC deck refuses, so the LO pair comes from
the kit's KLayout PCell, one PCell a run.
"""
import os
import sys

import klayout.db as db


def npn(nx, out_gds, out_tcl):
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [os.path.join(lib, "pycell4klayout-api", "source", "python"), lib]
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    ly = db.Layout()
    ly.dbu = 0.001
    pcell = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if pcell is None:
        sys.exit("kit.py: the SG13_dev library has no npn13G2 PCell")
    # A plain (static) copy named by its size, so Magic reads ordinary geometry.
    name = f"npn13G2_nx{nx}"
    cell = ly.create_cell(name)
    cell.copy_tree(pcell)
    ly.delete_cell(pcell.cell_index())

    def boxes(layer, datatype):
        li = ly.find_layer(layer, datatype)
        return [] if li is None else [s.bbox() for s in cell.shapes(li).each() if not s.is_text()]

    def label(text):
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each():
                if s.is_text() and s.text.string == text:
                    return s.text.trans.disp
        sys.exit(f"kit.py: npn13G2 has no label {text}")

    def holding(bxs, p, what):
        for b in bxs:
            if b.contains(p):
                return b
        sys.exit(f"kit.py: no {what} pin under the label")

    m1, m2 = boxes(8, 2), boxes(10, 2)
    pins = {"C": holding(m1, label("C"), "C"), "B": holding(m1, label("B"), "B"),
            "E": holding(m2, label("E"), "E")}
    bb = cell.bbox()
    um = ly.dbu
    with open(out_tcl, "w") as f:
        f.write(f"# written by layout/kit.py: npn13G2 Nx={nx}, cell coordinates in um\n")
        f.write(f"set npn_cell {name}\n")
        f.write(f"set npn_bbox {{{bb.left*um:.3f} {bb.bottom*um:.3f} {bb.right*um:.3f} {bb.top*um:.3f}}}\n")
        for k, b in pins.items():
            f.write(f"set npn_pin({k}) {{{b.left*um:.3f} {b.bottom*um:.3f} {b.right*um:.3f} {b.top*um:.3f}}}\n")
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(out_gds, opt)


def extblock(gds):
    ly = db.Layout()
    ly.read(gds)
    psd = ly.find_layer(14, 0)
    ext = ly.layer(111, 0)
    n = 0
    for cell in ly.each_cell():
        if cell.name.startswith("rppd") and psd is not None:
            region = db.Region(cell.shapes(psd))
            cell.shapes(ext).insert(region.merged())
            n += 1
    if n == 0:
        sys.exit(f"kit.py: no rppd cell in {gds}")
    ly.write(gds)
    print(f"kit.py: EXTBlock over the pSD of {n} rppd cell(s) in {gds}")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "npn":
        npn(int(sys.argv[2]), sys.argv[3], sys.argv[4])
    elif len(sys.argv) == 3 and sys.argv[1] == "extblock":
        extblock(sys.argv[2])
    else:
        sys.exit(__doc__)
