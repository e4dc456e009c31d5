#!/usr/bin/env python3
"""Tests of the tone fit of the command benches (make test): fit() and read_window() of
benches/blocks.py, which benches/noise.py and benches/model.py use to read tones from a window.

Each case in tests/cases/tone_fit/*.txt (format in its README) gives a window of samples, a known
sum of tones, offset and line, a known residual (tones outside the fitted set, noise), and the
answer; or a missing, garbled or inconsistent input, which must be refused with the case's
message. The test writes the window as ngspice's wrdata does, reads it back with read_window(),
fits it with fit(), and compares each term's cosine and sine part (their signs: a - jb is the
phasor the benches build) and the residual's rms. Prints one line a case and 'N passed, N failed'.
"""
import math
import os
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tone_fit"
os.chdir(ROOT)                       # blocks.py reads cells/vicringmix.sp at import, as the benches do
sys.path.insert(0, str(ROOT / "benches"))
from blocks import fit, read_window  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
from case_loop import run_cases, title  # noqa: E402


def number(text):
    """100M, 77.1G, 1k, 10u, 1e-3; 0 and ramp as they are."""
    if text == "ramp":
        return text
    scale = {"k": 1e3, "M": 1e6, "G": 1e9, "m": 1e-3, "u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def run(case, tmp):
    """The case's misses ('' when it meets every expectation) and a short account."""
    spec = {"signal": [], "expect": [], "garble": [], "drop": []}
    freqs, noise, kind, reverse, n_times = [], 0.0, None, False, None
    t0 = t1 = step = None
    for line in case.read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] == "window":
            t0, t1, step = float(w[1]) * 1e-9, float(w[2]) * 1e-9, float(w[3]) * 1e-12
        elif w[0] == "fit":
            freqs = [number(x) for x in w[1:]]
        elif w[0] in ("signal", "expect", "garble", "drop"):
            spec[w[0]].append(w[1:])
        elif w[0] == "noise":
            noise = number(w[1])
        elif w[0] == "order":
            reverse = w[1] == "reversed"
        elif w[0] == "file":
            kind = w[1]
        elif w[0] == "times":
            n_times = int(w[1])
        else:
            raise SystemExit(f"{case.name}: unknown line {line!r}")
    n = int(round((t1 - t0) / step)) + 1
    t = [t0 + i * step for i in range(n)]
    mid = (t[0] + t[-1]) / 2
    v = [0.0] * n
    for s in spec["signal"]:
        f = number(s[0])
        for i, x in enumerate(t):
            if f == "ramp":
                v[i] += float(s[1]) * (x - mid) * 1e9
            elif f == 0:
                v[i] += float(s[1])
            else:
                v[i] += float(s[1]) * math.cos(2 * math.pi * f * x) + float(s[2]) * math.sin(2 * math.pi * f * x)
    rng = random.Random(1)
    v = [x + noise * rng.gauss(0, 1) for x in v]
    path = Path(tmp) / "window.txt"
    lines = [[f"{x: .8e}", f"{y: .8e}"] for x, y in zip(t, v)]
    for line, field, text in spec["garble"]:
        lines[int(line) - 1][int(field)] = text
    for line, field in spec["drop"]:
        del lines[int(line) - 1][int(field)]
    if kind != "missing":
        path.write_text("".join(" " + "  ".join(l) + " \n" for l in lines))
    try:
        rows = read_window(path, 1)
        tw, vw = [r[0] for r in rows], [r[1] for r in rows]
        if n_times is not None:
            tw = tw[:n_times]
        got = fit(tw, vw, list(reversed(freqs)) if reverse else freqs)
    except ValueError as e:
        want = [" ".join(x[1:]) for x in spec["expect"] if x[0] == "fail"]
        if want and want[0] in str(e):
            return "", f"refused: {e}"
        return f"refused with '{e}'" + (f", expected '{want[0]}'" if want else ""), ""
    misses = []
    for e in spec["expect"]:
        if e[0] == "fail":
            misses.append(f"expected a failure naming '{' '.join(e[1:])}'")
            continue
        if e[0] == "residual":
            fitted = [0.0] * len(tw)
            for f, (a, b) in got.items():
                for i, x in enumerate(tw):
                    fitted[i] += (a * (x - (tw[0] + tw[-1]) / 2) * 1e9 if f == "ramp" else a if f == 0
                                  else a * math.cos(2 * math.pi * f * x) + b * math.sin(2 * math.pi * f * x))
            rms = math.sqrt(sum((p - q) ** 2 for p, q in zip(vw, fitted)) / len(vw))
            if abs(rms / float(e[1]) - 1) > float(e[2]) / 100:
                misses.append(f"residual rms {rms:.6g} against {e[1]}")
            continue
        f = number(e[0])
        a_want = float(e[1])
        b_want, tol = (float(e[2]), float(e[3])) if len(e) == 4 else (0.0, float(e[2]))
        a, b = got[f]
        if abs(a - a_want) > tol or abs(b - b_want) > tol:
            misses.append(f"{e[0]}: ({a:.9g}, {b:.9g}) against ({a_want:g}, {b_want:g}) +- {tol:g}")
    return "; ".join(misses), f"{len(got)} terms read"


def one(case, tmp):
    miss, note = run(case, tmp)
    return miss, f"tone fit, {case.stem} ({title(case)}): {miss or note}"


def main():
    return run_cases(CASES, one)


if __name__ == "__main__":
    sys.exit(main())
