#!/usr/bin/env python3
"""Tests of the stab bench's damping fit, benches/stab_fit.py (make test).

Each case in tests/cases/stab/*.txt (format in its README) describes a synthetic stab_wave.txt:
damped cosines of known frequency and Q at chosen nodes and windows, a noise floor, the reference
resonators, or a missing, short or garbled file. The test writes it to a temporary run folder,
runs the fit there as the bench does (SIGNOFF_DIR), and checks q_max and its frequency within the
case's tolerance, a reading it must leave out, or that it fails with the case's message (a clean
message: a traceback is no answer). Prints one line a case and 'N passed, N failed'.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stab"
FIT = ROOT / "benches" / "stab_fit.py"
sys.path.insert(0, str(ROOT / "tests"))
from case_loop import run_cases, title  # noqa: E402
COLUMNS = ["H1", "H2", "H3", "H4", "H5", "H6", "HR44", "HR77", "HR77H"]
REF = {"HR44": (44e9, 30.0), "HR77": (77e9, 30.0), "HR77H": (77e9, 300.0)}
STEP, END = 0.5e-12, 1.4e-9


def number(text):
    """A SPICE-style number: 10m, 1n, 4u, 1e6."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def damped(t, f, q, amp, t_from, t_to, phase):
    """amp exp(-sigma (t - 0.1 ns)) cos(2 pi f t + phase) within t_from-t_to, sigma = pi f / q."""
    sigma = math.pi * f / q
    y = amp * np.exp(-sigma * (t - 0.1e-9)) * np.cos(2 * math.pi * f * t + phase)
    return np.where((t >= t_from) & (t < t_to), y, 0.0)


def build(case, path):
    """Writes the case's stab_wave.txt to path; returns the case's expectations."""
    t = np.arange(round(END / STEP) + 1) * STEP
    cols = {c: np.zeros_like(t) for c in COLUMNS}
    refs = {n: q for n, (_, q) in REF.items()}
    expect, edits, kind, cut, drop, noise, clip, n_mode = [], [], None, None, None, 0.0, None, 0
    for line in case.read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] == "mode":
            t_from = float(w[5]) * 1e-9 if len(w) > 5 else 0.05e-9
            t_to = float(w[6]) * 1e-9 if len(w) > 6 else 1.0
            for node in w[1].split(","):
                n_mode += 1
                cols[node] += damped(t, float(w[2]) * 1e9, float(w[3]), number(w[4]), t_from, t_to,
                                     0.7 * n_mode)
        elif w[0] == "ref":
            refs[w[1]] = float(w[2])
        elif w[0] == "clip":
            clip = number(w[1])
        elif w[0] == "noise":
            noise = number(w[1])
        elif w[0] == "cut":
            cut = float(w[1]) * 1e-9
        elif w[0] == "drop":
            drop = w[1]
        elif w[0] == "garble":
            edits.append((int(w[1]), int(w[2]), w[3]))
        elif w[0] == "file":
            kind = w[1]
        elif w[0] == "expect":
            expect.append(w[1:])
        else:
            raise SystemExit(f"{case.name}: unknown line {line!r}")
    for node, q in refs.items():
        # a parallel RLC of Q q0 rings at w0 sqrt(1 - 1/(4 q0^2)), its envelope read as Q sqrt(...)
        f0, q0 = REF[node]
        r = math.sqrt(1 - 1 / (4 * q0 * q0))
        cols[node] += damped(t, f0 * r, q * r, 10e-3, 0.02e-9, 1.0, 0.0)
    if clip is not None:
        for c in COLUMNS[:6]:
            cols[c] = np.clip(cols[c], -clip, clip)
    rng = np.random.default_rng(1)
    for c in COLUMNS:
        cols[c] += noise * rng.standard_normal(len(t))
    if kind == "missing":
        return expect
    names = ["time"] + [c for c in COLUMNS if c != drop]
    head = " ".join(f"{'time' if n == 'time' else f'v({n})':<14}" for n in names)
    if kind == "empty":
        path.write_text("")
        return expect
    rows = []
    if kind != "header":
        keep = t <= (cut if cut is not None else END) + 1e-15
        data = np.column_stack([t] + [cols[n] for n in names[1:]])[keep]
        rows = [[f"{x: .7e}" for x in r] for r in data]
    for row, col, text in edits:
        if text == "-":
            del rows[row][col]
        else:
            rows[row][col] = text
    path.write_text(" " + head + "\n" + "".join(" " + "  ".join(r) + " \n" for r in rows))
    return expect


def check(expect, rc, out):
    """'' when the run meets every expectation, else what it missed."""
    misses = []
    values = dict(re.findall(r"^(q_max|q_max_f_ghz) = ([-+0-9.eE]+)$", out, re.M))
    for e in expect:
        if e[0] == "fail":
            text = " ".join(e[1:])
            if rc == 0 or text not in out or "Traceback" in out:
                misses.append(f"expected a failure naming '{text}'")
        elif e[0] in ("q_max", "f_ghz"):
            key = "q_max" if e[0] == "q_max" else "q_max_f_ghz"
            want, tol = float(e[1]), float(e[2]) / 100
            got = float(values[key]) if key in values else None
            if rc != 0 or got is None or abs(got - want) > tol * abs(want) + 1e-12:
                misses.append(f"{key} {got} against {want} +- {e[2]} %")
        elif e[0] == "left_out":
            f = float(e[1])
            left = [float(m) for m in re.findall(r"^left out .*?: ([0-9.]+) GHz", out, re.M)]
            if not any(abs(x - f) <= 0.005 * f for x in left):
                misses.append(f"no reading near {f} GHz left out (left out: {left})")
    return "; ".join(misses)


def one(case, tmp):
    expect = build(case, Path(tmp) / "stab_wave.txt")
    if not expect:
        raise SystemExit(f"{case.name}: no expectation")
    r = subprocess.run([sys.executable, str(FIT)], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_DIR=tmp))
    out = r.stdout + r.stderr
    miss = check(expect, r.returncode, out)
    got = re.search(r"^q_max = (.*)$", out, re.M)
    tail = f"q_max {got.group(1)}" if got else f"exit {r.returncode}: {out.strip().splitlines()[-1] if out.strip() else ''}"
    return miss, f"stab fit, {case.stem} ({title(case)}): {tail}" + (f"\n      {miss}\n{out}" if miss else "")


def main():
    return run_cases(CASES, one)


if __name__ == "__main__":
    sys.exit(main())
