#!/usr/bin/env python3
"""The datasheet of vicringmix (doc/datasheet.md) and its plots (doc/*.png), from one sign-off run.

    python3 doc/datasheet.py [SIGNOFF_BUILD]      make datasheet (default build/signoff)
    python3 doc/datasheet.py --band BAND_OUT      make band: doc/band.md and doc/band.png

It reads both configurations' runs, SIGNOFF_BUILD/vicringmix/ and SIGNOFF_BUILD/core/: each
report.json (verdict, figures, checks with items), spec/values.csv (every figure of a row, at each
corner, with the netlist that made it), and the logs of the runs under spec/BENCH/CORNER/ for what
a bench prints besides its rows (noise terms, the compression points, the soa bench's gate-to-bulk
peak, the wake waveform). Limits, corners and rows come from the configurations in signoff/, what
is not met yet from signoff/pending, the pins from the README's "Signal interface". It runs no
simulation. A run that lacks a report, a table or a section it needs stops it with the reason
(exit 1); a figure that the run did not make (the model's, before the model bench) is written as
"not in this run".
"""
import csv
import json
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CONFIGS = ("vicringmix", "core")
SHORT = {"tt_2v5_27C": "tt 2.5 V 27 C", "ss_2v375_m40C": "ss 2.375 V -40 C",
         "ss_2v375_125C": "ss 2.375 V 125 C", "ff_2v625_m40C": "ff 2.625 V -40 C",
         "ff_2v625_125C": "ff 2.625 V 125 C"}
TYPICAL = "tt_2v5_27C"
CORNER_INFO = {}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class Stop(Exception):
    """A run that cannot give the datasheet: the reason, printed, and exit 1."""


# ---------------------------------------------------------------- reading the run

def utc(t):
    return datetime.fromtimestamp(t, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def config_rows(name):
    """Rows, corners and whether the core is drawn, from signoff/NAME.toml and what it includes."""
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.exists():
        raise Stop(f"no configuration {path.relative_to(ROOT)}")
    conf, files = {}, [path]
    top = tomllib.loads(path.read_text())
    if "include" in top:
        files.insert(0, ROOT / top["include"])
    rows, corners, drawn = [], [], False
    for f in files:
        c = tomllib.loads(f.read_text())
        rows += c.get("spec", [])
        corners += [k["name"] for k in c.get("corner", [])]
        CORNER_INFO.update({k["name"]: k for k in c.get("corner", [])})
        lib = c.get("library", {})
        drawn |= any(x.get("name") == "core" and x.get("layout") for x in c.get("cell", []))
        drawn |= "core" in lib.get("cells", []) and bool(lib.get("layout"))
        conf.update(c)
    return rows, corners, drawn, files


def read_run(build, name):
    """report.json and spec/values.csv of one configuration's run; Stop if either is missing."""
    folder = build / name
    rep = folder / "report.json"
    if not rep.exists():
        raise Stop(f"{name}: no report ({rep}): the run did not finish, or this is no sign-off folder")
    report = json.loads(rep.read_text())
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise Stop(f"{name}: report.json has no '{key}' section")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise Stop(f"{name}: report.json has no spec check with items")
    table = folder / "spec" / "values.csv"
    if not table.exists():
        raise Stop(f"{name}: no spec/values.csv in {folder}")
    values = {}
    with open(table) as f:
        reader = csv.DictReader(f)
        need = {"row", "where", "value", "netlist"}
        if not need <= set(reader.fieldnames or []):
            raise Stop(f"{name}: spec/values.csv lacks the columns {sorted(need - set(reader.fieldnames or []))}")
        for r in reader:
            values.setdefault(r["row"], []).append(r)
    # the run's span: its first command file and its report (file times, UTC)
    cmds = [p.stat().st_mtime for p in folder.rglob("*.log.cmd")]
    start = min(cmds) if cmds else rep.stat().st_mtime
    return {"name": name, "folder": folder, "report": report, "values": values,
            "start": start, "end": rep.stat().st_mtime}


def printed(run, bench, key):
    """{corner: value} of 'key = number' in the logs of one bench's runs (spec/BENCH/CORNER/)."""
    out = {}
    base = run["folder"] / "spec" / bench
    if not base.is_dir():
        return out
    pat = re.compile(rf"^\s*{re.escape(key)}\s*=\s*{NUMBER}\s*$")
    for d in sorted(base.iterdir()):
        # a deck's log is run.log, a command bench's command.log
        log = next((d / f for f in ("run.log", "command.log") if (d / f).exists()), None)
        if log is None:
            continue
        for line in log.read_text(errors="replace").splitlines():
            m = pat.match(line)
            if m:
                out[d.name] = float(m.group(1))
    return out



def corner_table(w, first, corners, last=()):
    """A table's head: the columns before the corners, one column a corner, the columns after."""
    cols = list(first) + [SHORT.get(c, c) for c in corners] + list(last)
    w("| " + " | ".join(cols) + " |")
    w("|" + "---|" * len(cols))

def fmt(v, digits=3):
    if v is None:
        return "—"
    if isinstance(v, str):
        return v
    if v == 0:
        return "0"
    return f"{v:.{digits}g}" if abs(v) < 1000 else f"{v:.0f}"


def limit_text(r):
    parts = ([f">= {r['min']:g}"] if "min" in r else []) + ([f"<= {r['max']:g}"] if "max" in r else [])
    return " and ".join(parts) + (f" {r['unit']}" if r.get("unit") else "") + (" (stretch)" if r.get("stretch") else "")


def holds(r, v):
    return ("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"])


def worst(r, vals):
    if not vals:
        return None
    return min(vals) if "min" in r and "max" not in r else max(vals) if "max" in r and "min" not in r else \
        max(vals, key=lambda v: abs(v))


# ---------------------------------------------------------------- the rows

def pending_list():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def core_in_runs(run, bench):
    """How the runs of one bench simulated the core: 'extracted core' when every run folder's cells
    hold the run's extraction of it (netlists/core.spice, device for device), 'schematic' when none
    does, None when the bench has no run folder or the run has no extraction."""
    ext = run["folder"] / "netlists" / "core.spice"
    folders = [d for d in (run["folder"] / "spec" / bench).glob("*") if d.is_dir()]
    if not ext.exists() or not folders:
        return None
    body = [l for l in ext.read_text().splitlines() if l.startswith("X")][:4]
    if not body:
        return None
    found = [all(l in (d / "cells.spice").read_text() for l in body) if (d / "cells.spice").exists() else False
             for d in folders]
    return "extracted core" if all(found) else "schematic" if not any(found) else \
        f"extracted core in {sum(found)} of {len(found)} runs"


def how_made(r, recs, run):
    """model, schematic or extracted: how the run simulated this row's figure. values.csv says
    'schematic' wherever any block of a bench is one; the run folders' cells say whether the core
    was its extraction, the other blocks being schematics that carry the floor plan's route loads."""
    if r["figure"].startswith("model."):
        return "model"
    if not recs:
        return "—"
    if "layout" in {x["netlist"] for x in recs}:
        return "extracted core"
    return core_in_runs(run, r["figure"].split(".")[0]) or "schematic"


def row_table(run, rows, corners, pending):
    """One entry a row: the limit, the figure at each corner, how it was made, its status."""
    items = {i["name"]: i for i in run["report"]["checks"]["spec"]["items"]}
    out = []
    for r in rows:
        recs = run["values"].get(r["name"], [])
        cells = {}
        for c in corners:
            exact = [float(x["value"]) for x in recs if x["where"] == c]
            other = {}
            for x in recs:
                if x["where"] != c and x["where"].startswith(c):
                    other.setdefault(x["where"][len(c):].strip(" ,"), []).append(float(x["value"]))
            if exact:
                cells[c] = " / ".join(fmt(v) for v in exact)
            elif other:
                cells[c] = ", ".join(f"{k}: " + " / ".join(fmt(v) for v in vs) for k, vs in other.items())
            elif r.get("corners") and c not in r["corners"]:
                cells[c] = "—"
            else:
                cells[c] = "not in this run"
        vals = [float(x["value"]) for x in recs]
        key = f"{run['name']}:spec:{r['name']}"
        item = items.get(r["name"], {})
        if not item:
            # stretch rows have no item: the spec check's note says what became of them
            note = next((n for n in run["report"]["checks"]["spec"].get("notes", [])
                         if n.startswith(f"stretch row {r['name']},")), None)
            if note and not vals:
                item = {"status": "open", "text": note.split(":", 1)[-1].strip()}
        reason = item.get("pending") or pending.get(key) or pending.get(r["name"])
        if vals and all(holds(r, v) for v in vals) and item.get("status", "pass") == "pass":
            status = "met" + (" (stretch)" if r.get("stretch") else "")
        elif reason:
            status = "open: " + reason
        elif not vals:
            status = ("not measured" + (" (stretch)" if r.get("stretch") else "") + ": not in this run"
                      + (f" ({item['text']})" if item.get("text") else ""))
        elif r.get("stretch"):
            status = "not met (stretch)"
        else:
            status = "FAILED" + (f": {item['text']}" if item.get("text") else "")
        out.append({"row": r, "cells": cells, "vals": vals, "made": how_made(r, recs, run),
                    "status": status, "worst": worst(r, vals), "recs": recs})
    return out


# ---------------------------------------------------------------- plots

def tick(c):
    return SHORT.get(c, c).replace(" ", "\n", 1)


def plt_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 110, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def plot_gain(plt, runs, tables, corners, model, caption, path):
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    x = range(len(corners))
    series = []
    for name, row in (("vicringmix", "conv_gain"), ("core", "conv_gain_core")):
        t = next((e for e in tables[name] if e["row"]["name"] == row), None)
        if t:
            series.append((f"{name} configuration ({t['made']})",
                           [next((float(r["value"]) for r in t["recs"] if r["where"] == c), math.nan) for c in corners]))
    if model:
        series.append(("model", [model.get(c, math.nan) for c in corners]))
    w = 0.8 / max(1, len(series))
    for k, (label, ys) in enumerate(series):
        bars = ax.bar([i + (k - (len(series) - 1) / 2) * w for i in x], ys, w, label=label)
        ax.bar_label(bars, fmt="%.1f", fontsize=6.5, padding=1)
    ax.axhline(4, color="red", lw=1, ls="--", label="limit 4 dB (every corner)")
    ax.axhline(10, color="orange", lw=1, ls=":", label="stretch 10 dB (typical)")
    ax.set_xticks(list(x), [tick(c) for c in corners])
    ax.set_ylabel("conversion gain, dB")
    ax.set_ylim(0, max([v for _, ys in series for v in ys if v == v] + [12]) * 1.45)
    ax.legend(fontsize=6, loc="upper left", ncol=2)
    ax.set_title("Conversion gain, RF 77.1 GHz at -40 dBm, LO 77 GHz at 0 dBm\n" + caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def compression_points(run):
    log = run["folder"] / "spec" / "p1db" / TYPICAL / "run.log"
    if not log.exists():
        raise Stop(f"vicringmix: no p1db run at {TYPICAL} ({log})")
    text = log.read_text(errors="replace")
    pts = [(float(a), float(b)) for a, b in re.findall(rf"point \d+: Pin {NUMBER} dBm, Pout {NUMBER} dBm", text)]
    g0 = re.search(rf"small-signal gain at 500 MHz IF: {NUMBER} dB", text)
    op1 = re.search(rf"^op1db_dbm = {NUMBER}", text, re.M)
    if not pts or not g0 or not op1:
        raise Stop(f"vicringmix: the p1db log {log} has no points, small-signal gain or op1db_dbm")
    return pts, float(g0.group(1)), float(op1.group(1))


def plot_compression(plt, pts, g0, op1, caption, path):
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    pin = [p for p, _ in pts]
    lo, hi = min(pin) - 2, max(pin) + 3
    ax.plot([lo, hi], [lo + g0, hi + g0], color="grey", lw=0.8, ls="--", label=f"small-signal gain {g0:.1f} dB")
    ax.plot([lo, hi], [lo + g0 - 1, hi + g0 - 1], color="grey", lw=0.8, ls=":", label="1 dB below it")
    ax.plot(pin, [p for _, p in pts], "o", color="C0", label="transient points (p1db bench)")
    for k, (p, q) in enumerate(pts):
        ax.annotate(str(k), (p, q), textcoords="offset points", xytext=(4, -8), fontsize=6.5)
    ax.axhline(op1, color="C3", lw=1, label=f"OP1dB {op1:.2f} dBm")
    ax.axhline(-12, color="red", lw=1, ls="--", label="limit -12 dBm")
    ax.set_xlabel("RF available power, dBm (77.5 GHz)")
    ax.set_ylabel("IF output power, dBm (500 MHz)")
    ax.legend(fontsize=6.5, loc="upper left")
    ax.set_title("Output compression, LO 77 GHz at 0 dBm, into 100 ohm differential\n" + caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


NOISE_TERMS = [("f1_db", "F1 (rfbuf)"), ("g1_db", "G1 (rfbuf, available)"), ("l_db", "L (ring, available)"),
               ("f3_db", "F3 (ifamp)"), ("nf_dsb_db", "NF DSB (estimate)")]


def plot_noise(plt, terms, corners, caption, path):
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    w = 0.8 / len(NOISE_TERMS)
    for k, (key, label) in enumerate(NOISE_TERMS):
        ys = [terms[key].get(c, math.nan) for c in corners]
        bars = ax.bar([i + (k - 2) * w for i in range(len(corners))], ys, w, label=label)
        ax.bar_label(bars, fmt="%.1f", fontsize=5.5, padding=1)
    ax.axhline(14, color="red", lw=1, ls="--", label="NF limit 14 dB")
    ax.set_xticks(range(len(corners)), [tick(c) for c in corners])
    ax.set_ylabel("dB")
    ax.set_ylim(0, 16)
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    ax.set_title("Noise estimate: F = F1 + (L/2 - 1)/G1 + (F3 - 1) L/(2 G1), 100 MHz IF\n" + caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_wake(plt, data, wake_ns, caption, path):
    t = [v * 1e9 for v in data["tw"]]
    fig, axs = plt.subplots(3, 1, figsize=(6.4, 4.6), sharex=True,
                            gridspec_kw={"height_ratios": [1.4, 1, 1]})
    for k, (key, label) in enumerate((("en", "EN"), ("bias_en", "BIAS_EN"), ("clamp", "CLAMP"), ("ready", "READY"))):
        axs[0].plot(t, [v + 1.5 * (3 - k) for v in data[key]], lw=1, label=label)
        axs[0].text(4, 1.5 * (3 - k) + 0.6, label, fontsize=6.5, va="center")
    axs[0].set_yticks([])
    axs[0].set_ylabel("logic (1.2 V)")
    axs[1].plot(t, data["ifcm"], color="C4", lw=1)
    axs[1].set_ylabel("IF common mode, V")
    axs[2].plot(t, [v * 1e3 for v in data["itail"]], color="C5", lw=1)
    axs[2].set_ylabel("IF tail, mA")
    axs[2].set_xlabel("time, ns")
    en = next((ti for ti, v in zip(t, data["en"]) if v > 0.6), None)
    for ax in axs:
        if en is not None:
            ax.axvline(en, color="grey", lw=0.6, ls=":")
            ax.axvline(en + wake_ns, color="C3", lw=0.6, ls="--")
    axs[0].set_title(f"Wake-up from power-down and the enable fall, LO off, RF terminated: "
                     f"READY {wake_ns:.0f} ns after EN\n" + caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def read_columns(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    cols = {n: [] for n in names}
    for line in lines[1:]:
        for n, v in zip(names, line.split()):
            cols[n].append(float(v))
    return cols


# ---------------------------------------------------------------- the band record (make band)

def band(out):
    """doc/band.md and doc/band.png from make band's gain runs at tt (one folder a point)."""
    pts, fails = [], []
    for d in sorted(out.glob("lo*")):
        if not d.is_dir():
            continue
        runs = list((d / "spec" / "gain").glob("*/run.log"))
        lo = float(d.name[2:])
        got = None
        for log in runs:
            m = re.search(rf"^conv_gain_db = {NUMBER}", log.read_text(errors="replace"), re.M)
            if m:
                got = (float(m.group(1)), log.parent.name, log.stat().st_mtime, (log.parent / "run.log.cmd").stat().st_mtime)
        if got is None:
            fails.append(lo)
        else:
            pts.append((lo, *got))
    if not pts and not fails:
        raise Stop(f"band: no run under {out}")
    first = min(p[4] for p in pts) if pts else None
    last = max(p[3] for p in pts) if pts else None
    when = f"{utc(first)[:16]}–{utc(last)[11:16]} UTC" if pts else "no run gave a figure"
    plt = plt_setup()
    fig, ax = plt.subplots(figsize=(6.4, 2.8))
    ax.plot([p[0] + 0.1 for p in pts], [p[1] for p in pts], "o-", label="gain bench, tt_2v5_27C, extracted core")
    for p in pts:
        ax.annotate(f"{p[1]:.1f}", (p[0] + 0.1, p[1]), textcoords="offset points", xytext=(0, 5), fontsize=6.5, ha="center")
    ax.axhline(4, color="red", lw=1, ls="--", label="limit 4 dB")
    ax.axvspan(76, 81, color="grey", alpha=0.08, label="76-81 GHz")
    ax.set_xlabel("RF frequency, GHz (LO 100 MHz below)")
    ax.set_ylabel("conversion gain, dB")
    ax.set_ylim(0, max([p[1] for p in pts] + [10]) * 1.25)
    ax.legend(fontsize=6.5, loc="lower center")
    ax.set_title(f"Conversion gain across the band, RF -40 dBm, LO 0 dBm, IF 100 MHz\nmake band, {when}", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "band.png")
    plt.close(fig)
    lines = ["# vicringmix — conversion gain across 76–81 GHz (record)", "",
             "Written by `make band` (doc/datasheet.py --band); not part of the sign-off. The gain bench at",
             "tt_2v5_27C (RF −40 dBm from 100 ohm, LO 0 dBm, extracted core, the other blocks schematics with",
             "their route loads) with the LO and the RF moved together, IF 100 MHz, through `signoff sim ...",
             "--at f_lo=... --at f_rf=...` (the parameters default to the sign-off's 77 and 77.1 GHz). Every LO",
             "is a multiple of 0.2 GHz, so the bench's 5 ns window holds whole LO periods. The circuit is not",
             "retuned between points: rfbuf's tank and the LO path's step-up stay where they are for 77 GHz.",
             "", f"Run: {when}.", "", "One ngspice thread a point, at most BAND_JOBS (default 2) points at a time.", "",
             "The limit beside each point is the conv_gain row's, which the sign-off holds at 77.1 GHz only.", "",
             "| LO, GHz | RF, GHz | conversion gain, dB | limit | status | run time, s |", "|---|---|---|---|---|---|"]
    for p in pts:
        lines.append(f"| {p[0]:.1f} | {p[0] + 0.1:.1f} | {p[1]:.6g} | >= 4 dB | {'met' if p[1] >= 4 else 'MISSED'} | "
                     f"{p[3] - p[4]:.0f} |")
    for lo in fails:
        lines.append(f"| {lo:.1f} | {lo + 0.1:.1f} | no figure (the run failed; its log under build/band) | >= 4 dB | FAILED | — |")
    if pts:
        g = [p[1] for p in pts]
        lines += ["", f"Over {min(p[0] for p in pts) + 0.1:.1f}–{max(p[0] for p in pts) + 0.1:.1f} GHz the gain runs from "
                  f"{min(g):.1f} to {max(g):.1f} dB at tt. Other corners across the band were not run."]
        same = next((p for p in pts if abs(p[0] - 77.0) < 1e-6), None)
        if same:
            lines += ["", f"The 77.0 GHz point is the sign-off's own frequency pair: {same[1]:.6g} dB here."]
    lines += ["", "Plot: band.png beside this record."]
    (DOC / "band.md").write_text("\n".join(lines) + "\n")
    print(f"band: {len(pts)} points, {len(fails)} failed: doc/band.md, doc/band.png")
    return 1 if fails or not pts else 0


# ---------------------------------------------------------------- the datasheet

def floorplan():
    """The macro's size as the floor plan's drawing reports it (doc/floorplan.md, section "Macro and blocks")."""
    text = (DOC / "floorplan.md").read_text()
    m = re.search(r"The macro is ([0-9.]+) × ([0-9.]+) um \(([0-9,]+) um²", text)
    if not m:
        raise Stop("doc/floorplan.md gives no macro size ('The macro is W × H um (A um²')")
    return f"{m.group(1)} × {m.group(2)} um, {m.group(3)} um²"


def pins():
    text = (ROOT / "README.md").read_text()
    m = re.search(r"^## Signal interface\n(.*?)(?=^## )", text, re.M | re.S)
    if not m:
        raise Stop("README.md has no section 'Signal interface' (the pin table)")
    table = [l for l in m.group(1).splitlines() if l.startswith("|")]
    if len(table) < 3:
        raise Stop("README.md's 'Signal interface' has no table")
    return table


def main(build):
    runs = {n: read_run(build, n) for n in CONFIGS}
    pend = pending_list()
    pending = {k: r for k, r in pend}
    tables, corner_list = {}, None
    for n in CONFIGS:
        rows, corners, _, _ = config_rows(n)
        corner_list = corner_list or corners
        tables[n] = row_table(runs[n], rows, corners, pending)
    corners = corner_list
    vic, core = runs["vicringmix"], runs["core"]

    def entry(cfg, name):
        e = next((x for x in tables[cfg] if x["row"]["name"] == name), None)
        if e is None:
            raise Stop(f"{cfg}: no row {name} in its configuration")
        return e

    def caption(run, corner=None):
        return (f"{run['name']} sign-off run, {utc(run['start'])[:16]}–{utc(run['end'])[11:16]} UTC"
                + (f", {corner}" if corner else ", every corner"))

    # figures that benches print besides their rows, from the run logs
    terms = {k: printed(vic, "noise", k) for k, _ in NOISE_TERMS}
    for k, _ in NOISE_TERMS:
        if not terms[k]:
            raise Stop(f"vicringmix: the noise runs print no {k} (spec/noise/*/run.log)")
    soa = {k: printed(vic, "soa", k) for k in ("vce_max_v", "vgs_peak_v", "vgb_peak_v", "gate_amp_v",
                                                 "ring_vjb_rf_peak_v", "ring_vjb_if_peak_v")}
    wake = {k: printed(vic, "wake", k) for k in ("wake_ns", "vce_max_v", "vgs_max_v", "bias_error_pct", "ifcm_error_mv")}
    if not soa["vce_max_v"] or not wake["wake_ns"]:
        raise Stop("vicringmix: no soa or wake run logs under spec/")
    model = {k: printed(vic, "model", k) for k in ("model_gain_db", "gain_error_db", "oip3_dbm")}
    area = core["report"]["figures"].get("core.area_um2")
    if area is None:
        raise Stop("core: report.json has no figure core.area_um2 (lvs)")

    pts, g0, op1 = compression_points(vic)
    # the wake waveform: this run's (its wake deck writes wake_wave.txt), else make wake's own run
    wave = vic["folder"] / "spec" / "wake" / TYPICAL / "wake_wave.txt"
    wake_src = next((c for c in (wave, ROOT / "build" / "signoff" / "vicringmix.sim.wake" / "spec" / "wake"
                                 / TYPICAL / "wake_wave.txt") if c.exists()), None)
    if wake_src:
        cols = read_columns(wake_src)
        need = {"tw", "en", "bias_en", "clamp", "ready", "ifcm", "itail"}
        if not need <= set(cols) or len(cols["tw"]) < 100:
            raise Stop(f"{wake_src}: not the wake bench's waveform (columns {sorted(cols)}, {len(cols.get('tw', []))} rows)")
        wns = printed({"folder": wake_src.parents[3]}, "wake", "wake_ns").get(TYPICAL)
        if wns is None:
            raise Stop(f"{wake_src.parent}: the wake run beside the waveform prints no wake_ns")
        src_cap = (caption(vic, TYPICAL) if wake_src == wave else
                   f"make wake, {utc((wake_src.parent / 'run.log.cmd').stat().st_mtime)}, {TYPICAL}")

    # ---- plots (every input read above, so a run that lacks one writes nothing)
    plt = plt_setup()
    made = []
    plot_gain(plt, runs, tables, corners, model["model_gain_db"],
              f"{caption(vic)};\n{caption(core)}" + ("; model bench of the vicringmix run" if model["model_gain_db"] else ""),
              DOC / "gain_corners.png")
    made.append("gain_corners.png")
    plot_compression(plt, pts, g0, op1, caption(vic, TYPICAL), DOC / "compression.png")
    made.append("compression.png")
    plot_noise(plt, terms, corners, caption(vic), DOC / "noise_terms.png")
    made.append("noise_terms.png")
    if wake_src:
        plot_wake(plt, cols, wns, src_cap, DOC / "wake.png")
        made.append("wake.png")
    elif (DOC / "wake.png").exists():
        (DOC / "wake.png").unlink()

    # ---- the text
    L = []
    w = L.append
    w("# vicringmix — datasheet")
    w("")
    w(f"*Generated by `make datasheet` (doc/datasheet.py) from the sign-off runs of both configurations "
      f"(vicringmix {utc(vic['start'])[:16]}–{utc(vic['end'])[11:16]} UTC, core {utc(core['start'])[:16]}–"
      f"{utc(core['end'])[11:16]} UTC, read from `{build}`); edit the generator, not this file. Every figure "
      "names the run that made it and how that run simulated it (model, schematic or extracted).*")
    w("")
    w("A 77 GHz zero-IF down-converter hard macro for FMCW radar on IHP SG13G2: npn13G2 RF buffer, cold-FET ring of four")
    w("sg13_lv nMOS pumped by an npn13G2 LO buffer, npn13G2 IF amplifier into 100 ohm; power-down and a 50 MHz wake-up sequencer.")
    w("")
    w("## Key figures")
    w("")
    w("| figure | value | where | limit | made by | status |")
    w("|---|---|---|---|---|---|")

    def rep_at(cfg):
        return f"{cfg} run, report {utc(runs[cfg]['end'])}"

    def key(cfg, name, label, corner=None):
        e = entry(cfg, name)
        r = e["row"]
        if corner:
            v = next((float(x["value"]) for x in e["recs"] if x["where"] == corner), None)
            where = SHORT.get(corner, corner)
        else:
            v = e["worst"]
            at = next((x["where"] for x in e["recs"] if e["vals"] and float(x["value"]) == v), None)
            where = ("—" if not at else SHORT.get(at, at) if len(e["vals"]) == 1
                     else f"worst of {len(e['vals'])} corners: {SHORT.get(at, at)}")
        val = f"{fmt(v)} {r.get('unit', '')}".strip() if v is not None else "not in this run"
        w(f"| {label} | {val} | {where} | {limit_text(r)} | {e['made']}, {rep_at(cfg)} | {e['status']} |")

    key("vicringmix", "conv_gain", "conversion gain", TYPICAL)
    key("vicringmix", "conv_gain", "conversion gain, every corner")
    key("core", "conv_gain_core", "conversion gain, core configuration")
    key("vicringmix", "nf_dsb", "DSB noise figure estimate")
    key("vicringmix", "op1db", "output 1 dB compression", TYPICAL)
    key("vicringmix", "supply_power", "supply power", TYPICAL)
    key("vicringmix", "pd_current", "power-down current")
    key("vicringmix", "wake_time", "wake-up, EN to READY")
    e = entry("vicringmix", "if_offset")
    w(f"| IF DC offset, mean ∓ 3 sigma | {' / '.join(fmt(v) for v in e['vals'])} mV | {SHORT[TYPICAL]}, {e['row'].get('samples', '?')} mismatch samples |"
      f" {limit_text(e['row'])} | {e['made']}, {rep_at('vicringmix')} | {e['status']} |")
    oip3 = entry("vicringmix", "oip3")
    w(f"| output IP3 | {fmt(oip3['worst']) + ' dBm' if oip3['vals'] else 'not in this run'} | every corner |"
      f" {limit_text(oip3['row'])} | model | {oip3['status']} |")
    w(f"| core area (drawn) | {area:.1f} um² | — | reported | layout, {rep_at('core')} (lvs) | "
      f"{core['report']['checks'].get('lvs', {}).get('status', 'not in this run')} |")
    w("")

    # ---- conditions
    w("## Conditions")
    w("")
    w("VDD 2.5 V ±5 %, VDDD 1.2 V ±10 %, IREF 50 uA sunk (a source from VDD with PMOS compliance), IF load 100 ohm "
      "differential with 0.3 pF a side, RF and LO from 100 ohm differential sources. LO 0 dBm at 77 GHz in the gain, "
      "soa, noise, p1db, offset and power benches; RF −40 dBm at 77.1 GHz for gain, −15 dBm for soa, 77.5 GHz for p1db, "
      "terminated for offset and power; pd and wake run with the LO source off and RF terminated, stab with both "
      "inputs terminated and kicked. Gain is transducer gain from the RF source's available power into the IF load. "
      "Corners of the locked limits:")
    w("")
    w("| corner | MOS | supply, V | temperature, C | res, cap, hbt | VDDD, V |")
    w("|---|---|---|---|---|---|")
    for c in corners:
        k = CORNER_INFO.get(c, {})
        w(f"| {c} | {k.get('process', '?')} | {k.get('vdd', '?')} | {k.get('temp', '?')} | "
          + ", ".join(k.get(x, "typical") for x in ("res", "cap", "hbt"))
          + f" | {k.get('params', {}).get('vddd', '?')} |")
    w("")

    # ---- runs
    w("## The runs")
    w("")
    w("| configuration | what it simulates | run (file times, UTC) | verdict |")
    w("|---|---|---|---|")
    what = {"vicringmix": "the whole chain against every row; the core's C-only extraction in every bench, the "
                          "other blocks schematics carrying the floor plan's route loads; model.* figures are the model's",
            "core": "the drawn core alone: DRC, LVS, and its extraction in the whole chain for conv_gain_core"}
    for n in CONFIGS:
        r = runs[n]
        w(f"| {n} | {what[n]} | {utc(r['start'])[:16]}–{utc(r['end'])[11:16]} | SIGNOFF {r['report']['verdict']} |")
    w("")
    w("What each run's spec check notes (signoff's words):")
    w("")
    for n in CONFIGS:
        for x in runs[n]["report"]["checks"]["spec"].get("notes", []):
            w(f"- {n}: {x}")
    w("")
    if any(e["made"] == "extracted core" and {x["netlist"] for x in e["recs"]} == {"schematic"}
           for e in tables["vicringmix"]):
        w("signoff's own table and values.csv call a figure of the vicringmix run 'schematic' because blocks of its "
          "bench are schematics. The core in every run folder of those benches is the run's extraction of it (its "
          "netlists/core.spice, device for device, in each run's cells), so this datasheet marks those figures "
          "*extracted core*.")
        w("")
    changed = []
    import hashlib
    for n in CONFIGS:
        for f, h in runs[n]["report"].get("inputs", {}).items():
            p = ROOT / f
            if p.exists() and p.is_file() and not f.startswith("build/") and \
                    hashlib.sha256(p.read_bytes()).hexdigest() != h:
                changed.append(f)
    if changed:
        w("Sources that differ from the ones the runs read (sha256 in report.json): "
          + ", ".join(sorted(set(changed))) + ". The figures are those runs'.")
        w("")

    # ---- every row
    w("## Every row")
    w("")
    w(f"Figures of the vicringmix run (report {utc(vic['end'])}) and of the core run (report {utc(core['end'])}), "
      "at the corners of each row.")
    w("")
    w("Made by: *extracted core* where the bench simulated the core's C-only extraction in the whole chain "
      "(the other blocks schematics with their estimated route loads); *schematic* where every block was a "
      "schematic; *model* for the real-number model's figures.")
    w("")
    w("The 77 GHz figures need the core's extraction. The schematic core (cells/core.sp) carries none of the drawn "
      "core's wiring capacitance, so a chain run with it (`signoff sim --schematic`) is detuned, and its noise "
      "estimate fails the noise row at ss_2v375_125C: 15.8 dB of gain at tt and an NF of 14.17 dB (records, "
      "\"The schematic core\": 2026-12-22 18:30-18:32 UTC).")
    w("")
    corner_table(w, ['config', 'row', 'figure', 'limit'], corners, ['made by', 'status'])
    for n in CONFIGS:
        for e in tables[n]:
            r = e["row"]
            w(f"| {n} | {r['name']} | {r['figure']} | {limit_text(r)} | "
              + " | ".join(e["cells"][c] for c in corners) + f" | {e['made']} | {e['status']} |")
    w("")
    w("The model's figures (model bench; the real-number model against the transistors at each corner):")
    w("")
    corner_table(w, ['figure'], corners, [])
    for k in model:
        w(f"| model.{k} | " + " | ".join(fmt(model[k].get(c)) if model[k] else "not in this run" for c in corners) + " |")
    w("")
    # the IF response: the model's fitted IF pole at each corner (its parameter file in each run folder)
    fits = {}
    for d in sorted((vic["folder"] / "spec" / "model").glob("*")) if (vic["folder"] / "spec" / "model").is_dir() else []:
        f = d / "vicringmix_model.params"
        if f.exists():
            m = re.search(rf"^\s*if_fp_hz\s*=\s*{NUMBER}\s*$", f.read_text(), re.M)
            if m:
                fits[d.name] = float(m.group(1))
    if fits:
        drop = {c: 10 * math.log10((1 + (0.2e9 / fits[c]) ** 2) / (1 + (0.1e9 / fits[c]) ** 2)) for c in fits}
        w("IF response (the model's fitted IF pole, from the ring's IF impedance into ifamp's input "
          "capacitance; each run folder's vicringmix_model.params): the gain at 200 MHz IF, the top of the "
          "specification's IF band, against 100 MHz.")
        w("")
        corner_table(w, ['figure'], corners, [])
        w("| IF pole, GHz | " + " | ".join(fmt(fits[c] / 1e9) if c in fits else "—" for c in corners) + " |")
        w("| gain at 200 MHz less gain at 100 MHz, dB | " + " | ".join(fmt(-drop[c]) if c in drop else "—" for c in corners) + " |")
        w("")

    # ---- plots
    w("## Plots")
    w("")
    w("Conversion gain at every corner (gain bench; limit 4 dB at every corner, stretch 10 dB at typical); the model's "
      "gain beside it " + ("(model bench)." if model["model_gain_db"] else "is not in this run."))
    w("")
    w("![conversion gain at every corner](gain_corners.png)")
    w("")
    if (DOC / "band.png").exists() and (DOC / "band.md").exists():
        bl = (DOC / "band.md").read_text()
        m = re.search(r"^Run: (.*)$", bl, re.M)
        w(f"Conversion gain across 76–81 GHz at tt, LO and RF moved together (record `make band`, "
          f"{m.group(1).rstrip('.') if m else 'run not named'}; its table is in \"vicringmix — conversion gain "
          "across 76–81 GHz\").")
        w("")
        w("![gain across the band](band.png)")
    else:
        w("Conversion gain across 76–81 GHz: not recorded yet (`make band`).")
    w("")
    w(f"Output compression at {TYPICAL} (p1db bench: the transient points it placed, small-signal gain {g0:.1f} dB "
      f"at its 500 MHz IF, OP1dB {op1:.2f} dBm).")
    w("")
    w("![compression](compression.png)")
    w("")
    w("Noise estimate terms at every corner (noise bench; available-power quantities, F1, F3 and NF in dB of "
      "noise factor, G1 and L in dB of gain and loss):")
    w("")
    corner_table(w, ['term'], corners, [])
    for k, label in NOISE_TERMS:
        w(f"| {label} | " + " | ".join(fmt(terms[k].get(c)) for c in corners) + " |")
    w("")
    w("![noise terms](noise_terms.png)")
    w("")
    if wake_src:
        w(f"Wake-up at {TYPICAL}: EN rises at 40 ns, READY follows; EN falls at 720 ns and the macro powers down "
          f"(wake bench, its waveform on a 1 ns grid: {src_cap}"
          + ("" if wake_src == wave else "; this sign-off run's wake deck wrote none") + ").")
        w("")
        w("![wake-up](wake.png)")
    else:
        w("Wake-up waveform: not in this run (its wake deck wrote no waveform; `make wake` writes one).")
    w("")
    w(f"The drawn core: the ring (middle), its rppd gate feeds (bottom) and the LO pair (top); the layout plot of "
      f"`make core-png` from the layout that `make layout` draws, which the core run checked (DRC "
      f"{core['report']['checks'].get('drc', {}).get('status', 'not in this run')}, LVS "
      f"{core['report']['checks'].get('lvs', {}).get('status', 'not in this run')}).")
    w("")
    w("![core layout](core_layout.png)")
    w("")

    # ---- pins, area
    w("## Pins")
    w("")
    for line in pins():
        w(line)
    w("")
    w("The analog top has the analog pins plus BIAS_EN and CLAMP, which the sequencer drives through two level "
      "shifters.")
    w("")
    w("Supply order: VDD and VDDD may come up and go down in either order. While VDDD is below the level "
      "shifters' detector threshold (it lets go at 0.64-0.83 V of VDDD and holds again under 0.34-0.35 V, "
      "ff_2v625_125C to ss_2v375_m40C) BIASENH and CLAMPH are held low and the macro is off; while VDD is absent "
      "the VDD-present cell beside the sequencer (VDD_OK, on VDDD) holds the sequencer in reset, so READY stays "
      "low and a whole wake-up runs once VDD is up (bench pd_nologic: READY 371 ns after VDD's 90 % point). "
      "VDD_OK sees VDD at about one sg13_hv threshold (it rises at 0.63-0.67 V), not at its range: where VDD "
      "takes longer than about 50 ns from there to 2.375 V, hold EN or RST_N low until VDD is in range.")
    w("")
    w("## Area")
    w("")
    lvs = core["report"]["checks"].get("lvs", {})
    w(f"The drawn core (the nMOS quad, its rppd gate feeds and the npn13G2 LO pair): {area:.1f} um² "
      f"(core.area_um2, lvs: {lvs.get('status', 'not in this run')}; core run {utc(core['end'])}).")
    w("")
    fp = floorplan()
    w(f"The macro's floor plan (`make floorplan`, `layout/macro.tcl`): {fp}. The drawn core sits in it as a cell; "
      "every other block is an outline of its planned size with its ports on their edges, and every route between "
      "blocks is drawn on its metal at its width. The analog top takes every route's length, width and layer from "
      "that drawing, which `make test` checks; the blocks other than the core are not drawn as transistors yet.")
    w("")
    w("![floor plan](floorplan.png)")
    w("")

    # ---- safe operating
    w("## Safe operation")
    w("")
    w("Conditions of the soa bench: LO 0 dBm and RF −15 dBm (above compression), at every corner; the wake bench "
      "runs from power-down through the enable rise and the enable fall (LO off, RF terminated). Limits: every "
      "npn13G2 Vce ≤ 1.5 V, swing included; the ring's Vgs and Vgd ≤ 1.3 V.")
    w("")
    corner_table(w, ['figure', 'limit'], corners, ['run'])
    rows_soa = [("npn13G2 Vce peak, soa", soa["vce_max_v"], "<= 1.5 V"),
                ("npn13G2 Vce peak, wake (both edges)", wake["vce_max_v"], "<= 1.5 V"),
                ("ring Vgs/Vgd peak, soa", soa["vgs_peak_v"], "<= 1.3 V"),
                ("ring Vgs/Vgd peak, wake (both edges)", wake["vgs_max_v"], "<= 1.3 V"),
                ("ring gate-to-bulk peak, soa (information)", soa["vgb_peak_v"], "card VGB_MAX 1.6 V, no row"),
                ("ring RF terminals to bulk, peak, soa (information)", soa["ring_vjb_rf_peak_v"],
                 "card VDB_MAX, VSB_MAX 1.6 V, no row"),
                ("ring IF terminals to bulk, peak, soa (information)", soa["ring_vjb_if_peak_v"],
                 "card VDB_MAX, VSB_MAX 1.6 V, no row"),
                ("LO gate amplitude, soa (information)", soa["gate_amp_v"], "plan 0.5 V ± 10 %, no row")]
    for label, vals, lim in rows_soa:
        w(f"| {label} | {lim} | " + " | ".join(fmt(vals.get(c)) + (" V" if c in vals else "") for c in corners)
          + f" | {caption(vic)} |")
    w("")
    vgb = soa["vgb_peak_v"]
    if vgb and max(vgb.values()) > 1.6:
        w(f"The ring's gate-to-bulk peak ({min(vgb.values()):.2f}–{max(vgb.values()):.2f} V under −15 dBm RF) is over "
          "the model card's VGB_MAX of 1.6 V. The specification's limit is on Vgs and Vgd, which the oxide over the "
          "channel sees since source and drain sit at VCM; the gate-to-bulk peak is given as information, and no row "
          "holds it.")
        w("")
    vjb = {c: max(v for v in (soa["ring_vjb_rf_peak_v"].get(c), soa["ring_vjb_if_peak_v"].get(c)) if v is not None)
           for c in corners if c in soa["ring_vjb_rf_peak_v"] or c in soa["ring_vjb_if_peak_v"]}
    over = [c for c, v in vjb.items() if v > 1.6]
    if over:
        w(f"The ring's drain- and source-to-bulk peaks (its terminals sit at VCM = 0.52 VDD, bulk at VSS) are over the "
          f"card's VDB_MAX and VSB_MAX of 1.6 V at {', '.join(over)} (up to {max(vjb.values()):.2f} V under −15 dBm "
          "RF); given as information, as the gate-to-bulk peak: no row of the specification holds them.")
        w("")

    # ---- open
    w("## Not yet met")
    w("")
    w("Every row of the pending list, with its reason:")
    w("")
    w("| item | reason |")
    w("|---|---|")
    for k, r in pend:
        w(f"| {k} | {r} |")
    w("")
    bad = [(n, e) for n in CONFIGS for e in tables[n] if not e["status"].startswith("met")]
    listed = [(n, e) for n, e in bad if not (f"{n}:spec:{e['row']['name']}" in pending or e["row"]["name"] in pending)]
    failed_checks = [(n, c, v) for n in CONFIGS for c, v in runs[n]["report"]["checks"].items()
                     if v.get("status") not in ("pass", "n/a")]
    w("Rows that these runs show failed or open and the pending list does not name: "
      + ("; ".join(f"{n}: {e['row']['name']} ({e['status']})" for n, e in listed) if listed else "none") + ".")
    w("")
    w("Checks of the runs that did not pass: "
      + ("; ".join(f"{n}: {c} ({v.get('status')}: "
                   + ", ".join(f"{i['name']} {i['status']}" for i in v.get("items", []) if i.get("status") != "pass")
                   + ")" for n, c, v in failed_checks) if failed_checks else "none") + ".")
    w("")
    (DOC / "datasheet.md").write_text("\n".join(L) + "\n")
    print(f"datasheet: doc/datasheet.md and {', '.join('doc/' + m for m in made)} from {build} "
          f"(vicringmix SIGNOFF {vic['report']['verdict']}, core SIGNOFF {core['report']['verdict']})")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "--band":
            sys.exit(band(Path(sys.argv[2])))
        sys.exit(main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")))
    except Stop as e:
        print(f"datasheet: {e}", file=sys.stderr)
        sys.exit(1)
