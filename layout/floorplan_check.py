"""Checks the analog top's routes against the drawn floor plan (make floorplan).

    $PYTHON_EXE layout/floorplan_check.py [-v] MACRO.gds TOP.sp [CORE_ROUTES.txt]
                                                         (-v: every route, not only failures)

MACRO.gds is what layout/macro.tcl draws: a top cell with a prBoundary (189/4) box and the
macro's pins; the drawn core (its own cell, whose ports are its labels); every other block as an
outline cell named after the top's instance (NAME, or NAME_part for one part of a block) with a
prBoundary box and its ports as labels; every route as a cell named after the top's wire
instance, drawn on one metal. TOP.sp is the analog top (cells/vicringmix.sp): its wire instances
XW_* (len, w, lay; one with n=K stands for K equal routes drawn as NAME, NAME_2, ..., NAME_K)
and, for each drawn route, a line "* XW_name: INST.PORT edge, INST.PORT edge" (INST is the
top's instance, or PIN for a pin of the macro). The subcircuits' port lists come from the files
that TOP.sp includes.

CORE_ROUTES.txt (build/layout/core_routes.txt, written by layout/core.tcl) holds the drawn core's
own routes as the top carries them ("wire XLK_name len=L w=W lay=N", current-weighted lengths
from the core's geometry); given, every XLK_* wire of the top must be there with the same
length (within 2 %), width and layer, and every route there must be in the top.

A route's drawn width and centre-line length come from its merged shape: a Manhattan path of
width w with flush ends has area w*L and perimeter 2*(L + w). The check fails (exit 1) when a
wire of the top has no drawn route or a drawn route no wire; when a length differs by more than
2 %, or a width or a layer differs; when the ports that a route line names are not the ones its
nets reach in the netlist; when a port is missing from the drawing, lies on another edge than the
line says, or is not at an end of the route; and when a file is missing or cannot be read.
"""
import math
import re
import sys
from pathlib import Path

LAYERS = {8: 1, 10: 2, 30: 3, 50: 4, 67: 5, 126: 6, 134: 7}   # GDS layer -> lay of cells/wire.sp
NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}
BOUNDARY = (189, 4)
TOL_LEN = 0.02        # relative
TOL_W = 0.005         # um
TOL_PORT = 1.0        # um: a port's label to its route's shape; a label to its outline's edge
EDGES = ("north", "south", "east", "west")


class CheckError(Exception):
    pass


def read_spice(path):
    """Lines of a SPICE file with continuations joined; comments kept."""
    text = Path(path).read_text()
    lines = []
    for raw in text.split("\n"):
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(top_path, lines):
    """Port lists of the subcircuits in TOP and the files it .includes (relative to TOP)."""
    ports = {}
    seen = set()

    def scan(path, lines):
        if path in seen:
            return
        seen.add(path)
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1:
                ports[words[1].lower()] = [w for w in words[2:] if "=" not in w]
            elif words[0].lower() == ".include" and len(words) > 1:
                inc = (Path(path).parent / words[1].strip("'\"")).resolve()
                if not inc.exists():
                    raise CheckError(f"{top_path}: included file {words[1]} is missing")
                scan(inc, read_spice(inc))

    scan(Path(top_path).resolve(), lines)
    return ports


def read_top(path):
    """The top's subcircuit: its ports, instances and route lines."""
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    lines = read_spice(path)
    ports = subckt_ports(path, lines)
    # the top: the last subcircuit that the file itself defines
    starts = [i for i, l in enumerate(lines) if l.split()[:1] and l.split()[0].lower() == ".subckt"]
    body, top_ports = [], None
    if starts:
        head = lines[starts[-1]].split()
        top_ports = [w for w in head[2:] if "=" not in w]
        for line in lines[starts[-1] + 1:]:
            if line.split()[:1] and line.split()[0].lower() == ".ends":
                break
            body.append(line)
    if top_ports is None:
        raise CheckError(f"{path}: no .subckt")
    wires, insts, claims = {}, {}, {}
    claim = re.compile(r"^\*\s*(XW_\w+):\s*(\w+)\.(\w+)\s+(\w+)\s*,\s*(\w+)\.(\w+)\s+(\w+)\s*$")
    for line in body:
        m = claim.match(line)
        if m:
            name, a_inst, a_port, a_edge, b_inst, b_port, b_edge = m.groups()
            for e in (a_edge, b_edge):
                if e not in EDGES:
                    raise CheckError(f"{path}: route line of {name}: '{e}' is no edge ({', '.join(EDGES)})")
            if name in claims:
                raise CheckError(f"{path}: two route lines for {name}")
            claims[name] = ((a_inst, a_port, a_edge), (b_inst, b_port, b_edge))
            continue
        words = line.split()
        if not words or words[0].startswith("*") or not words[0].upper().startswith("X"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        sub = nodes[-1].lower()
        nodes = nodes[:-1]
        if sub == "wire":
            try:
                entry = dict(nodes=nodes[:2], len=float(params["len"]), w=float(params["w"]),
                                       lay=int(params["lay"]))
                # n equal routes in parallel: drawn as NAME, NAME_2, ..., NAME_n
                n = int(params.get("n", "1"))
                for k in range(1, n + 1):
                    wires[words[0] + ("" if k == 1 else f"_{k}")] = entry
            except (KeyError, ValueError) as e:
                raise CheckError(f"{path}: {words[0]}: wire without a number for {e}") from None
        else:
            if sub not in ports:
                raise CheckError(f"{path}: {words[0]}: subcircuit {sub} is not defined in the files it includes")
            if len(ports[sub]) != len(nodes):
                raise CheckError(f"{path}: {words[0]}: {len(nodes)} nodes for {sub}'s {len(ports[sub])} ports")
            insts[words[0]] = dict(sub=sub, pins=dict(zip(ports[sub], nodes)))
    return dict(ports=top_ports, wires=wires, insts=insts, claims=claims)


def net_of(top, inst, port):
    """The net that INST.PORT sits on (PIN.X: the top's port X)."""
    if inst == "PIN":
        if port not in top["ports"]:
            raise CheckError(f"PIN.{port}: the top has no such port")
        return port
    if inst not in top["insts"]:
        raise CheckError(f"{inst}.{port}: the top has no instance {inst}")
    pins = top["insts"][inst]["pins"]
    if port not in pins:
        raise CheckError(f"{inst}.{port}: {top['insts'][inst]['sub']} has no port {port}")
    return pins[port]


def reaches(top, net, target):
    """True if NET is TARGET, or reaches it through the core's own routes (XLK_* wires)."""
    seen, todo = set(), [net]
    while todo:
        n = todo.pop()
        if n == target:
            return True
        if n in seen:
            continue
        seen.add(n)
        for name, w in top["wires"].items():
            if name.startswith("XLK_") and n in w["nodes"]:
                todo += [x for x in w["nodes"] if x != n]
    return False


def read_drawing(path):
    """Routes, outlines and ports of the drawn floor plan, in the top cell's coordinates (um)."""
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    try:
        import klayout.db as db
    except ImportError:
        raise CheckError("the klayout module is missing: run with $PYTHON_EXE") from None
    ly = db.Layout()
    try:
        ly.read(str(path))
    except Exception as e:   # klayout raises its own RuntimeError for a file it cannot read
        raise CheckError(f"{path}: not a readable GDS ({str(e).splitlines()[0]})") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = ly.dbu
    bnd = ly.find_layer(*BOUNDARY)

    def boundary(cell):
        if bnd is None:
            return None
        boxes = [s.bbox() for s in cell.shapes(bnd).each()]
        if len(boxes) != 1:
            return None
        return boxes[0]

    def labels(cell, trans):
        out = []
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.layer not in LAYERS:
                continue
            for s in cell.shapes(li).each():
                if s.is_text():
                    p = trans * s.text.trans.disp
                    out.append((s.text.string, LAYERS[info.layer], p.x * dbu, p.y * dbu))
        return out

    routes, blocks = {}, {}
    for inst in top.each_inst():
        cell = ly.cell(inst.cell_index)
        tr = inst.trans if not inst.is_complex() else None
        if tr is None:
            raise CheckError(f"{path}: instance of {cell.name} is magnified or turned off-grid")
        if cell.name.startswith("XW_"):
            shapes = []
            for li in ly.layer_indexes():
                info = ly.get_info(li)
                if info.datatype == 0 and info.layer in LAYERS and not cell.shapes(li).is_empty():
                    shapes.append((LAYERS[info.layer], li))
            if len(shapes) != 1:
                raise CheckError(f"{path}: route {cell.name} is drawn on {len(shapes)} metals, expected one")
            lay, li = shapes[0]
            region = db.Region(cell.begin_shapes_rec(li)).merged().transformed(tr)
            if region.count() != 1:
                raise CheckError(f"{path}: route {cell.name} is {region.count()} pieces, expected one")
            poly = list(region.each())[0]
            area, perim = poly.area() * dbu * dbu, poly.perimeter() * dbu
            half = perim / 2.0
            disc = half * half - 4.0 * area
            if disc < -1e-9:
                raise CheckError(f"{path}: route {cell.name} is not a path of one width")
            width = (half - math.sqrt(max(disc, 0.0))) / 2.0
            length = area / width if width > 0 else 0.0
            bb = poly.bbox()
            rect = poly.num_points() == 4 and poly.is_box()
            routes[cell.name] = dict(lay=lay, w=width, len=length, region=region,
                                     rect=(bb.width() * dbu, bb.height() * dbu) if rect else None)
        else:
            box = boundary(cell)
            if box is None:
                box = cell.bbox()    # a drawn block: its extent
                drawn = True
            else:
                drawn = False
            box = box.transformed(tr)
            blocks[cell.name] = dict(box=[box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu],
                                     ports=labels(cell, tr), drawn=drawn)
    macro_box = boundary(top)
    if macro_box is None:
        raise CheckError(f"{path}: the top cell {top.name} has no prBoundary box")
    blocks["PIN"] = dict(box=[macro_box.left * dbu, macro_box.bottom * dbu, macro_box.right * dbu,
                              macro_box.top * dbu], ports=labels(top, db.Trans()), drawn=False)
    return routes, blocks


def edge_of(box, x, y):
    """The outline's edge nearest to (x, y), and the distance to it."""
    x0, y0, x1, y1 = box
    d = {"west": abs(x - x0), "east": abs(x1 - x), "south": abs(y - y0), "north": abs(y1 - y)}
    e = min(d, key=d.get)
    return e, d[e]


def block_cells(blocks, top, inst):
    """The drawn cells of instance INST: its outline cells (INST, INST_part), or the drawn cell of
    its subcircuit (the core)."""
    if inst == "PIN":
        return ["PIN"]
    sub = top["insts"][inst]["sub"]
    return [n for n in blocks if n == inst or n.startswith(inst + "_") or n == sub]


def distance(region, x, y):
    import klayout.db as db
    p = db.Point(round(x * 1000), round(y * 1000))
    best = math.inf
    for poly in region.each():
        if poly.inside(p):
            return 0.0
        for e in poly.each_edge():
            best = min(best, e.euclidian_distance(p) / 1000.0)
    return best


def check(gds, top_sp):
    """Returns (lines, failures)."""
    top = read_top(top_sp)
    routes, blocks = read_drawing(gds)
    out, bad = [], []
    if not any(n.startswith("XW_") for n in top["wires"]):
        raise CheckError(f"{top_sp}: the top has no route (wire instance XW_*)")
    names = sorted(set(top["wires"]) | set(routes), key=lambda n: (not n.startswith("XW_"), n))
    for name in names:
        if not name.startswith("XW_"):
            continue
        wire, drawn = top["wires"].get(name), routes.get(name)
        if wire is None:
            bad.append(f"{name}: drawn, but the top has no such wire")
            continue
        if drawn is None:
            bad.append(f"{name}: in the top, but not drawn")
            continue
        errs = []
        claim = top["claims"].get(name)
        ends = []
        if claim is not None:
            for inst, port, edge in claim:
                found = [(c, p) for c in block_cells(blocks, top, inst) for p in blocks[c]["ports"] if p[0] == port]
                if found:
                    ends.append(min(found, key=lambda cp: distance(drawn["region"], cp[1][2], cp[1][3])))
        if drawn["rect"] is not None and len(ends) == 2:
            # a straight route: its length runs between its two ports (a short wide route is no
            # narrow long one)
            (_, a), (_, b) = ends
            sx, sy = drawn["rect"]
            drawn["len"], drawn["w"] = (sx, sy) if abs(a[2] - b[2]) >= abs(a[3] - b[3]) else (sy, sx)
        dl = (wire["len"] - drawn["len"]) / drawn["len"]
        if abs(dl) > TOL_LEN:
            errs.append(f"length {wire['len']:g} um in the top, {drawn['len']:.2f} um drawn ({100 * dl:+.1f} %)")
        if abs(wire["w"] - drawn["w"]) > TOL_W:
            errs.append(f"width {wire['w']:g} um in the top, {drawn['w']:.2f} um drawn")
        if wire["lay"] != drawn["lay"]:
            errs.append(f"layer {NAMES.get(wire['lay'], wire['lay'])} in the top, {NAMES[drawn['lay']]} drawn")
        if claim is None:
            errs.append("no route line '* NAME: INST.PORT edge, INST.PORT edge' in the top")
        else:
            nodes = list(wire["nodes"])
            nets = [net_of(top, i, p) for i, p, _ in claim]
            straight = reaches(top, nodes[0], nets[0]) and reaches(top, nodes[1], nets[1])
            crossed = reaches(top, nodes[0], nets[1]) and reaches(top, nodes[1], nets[0])
            if not (straight or crossed):
                errs.append(f"its nets {nodes[0]}, {nodes[1]} are not those of {claim[0][0]}.{claim[0][1]} and "
                            f"{claim[1][0]}.{claim[1][1]} ({nets[0]}, {nets[1]})")
            for inst, port, edge in claim:
                cells = block_cells(blocks, top, inst)
                if not cells:
                    errs.append(f"{inst} is not drawn")
                    continue
                found = [(c, p) for c in cells for p in blocks[c]["ports"] if p[0] == port]
                if not found:
                    errs.append(f"{inst}.{port} is not drawn")
                    continue
                near = min(found, key=lambda cp: distance(drawn["region"], cp[1][2], cp[1][3]))
                c, (_, play, x, y) = near
                dist = distance(drawn["region"], x, y)
                at, off = edge_of(blocks[c]["box"], x, y)
                if off > TOL_PORT:
                    errs.append(f"{inst}.{port} ({c}) is {off:.2f} um inside its outline, not on an edge")
                elif at != edge:
                    errs.append(f"{inst}.{port} is on the {at} edge of {c} in the drawing, the top says {edge}")
                if dist > TOL_PORT:
                    errs.append(f"{inst}.{port} ({x:.2f}, {y:.2f}) is {dist:.2f} um from the route")
        status = "FAIL" if errs else "ok"
        out.append(f"{status:4} {name:10} {NAMES[drawn['lay']]:9} w {drawn['w']:5.2f} len {drawn['len']:7.2f} um"
                   + (": " + "; ".join(errs) if errs else ""))
        if errs:
            bad.append(f"{name}: " + "; ".join(errs))
    for name, w in top["wires"].items():
        if name.startswith("XW_") and name not in top["claims"] and name not in routes:
            pass   # reported above as not drawn
    return out, bad


def check_core(top_sp, path):
    """The top's XLK_* wires against the core's own routes as drawn."""
    top = read_top(top_sp)
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file (make layout writes it)")
    drawn = {}
    for line in Path(path).read_text().split("\n"):
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        try:
            if w[0] != "wire":
                raise ValueError
            p = dict(x.split("=", 1) for x in w[2:])
            drawn[w[1]] = dict(len=float(p["len"]), w=float(p["w"]), lay=int(p["lay"]))
        except (ValueError, KeyError):
            raise CheckError(f"{path}: cannot read '{line}'") from None
    if not drawn:
        raise CheckError(f"{path}: no route")
    out, bad = [], []
    mine = {n: w for n, w in top["wires"].items() if n.startswith("XLK_")}
    for name in sorted(set(mine) | set(drawn)):
        wire, d = mine.get(name), drawn.get(name)
        if wire is None:
            bad.append(f"{name}: drawn in the core, but the top has no such wire")
            continue
        if d is None:
            bad.append(f"{name}: in the top, but not among the core's drawn routes")
            continue
        errs = []
        dl = (wire["len"] - d["len"]) / d["len"]
        if abs(dl) > TOL_LEN:
            errs.append(f"length {wire['len']:g} um in the top, {d['len']:.3f} um drawn ({100 * dl:+.1f} %)")
        if abs(wire["w"] - d["w"]) > TOL_W:
            errs.append(f"width {wire['w']:g} um in the top, {d['w']:.3f} um drawn")
        if wire["lay"] != d["lay"]:
            errs.append(f"layer {NAMES.get(wire['lay'], wire['lay'])} in the top, {NAMES.get(d['lay'], d['lay'])} drawn")
        out.append(f"{'FAIL' if errs else 'ok':4} {name:10} {NAMES.get(d['lay'], d['lay']):9} w {d['w']:5.2f} "
                   f"len {d['len']:7.2f} um" + (": " + "; ".join(errs) if errs else ""))
        if errs:
            bad.append(f"{name}: " + "; ".join(errs))
    return out, bad


def main(argv):
    verbose = "-v" in argv
    argv = [a for a in argv if a != "-v"]
    if len(argv) not in (3, 4):
        print(__doc__.split("\n\n")[1])
        return 2
    try:
        lines, bad = check(argv[1], argv[2])
        if len(argv) == 4:
            more, worse = check_core(argv[2], argv[3])
            lines, bad = lines + more, bad + worse
    except CheckError as e:
        print(f"floorplan_check: FAIL: {e}")
        return 1
    for line in lines:
        if verbose or line.startswith("FAIL"):
            print(line)
    n = len(lines)
    for b in bad:
        if not any(l.startswith("FAIL") and b.split(":")[0] in l for l in lines):
            print(f"FAIL {b}")
    failed = len({b.split(":")[0] for b in bad})
    print(f"floorplan_check: the top's routes against the drawing"
          + (" and the core's own routes" if len(argv) == 4 else "") + f": {sum(l.startswith('ok') for l in lines)} passed, {failed} failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
