#!/usr/bin/env python3
"""Two-tone record of the vicringmix model (make twotone; a record, not CI).

Runs model/vicringmix_model.sv in Icarus (model/model_tb.sv) with the parameter file given,
the fit of a model bench run at tt_2v5_27C:
  - two tones at LO + 100 MHz and LO + 110 MHz, equal source power per tone from -50 to -14 dBm
    in 4 dB steps, each read over 1 us (whole periods of both tones and of the third-order
    products at 90 and 120 MHz);
  - one tone at LO + 100 MHz from -50 to -14 dBm in 2 dB steps, over 200 ns: the 1 dB point.
Writes doc/twotone.md (the points, OIP3 from the lowest point whose products stand 20 dB over
the noise, OP1dB, and the runs that made them) and doc/twotone.png.

usage: twotone.py PARAMS_FILE [--jobs N]
"""
import argparse
import datetime
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

OUT = Path("build/twotone")


def emf(p_dbm):
    return math.sqrt(800 * 1e-3 * 10 ** (p_dbm / 10))


def dbm(v_pk):
    return 10 * math.log10(max(v_pk, 1e-30) ** 2 / 200 / 1e-3) if v_pk > 0 else -300.0


def run(vvp, name, args):
    done = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (OUT / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", log):
        sys.exit(f"twotone: the model run {name} failed: {log.strip()[-300:]}")
    return {k: float(v) for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("params")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    params = Path(a.params)
    if not params.is_file():
        sys.exit(f"twotone: no parameter file {params}")
    OUT.mkdir(parents=True, exist_ok=True)
    vvp = OUT / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "model_tb",
                           f"-DMODEL_PARAMS=\"{params.resolve()}\"", "rtl/seq.sv",
                           "model/vicringmix_model.sv", "model/model_tb.sv"], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"twotone: iverilog failed: {done.stderr.strip()[:300]}")
    started = datetime.datetime.now(datetime.timezone.utc)
    two = list(range(-50, -13, 4))
    one = list(range(-50, -13, 2))
    jobs = [(f"two_{p}", ["+f1=100e6", f"+p1={p}", "+f2=110e6", f"+p2={p}"]) for p in two]
    jobs += [(f"one_{p}", ["+f1=100e6", f"+p1={p}", "+window=200"]) for p in one]
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        res = dict(zip([j[0] for j in jobs], pool.map(lambda j: run(vvp, *j), jobs)))
    ended = datetime.datetime.now(datetime.timezone.utc)

    rows = []
    for p in two:
        r = res[f"two_{p}"]
        fund = dbm((r["a_f1"] + r["a_f2"]) / 2)
        im3 = dbm((r["a_im3lo"] + r["a_im3hi"]) / 2)
        rows.append((p, fund, im3, fund + (fund - im3) / 2, dbm(r["a_quiet"])))
    # OIP3 from the lowest point whose products stand 20 dB over the noise in their bin
    ok = [r for r in rows if r[2] > r[4] + 20]
    if not ok:
        sys.exit("twotone: no point has its third-order products 20 dB over the noise")
    ref = ok[0]
    oip3 = ref[3]
    gains = [(p, dbm(res[f"one_{p}"]["a_f1"]) - p) for p in one]
    g0 = gains[0][1]
    op1 = None
    for (pa, ga), (pb, gb) in zip(gains, gains[1:]):
        if g0 - ga < 1 <= g0 - gb:
            pin = pa + (pb - pa) * (1 - (g0 - ga)) / ((g0 - gb) - (g0 - ga))
            op1 = pin + g0 - 1
            break

    fit_time = datetime.datetime.fromtimestamp(params.stat().st_mtime, datetime.timezone.utc)
    head = params.read_text().splitlines()[0].lstrip("# ").strip()
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], capture_output=True, text=True).stdout.strip()
    stamp = f"{started:%Y-%m-%d %H:%M}-{ended:%H:%M} UTC"
    lines = [
        "# vicringmix model — two-tone record",
        "",
        f"Made by `make twotone` ({stamp}, commit {commit}): the real-number model",
        "(`model/vicringmix_model.sv`, with `rtl/seq.sv` inside) in Icarus, with the parameter file",
        f"`{params}`",
        f"(its first line: \"{head}\"; written {fit_time:%Y-%m-%d %H:%M} UTC).",
        "Two tones at LO + 100 MHz and LO + 110 MHz of equal source power, read over 1 us; one tone at",
        "LO + 100 MHz for the 1 dB point, over 200 ns. Output power into the 100 ohm differential load,",
        "the model's noise included (seeded).",
        "",
        f"- OIP3: **{oip3:.1f} dBm**, from the lowest point whose products stand 20 dB over the noise:",
        f"  {ref[0]} dBm a tone (fundamental {ref[1]:.1f} dBm, products {ref[2]:.1f} dBm; OIP3 = Pout + (Pout - PIM3)/2).",
        (f"- OP1dB at 100 MHz IF: **{op1:.1f} dBm** (small-signal gain {g0:.2f} dB at {one[0]} dBm)."
         if op1 is not None else f"- OP1dB: no 1 dB drop up to {one[-1]} dBm a tone."),
        "- The chain's own OP1dB (p1db bench, transistors, 500 MHz IF) is in the README's results.",
        "",
        "| Pin a tone (dBm) | Pout a tone (dBm) | PIM3 (dBm) | OIP3 from this point (dBm) | noise in a 1 MHz bin (dBm) |",
        "|---|---|---|---|---|",
    ] + [f"| {p} | {f:.2f} | {i:.2f} | {o:.2f} | {q:.1f} |" for p, f, i, o, q in rows] + [
        "",
        "| Pin, one tone (dBm) | gain (dB) |",
        "|---|---|",
    ] + [f"| {p} | {g:.3f} |" for p, g in gains] + ["", "![two-tone record](twotone.png)", ""]
    Path("doc/twotone.md").write_text("\n".join(lines))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    pin = [r[0] for r in rows]
    ax.plot(pin, [r[1] for r in rows], "o-", label="fundamental, a tone")
    ax.plot(pin, [r[2] for r in rows], "s-", label="third-order product")
    ax.plot([p for p, _ in gains], [p + g for p, g in gains], "-", lw=1, label="one tone")
    x = [pin[0], ref[0] + (oip3 - ref[1]) + 2]
    ax.plot(x, [ref[1] + (v - ref[0]) for v in x], "k:", lw=1)
    ax.plot(x, [ref[2] + 3 * (v - ref[0]) for v in x], "k:", lw=1)
    ax.axhline(oip3, color="grey", lw=0.8)
    ax.text(pin[0], oip3 + 1, f"OIP3 {oip3:.1f} dBm", fontsize=8)
    ax.set_xlabel("source power a tone (dBm)")
    ax.set_ylabel("IF output power (dBm, 100 ohm)")
    ax.set_title(f"vicringmix model, tt fit; make twotone {started:%Y-%m-%d %H:%M} UTC", fontsize=9)
    ax.set_ylim(min(r[2] for r in rows) - 5, oip3 + 8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig("doc/twotone.png")
    print(f"twotone: OIP3 {oip3:.2f} dBm, OP1dB {op1 if op1 is None else round(op1, 2)} dBm; "
          f"wrote doc/twotone.md and doc/twotone.png")


if __name__ == "__main__":
    main()
