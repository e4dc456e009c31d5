#!/usr/bin/env python3
"""Writes the record of make stab-neutralisation (Markdown on stdout) from its signoff sim folder.

The stab bench at every corner, and at the crossing of fast HBTs with MIM at +10 % (review X2), with
lobuf's neutralisation capacitors scaled by kneut = 0.7 and 1.3 (-30 % and +30 %, review V3), by 1
(the sign-off) and by 0.01 (no neutralisation: the planted fault neutralisation_dropped removes them).
Beside the row's limit (40) it marks the margin asked of the collector network (review X2): q_max at
most 25 at kneut 0.7, 1 and 1.3 at every corner listed. Each run's q_max (the row stab_q) and the least-damped mode's
frequency come from the run's post.log (signoff's values.csv holds no value of a row once one run
of it fails). A run that gave no value is written as such
and the script exits non-zero after writing: a record with a hole is not a record.
"""
import datetime
import re
import subprocess
import sys
from pathlib import Path

LIMIT = 40.0
MARGIN = 25.0
out = Path(sys.argv[1])
corners = sys.argv[2].split(",")
scales = ["0.01", "0.7", "1.0", "1.3"]
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], capture_output=True, text=True).stdout
stamp = datetime.datetime.fromtimestamp(max(p.stat().st_mtime for p in (out / "spec" / "stab").glob("*/run.log")),
                                       datetime.timezone.utc)

print("# vicringmix — stab bench with the neutralisation at -30 % and +30 %\n")
print("Record of `make stab-neutralisation` (not CI): the stab bench (kicked ring-down of the biased")
print("chain, reviews V3 and W3) at every corner, and at the crossing xing_ff_2v625_m40C_rcwcs (ff MOS,")
print("bcs HBT, res and cap wcs, 2.625 V, -40 C: fast HBTs with MIM at +10 %, review X2), with lobuf's")
print("two neutralisation capacitors scaled by")
print("kneut = 0.7 and 1.3 (`signoff sim --at kneut=...`); the sign-off runs kneut = 1. kneut = 0.01")
print("leaves the pair unneutralised, as the planted fault neutralisation_dropped does. The row")
print(f"stab_q asks q_max <= {LIMIT:g}: the quality factor Q = pi f / sigma of the least-damped mode within")
print("10-200 GHz, fitted in two early windows of the ring-down at the LO pair's collectors, the ring's")
print("gates and rfbuf's collectors (benches/stab_fit.py); 1e6 marks a mode that does not decay (an")
print("oscillator). The limit's reason is in benches/stab.sp: no passive mode of a coil with its")
print("routes exceeds about 36 below 200 GHz. The last column is the margin that review X2 asks of the")
print(f"collector network: q_max at most {MARGIN:g} at kneut 0.7, 1 and 1.3 (the fault's 0.01 is meant to fail).\n")
print(f"Run: finished {stamp:%Y-%m-%d %H:%M} UTC, commit {commit}{' with local changes' if dirty else ''}, "
      f"runs in `{out}`.\n")
print(f"| corner | kneut | q_max | mode (GHz) | meets {LIMIT:g} | margin: at most {MARGIN:g} |")
print("|---|---|---|---|---|---|")
short = 0
missing = 0
for c in corners:
    for k in scales:
        log = out / "spec" / "stab" / f"{c}_kneut_{k}" / "post.log"
        text = log.read_text() if log.exists() else ""
        q = re.search(r"^q_max = ([-+0-9.eE]+)", text, re.M)
        f = re.search(r"^q_max_f_ghz = ([-+0-9.eE]+)", text, re.M)
        freq = f"{float(f.group(1)):.1f}" if f else "—"
        if q is None:
            missing += 1
            print(f"| {c} | {k} | no value (see the run's log) | {freq} | — | — |")
        else:
            qv = float(q.group(1))
            qs = "1e6 (does not decay)" if qv >= 1e6 else f"{qv:.3g}"
            if k == "0.01":
                margin = "— (fault case)"
            else:
                margin = "yes" if qv <= MARGIN else "no"
                short += qv > MARGIN
            print(f"| {c} | {k} | {qs} | {freq} | {'yes' if qv <= LIMIT else 'no'} | {margin} |")
print(f"\nRuns of kneut 0.7, 1 and 1.3 over the margin of {MARGIN:g}: {short}.")
if missing:
    sys.exit(f"stab_record: {missing} runs gave no value")
