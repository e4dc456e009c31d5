#!/usr/bin/env python3
"""Writes the record of make route-spread (Markdown on stdout) from its signoff sim folder.

    route_spread_record.py FOLDER CORNERS     (FOLDER/chain: gain and soa; FOLDER/offset: offset)

The gain, soa and offset benches at CORNERS (commas between) with the series L of every route
(cell wire) scaled by lscale = 0.7, 1 and 1.3 (review W1). Each run's figures come from its log
("name = number"): conversion gain, the LO pair's and buffers' largest Vce, the ring's largest
Vgs/Vgd, the LO gate amplitude, and the IF offset of each mismatch sample. The rows' limits are the
locked ones (gain >= 4 dB, Vce <= 1.5 V, Vgs <= 1.3 V, offset within +-20 mV); the gate amplitude's
spread against tt at lscale = 1 is the plan's target (within +-20 %). A run that gave no value is
written as such, and the script then exits non-zero: a record with a hole is not a record.
"""
import datetime
import re
import subprocess
import sys
from pathlib import Path

out, corners = Path(sys.argv[1]), sys.argv[2].split(",")
scales = ["0.7", "1.0", "1.3"]
figs = {}      # (bench, corner, scale) -> list of dicts (one a run)
logs = sorted(out.glob("*/spec/*/*/run.log"))
for log in logs:
    bench, where = log.parent.parent.name, log.parent.name
    corner = next((c for c in corners if where.startswith(c)), None)
    m = re.search(r"lscale_([0-9.]+)", where)
    if corner is None or m is None:
        continue
    scale = f"{float(m[1]):.1f}"
    text = log.read_text()
    # a run that ngspice aborted prints leftovers of its measures: it has no figure
    failed = re.search(r"simulation\(s\) aborted|Transient op failed|could not be simulated", text)
    vals = {} if failed else {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}
    if bench != "offset" and "_sample_" in where:
        continue
    figs.setdefault((bench, corner, scale), []).append(vals)

holes, broken = [], []


def get(bench, corner, scale, name):
    runs = figs.get((bench, corner, scale), [])
    vals = [r[name] for r in runs if name in r]
    if not vals or len(vals) < len(runs) or not runs:
        holes.append(f"{bench} {corner} lscale={scale}: {name}")
        return None
    return vals


def fmt(v, f="{:.3g}"):
    return "no value" if v is None else f.format(v)


ref = get("soa", "tt_2v5_27C", "1.0", "gate_amp_v") if "tt_2v5_27C" in corners else None
ref = ref[0] if ref else None
lines = []
spread = []
for corner in corners:
    for scale in scales:
        g = get("gain", corner, scale, "conv_gain_db")
        vce = get("soa", corner, scale, "vce_max_v")
        vgs = get("soa", corner, scale, "vgs_peak_v")
        amp = get("soa", corner, scale, "gate_amp_v")
        off = get("offset", corner, scale, "if_offset_mv")
        g, vce, vgs, amp = (x[0] if x else None for x in (g, vce, vgs, amp))
        dev = None if amp is None or ref is None else 100 * (amp / ref - 1)
        if dev is not None:
            spread.append(dev)
        if g is not None and g < 4:
            broken.append(f"gain {g:.2f} dB at {corner} lscale={scale}")
        if vce is not None and vce > 1.5:
            broken.append(f"Vce {vce:.3f} V at {corner} lscale={scale}")
        if vgs is not None and vgs > 1.3:
            broken.append(f"Vgs {vgs:.3f} V at {corner} lscale={scale}")
        if off is not None and max(map(abs, off)) > 20:
            broken.append(f"offset {max(map(abs, off)):.2f} mV at {corner} lscale={scale}")
        offs = "no value" if off is None else ", ".join(f"{v:+.2f}" for v in off)
        lines.append(f"| {corner} | {scale} | {fmt(g, '{:.2f}')} | {fmt(vce, '{:.3f}')} | {fmt(vgs, '{:.3f}')} | "
                     f"{fmt(amp, '{:.3f}')} | {fmt(dev, '{:+.1f} %')} | {offs} |")

stamps = [datetime.datetime.fromtimestamp(p.stat().st_mtime, datetime.timezone.utc) for p in logs]
first = min((datetime.datetime.fromtimestamp(p.with_suffix(".log.cmd").stat().st_mtime, datetime.timezone.utc)
             for p in logs if p.with_suffix(".log.cmd").exists()), default=None)
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], capture_output=True, text=True).stdout
span = f"{first:%Y-%m-%d %H:%M}-{max(stamps):%H:%M} UTC" if stamps and first else "no run"
print(f"""# Route inductance spread (make route-spread)

Written by `make route-spread` (benches/route_spread_record.py) from the runs of {span}, commit
{commit}{" with changes in cells/ or benches/ not committed" if dirty else ""}: `signoff sim
signoff/records/route_spread.toml gain soa --corner {sys.argv[2]} --at lscale=0.7,1,1.3
--samples 0`, then the same for offset with `--samples 3`. lscale multiplies the series L of every route (cell wire: the routes between
blocks of the drawn floor plan, those inside rfbuf and lobuf, and the core's own XLK_*). Offset:
the three fixed-seed mismatch samples of each run, each against the row's limits (the row itself
is the mean and 3 sigma of 20 samples at tt; the 3 sigma of three samples that signoff sim
prints is no judgement). Gate
amplitude: half the peak-to-peak of v(GA) - v(VG) (soa bench); its spread is against tt at
lscale = 1.

| corner | lscale | gain (dB, >= 4) | Vce max (V, <= 1.5) | Vgs peak (V, <= 1.3) | gate amplitude (V) | against tt | offset samples (mV, +-20) |
|---|---|---|---|---|---|---|---|
""" + "\n".join(lines) + f"""

Every row holds in every run: {"yes" if not broken and not holes else "no"}{"" if not broken else " (" + "; ".join(broken) + ")"}.
Gate amplitude against tt at lscale = 1: {f"{min(spread):+.1f} % to {max(spread):+.1f} %" if spread else "no value"} (plan: within +-20 %).
""" + ("" if not holes else "\nRuns that gave no value: " + "; ".join(holes) + ".\n"))
sys.exit(1 if holes else 0)
