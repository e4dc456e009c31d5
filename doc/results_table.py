#!/usr/bin/env python3
"""Writes the README's table of results from a sign-off run.

Reads the limits (signoff/vicringmix.limits.toml and the project's own rows in
signoff/vicringmix.toml), the figures of the run (build/signoff/vicringmix/spec/values.csv)
and the pending list, and prints a Markdown table: every row with its limit and its figure at
each corner where the run measured it, or the pending list's reason where it did not.
Usage: python3 doc/results_table.py [RUN_FOLDER]   (default build/signoff/vicringmix)
"""
import csv
import sys
import tomllib
from pathlib import Path

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vicringmix")
limits = tomllib.loads(Path("signoff/vicringmix.limits.toml").read_text())
own = tomllib.loads(Path("signoff/vicringmix.toml").read_text())
corners = [c["name"] for c in limits["corner"]]
rows = limits["spec"] + own.get("spec", [])

values = {}
with open(run / "spec" / "values.csv") as f:
    for r in csv.DictReader(f):
        values.setdefault(r["row"], {}).setdefault(r["where"], []).append(r["value"])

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


short = {"tt_2v5_27C": "tt 2.5 V 27 C", "ss_2v375_m40C": "ss 2.375 V -40 C", "ss_2v375_125C": "ss 2.375 V 125 C",
         "ff_2v625_m40C": "ff 2.625 V -40 C", "ff_2v625_125C": "ff 2.625 V 125 C"}
print("| row | figure | limit | " + " | ".join(short.get(c, c) for c in corners) + " | status |")
print("|---|---|---|" + "---|" * len(corners) + "---|")
for r in rows:
    lim = " and ".join(x for x in (f">= {r['min']}" if "min" in r else "", f"<= {r['max']}" if "max" in r else "") if x)
    lim += f" {r.get('unit', '')}".rstrip() + (" (stretch)" if r.get("stretch") else "")
    got = values.get(r["name"], {})
    cells = []
    for c in corners:
        if c in got:
            cells.append(" / ".join(fmt(v) for v in got[c]))
        elif any(k.startswith(c) for k in got):
            ks = [k for k in got if k.startswith(c)]
            cells.append(", ".join(f"{k[len(c):].strip(' ,')}: " + " / ".join(fmt(v) for v in got[k]) for k in ks))
        elif r.get("corners") and c not in r["corners"]:
            cells.append("—")
        else:
            cells.append("pending" if r["name"] in pending else "not measured")
    measured = [float(v) for vs in got.values() for v in vs]
    if r["name"] in pending:
        status = "pending: " + pending[r["name"]]
    elif not measured:
        status = "not measured: its bench comes with the model" if r["figure"].startswith("model.") else "not measured"
    elif all(("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"]) for v in measured):
        status = "met on the schematic" + (" (stretch)" if r.get("stretch") else "")
    else:
        status = "missed"
    print(f"| {r['name']} | {r['figure']} | {lim} | " + " | ".join(cells) + f" | {status} |")
