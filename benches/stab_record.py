#!/usr/bin/env python3
"""Writes the record of make stab-neutralisation (Markdown on stdout) from its signoff sim folder.

The stab bench at every corner with lobuf's neutralisation capacitors scaled by kneut = 0.7 and 1.3
(-30 % and +30 %, review V3), and by 0.01 (no neutralisation: the first cut oscillated at 44 GHz
without it; the table shows at which corners the bench still finds a growing or ringing mode). Each run's decay_ratio comes from values.csv; the early and late
amplitudes of the six watched nodes from the run's log. A run that gave no value is written as such
and the script exits non-zero after writing: a record with a hole is not a record.
"""
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

out = Path(sys.argv[1])
rows = list(csv.DictReader(open(out / "spec" / "values.csv")))
runs = {}
for r in rows:
    if r["row"] == "stab_decay":
        corner, _, at = r["where"].partition(" ")
        runs[(corner, at)] = r["value"]

corners = sys.argv[2].split(",")
scales = ["kneut=0.01", "kneut=0.7", "kneut=1.3"]
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], capture_output=True, text=True).stdout
stamp = datetime.datetime.fromtimestamp((out / "spec" / "values.csv").stat().st_mtime, datetime.timezone.utc)

print("# vicringmix — stab bench with the neutralisation at -30 % and +30 %\n")
print("Record of `make stab-neutralisation` (not CI): the stab bench (kicked ring-down of the biased")
print("chain, review V3) at every corner with lobuf's two neutralisation capacitors scaled by")
print("kneut = 0.7 and 1.3 (`signoff sim --at kneut=...`); the sign-off runs kneut = 1. kneut = 0.01")
print("leaves the pair unneutralised (the first cut oscillated at 44 GHz without it): the rows of")
print("kneut = 0.01 show where the chain would ring or oscillate without neutralisation. The")
print("row stab_decay asks decay_ratio <= 0.1: the largest ratio of late (2.5-3 ns) to early")
print("(0.2-0.5 ns) amplitude above 10 GHz at the LO pair's collectors, the ring's gates and rfbuf's")
print("collectors. A late amplitude of about 1e-9 V is the simulation's floor: nothing rings there.\n")
print(f"Run: finished {stamp:%Y-%m-%d %H:%M} UTC, commit {commit}{' with local changes' if dirty else ''}, "
      f"runs in `{out}`.\n")
print("| corner | kneut | decay_ratio | largest late amplitude (V) | meets 0.1 |")
print("|---|---|---|---|---|")
missing = 0
for c in corners:
    for s in scales:
        v = runs.get((c, s))
        late = "—"
        log = out / "spec" / "stab" / f"{c}_{s.replace('=', '_')}" / "run.log"
        if log.exists():
            m = re.search(r"late amplitudes, V: ([-+0-9.eE ]+)", log.read_text())
            if m:
                late = f"{max(float(x) for x in m.group(1).split()):.3g}"
        if v is None:
            missing += 1
            print(f"| {c} | {s[6:]} | no value (see the run's log) | {late} | — |")
        else:
            print(f"| {c} | {s[6:]} | {float(v):.3g} | {late} | {'yes' if float(v) <= 0.1 else 'no'} |")
if missing:
    sys.exit(f"stab_record: {missing} runs gave no value")
