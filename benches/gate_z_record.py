#!/usr/bin/env python3
"""The record of make gate-z (review W2): the ring's gate impedance at 77 GHz.

  gate_z_record.py drawn EXTRACTED.spice OUT.spice [NAME]
      writes subcircuit NAME (default core_drawn): the extracted core (signoff extract, C only) with each pair
      of one-finger ring devices that Magic extracts from one drawn instance (w = 5 um, ng = 2)
      put back as that instance (w = 2 x the finger's, ng = 2, the pair's junction areas and
      perimeters on their own terminals). Its gate resistance is the drawn instance's (the RF
      card's RGO once an instance), on the extraction's own nets and capacitances: the reference
      that the extracted core with the top's series gate resistance is held to.
  gate_z_record.py report FOLDER RX
      reads the gate_z runs in FOLDER/ext (extracted core) and FOLDER/sch (schematic core) and
      writes the record (Markdown) on stdout; RX is the series resistance (ohm) that the top
      carries at each gate node. Exits non-zero when a figure is missing or the extracted core
      with RX is more than 5 % off the reference in the real or imaginary part.
"""
import datetime
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


def um(v):
    m = re.fullmatch(r"([-0-9.eE+]+)([munpf]?)", v)
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m[2]]
    return float(m[1]) * scale


def drawn(src, dst, name="core_drawn"):
    lines = Path(src).read_text().split("\n")
    out, groups = [], defaultdict(list)
    for line in lines:
        w = line.split()
        if w and w[0].lower() == ".subckt":
            line = line.replace(w[1], name, 1)
        if len(w) > 5 and w[5] == "sg13_lv_nmos" and "rfmode=1" in w:
            d, g, s, b = w[1:5]
            p = dict(x.split("=", 1) for x in w[6:] if "=" in x)
            groups[(g, frozenset((d, s)), b)].append((d, s, p))
            continue
        out.append(line)
    inst = []
    n = 0
    for (g, _, b), fingers in groups.items():
        if len(fingers) % 2:
            sys.exit(f"gate_z_record.py: {len(fingers)} fingers on gate {g}: not pairs of one drawn instance")
        for i in range(0, len(fingers), 2):
            (d, s, p), (d2, s2, p2) = fingers[i], fingers[i + 1]
            area, perim = defaultdict(float), defaultdict(float)
            for dd, ss, pp in ((d, s, p), (d2, s2, p2)):
                area[dd] += um(pp["ad"]); perim[dd] += um(pp["pd"])
                area[ss] += um(pp["as"]); perim[ss] += um(pp["ps"])
            if p["w"] != p2["w"] or p["l"] != p2["l"]:
                sys.exit(f"gate_z_record.py: fingers of unequal size on gate {g}")
            wf = um(p["w"])
            inst.append(f"XD{n} {d} {g} {s} {b} sg13_lv_nmos ad={area[d]:.6g} pd={perim[d]:.6g} as={area[s]:.6g} "
                        f"ps={perim[s]:.6g} w={2 * wf:.6g} l={p['l']} ng=2 pre_layout=0 rfmode=1")
            n += 1
    end = max(i for i, l in enumerate(out) if l.strip().lower().startswith(".ends"))
    out[end:end] = inst
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(out))
    print(f"gate_z_record.py: {dst}: {n} drawn instances from {2 * n} extracted fingers")


def figures(folder):
    vals = {}
    for log in Path(folder).glob("spec/gate_z/*/run.log"):
        for m in re.finditer(r"^(\w+) = (\S+)$", log.read_text(), re.M):
            vals[m[1]] = float(m[2])
        return vals, log
    sys.exit(f"gate_z_record.py: no gate_z run under {folder}")


def report(folder, rx):
    ext, ext_log = figures(Path(folder) / "ext")
    sch, sch_log = figures(Path(folder) / "sch")
    bad = []
    rows = []
    for g in ("ga", "gb"):
        try:
            z_ext = complex(ext[f"z_{g}_re_ohm"], ext[f"z_{g}_im_ohm"])
            z_ref = complex(ext[f"zref_{g}_re_ohm"], ext[f"zref_{g}_im_ohm"])
            z_sch = complex(sch[f"z_{g}_re_ohm"], sch[f"z_{g}_im_ohm"])
        except KeyError as e:
            sys.exit(f"gate_z_record.py: figure {e} missing from the runs")
        z_fix = z_ext + rx
        err_re = (z_fix.real - z_ref.real) / z_ref.real
        err_im = (z_fix.imag - z_ref.imag) / z_ref.imag
        if abs(err_re) > 0.05 or abs(err_im) > 0.05:
            bad.append(g.upper())
        rows.append(f"| {g.upper()} | {z_sch.real:.2f} {z_sch.imag:+.2f}j | {z_ref.real:.2f} {z_ref.imag:+.2f}j | "
                    f"{z_ext.real:.2f} {z_ext.imag:+.2f}j | {z_fix.real:.2f} {z_fix.imag:+.2f}j | "
                    f"{100 * err_re:+.1f} % / {100 * err_im:+.1f} % |")
    stamp = datetime.datetime.fromtimestamp(ext_log.stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    print(f"""# The ring's gate impedance at 77 GHz (make gate-z)

Written by `make gate-z` (benches/gate_z_record.py) from the runs of {stamp:%Y-%m-%d %H:%M} UTC
(commit {commit} and the working tree), tt_2v5_27C: `benches/records/gate_z.sp` through
`signoff sim signoff/records/gate_z.toml gate_z`, once on the extracted core and once with
`--schematic`. The core alone, sources and drains at VCM = 0.52 VDD, the gates' bias 0.4 V above
it, LO pair off; each gate port driven by 1 V ac while the other is held; Z = V/I at the port.

- schematic: `cells/core.sp` (drawn instances, w = 5 um, ng = 2, no wiring capacitance);
- drawn instances, extracted nets: the extraction with each pair of one-finger devices put back as
  its drawn instance (`gate_z_record.py drawn`): the instances' own gate resistance on the
  extraction's nets and capacitances, the reference;
- extracted: the netlist that every bench simulates (32 one-finger devices);
- extracted + {rx:g} ohm: with the series resistance that the top carries at each gate node (rx of
  XLK_GA_3 and XLK_GB_2 in `cells/vicringmix.sp`).

| gate | schematic (ohm) | drawn instances, extracted nets | extracted | extracted + {rx:g} ohm | error against the reference (re / im) |
|---|---|---|---|---|---|
""" + "\n".join(rows) + f"""

{"Within 5 % in both parts at both gates." if not bad else "More than 5 % off at " + ", ".join(bad) + "."}
The schematic has none of the drawn wiring's capacitance (about 27 fF a gate node), which in
parallel with the devices lowers both the reactance and, more, the real part at the port; it is
shown for reference only.
""")
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) in (4, 5) and sys.argv[1] == "drawn":
        drawn(*sys.argv[2:])
    elif len(sys.argv) == 4 and sys.argv[1] == "report":
        sys.exit(report(sys.argv[2], float(sys.argv[3])))
    else:
        sys.exit(__doc__)
