#!/usr/bin/env python3
"""Writes the README's table of results from the last sign-off run (generator; its output is
pasted into the README by hand, and the README names the run).

Reads the limits of both configurations (signoff/vicringmix.limits.toml with the project's own
rows in signoff/vicringmix.toml; signoff/core.limits.toml), the figures of the run
(build/signoff/NAME/spec/values.csv, whose last column says which netlist made each figure)
and the pending list, and prints a Markdown table: every row with its limit and its figure at
each corner where the run measured it, marked schematic or extracted, or the pending list's
reason where it was not measured.
Usage: python3 doc/results_table.py [BUILD_FOLDER]   (default build/signoff)
"""
import csv
import sys
import tomllib
from pathlib import Path

build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
CONFIGS = [("vicringmix", ["signoff/vicringmix.limits.toml", "signoff/vicringmix.toml"]),
           ("core", ["signoff/core.limits.toml"])]
SHORT = {"tt_2v5_27C": "tt 2.5 V 27 C", "ss_2v375_m40C": "ss 2.375 V -40 C",
         "ss_2v375_125C": "ss 2.375 V 125 C", "ff_2v625_m40C": "ff 2.625 V -40 C",
         "ff_2v625_125C": "ff 2.625 V 125 C"}

pending = {}
for line in Path("signoff/pending").read_text().splitlines():
    if line.strip() and not line.startswith("#"):
        key, _, reason = line.partition(" ")
        pending[key.split(":")[-1]] = reason.strip()


def fmt(x):
    try:
        v = float(x)
    except ValueError:
        return x
    return f"{v:.3g}" if abs(v) < 1000 else f"{v:.0f}"


def drawn(files):
    """Whether the configuration gives the core a layout (then every bench simulates it extracted)."""
    conf = [tomllib.loads(Path(f).read_text()) for f in files if Path(f).exists()]
    return any(c.get("name") == "core" and c.get("layout") for one in conf for c in one.get("cell", [])) or \
        any("core" in one.get("library", {}).get("cells", []) and one.get("library", {}).get("layout") for one in conf)


# Figures that no transistor netlist makes as such: the model's (fitted from block simulations
# of the same netlists), the sequencer's bench (RTL in Icarus) and its flow (routed, ORFS).
MADE_BY = {"model": "model (fitted from the blocks, extracted core)", "seq_tb": "RTL (Icarus)",
           "seq_flow": "routed (OpenROAD flow)"}


def netlist(word, core_drawn, bench=""):
    """values.csv says 'schematic' wherever any block of the bench is a schematic; the core alone
    is drawn, so a figure of a configuration that gives it a layout is of the extracted core."""
    if bench in MADE_BY:
        return MADE_BY[bench]
    return "extracted core" if core_drawn else "schematic"


corners = [c["name"] for c in tomllib.loads(Path(CONFIGS[0][1][0]).read_text())["corner"]]
print("| config | row | figure | limit | " + " | ".join(SHORT.get(c, c) for c in corners) + " | status |")
print("|---|---|---|---|" + "---|" * len(corners) + "---|")
for name, files in CONFIGS:
    rows = [r for f in files if Path(f).exists() for r in tomllib.loads(Path(f).read_text()).get("spec", [])]
    values, made, core_drawn = {}, {}, drawn(files + (["signoff/core.toml"] if name == "core" else []))
    table = build / name / "spec" / "values.csv"
    bench_of = {r["name"]: r["figure"].split(".")[0] for f in files if Path(f).exists()
                for r in tomllib.loads(Path(f).read_text()).get("spec", [])}
    if table.exists():
        with open(table) as f:
            for r in csv.DictReader(f):
                values.setdefault(r["row"], {}).setdefault(r["where"], []).append(r["value"])
                made.setdefault(r["row"], set()).add(netlist(r["netlist"], core_drawn, bench_of.get(r["row"], "")))
    for r in rows:
        lim = " and ".join(x for x in (f">= {r['min']}" if "min" in r else "", f"<= {r['max']}" if "max" in r else "") if x)
        lim += f" {r.get('unit', '')}".rstrip() + (" (stretch)" if r.get("stretch") else "")
        got = values.get(r["name"], {})
        cells = []
        for c in corners:
            keys = [k for k in got if k == c or k.startswith(c + " ") or k.startswith(c + ",")]
            if c in got:
                cells.append(" / ".join(fmt(v) for v in got[c]))
            elif keys and r.get("statistic"):
                cells.append(", ".join(f"{k[len(c):].strip(' ,')}: " + " / ".join(fmt(v) for v in got[k]) for k in keys))
            elif keys:
                cells.append(", ".join(f"{k[len(c):].strip(' ,')}: " + " / ".join(fmt(v) for v in got[k]) for k in keys))
            elif r.get("corners") and c not in r["corners"]:
                cells.append("—")
            else:
                cells.append("pending" if r["name"] in pending else "not measured")
        measured = [float(v) for vs in got.values() for v in vs]
        where = " and ".join(sorted(made.get(r["name"], [])))
        if r["name"] in pending:
            status = "pending: " + pending[r["name"]]
        elif not measured:
            status = "not measured"
        elif all(("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"]) for v in measured):
            status = f"met, {where}" + (" (stretch)" if r.get("stretch") else "")
            if "not measured" in cells:
                status = f"met where measured ({cells.count('not measured')} corners not measured), {where}"
        else:
            status = f"missed, {where}"
        print(f"| {name} | {r['name']} | {r['figure']} | {lim} | " + " | ".join(cells) + f" | {status} |")
