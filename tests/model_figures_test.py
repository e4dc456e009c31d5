#!/usr/bin/env python3
"""Tests of the model bench's figures that rows read (make test): model_gain_db, gain_error_db
(the row model_gain_error holds its magnitude) and oip3_dbm, made by tone_gain_db(),
gain_error_db() and oip3_dbm() of benches/blocks.py from the Icarus runs' amplitudes and the
chain transient's tone fit (benches/model.py).

Each line of tests/cases/model_figures/figures.txt (format in its README) gives a figure's
inputs, as numbers or as values of an Icarus run's output in that folder read as the bench reads them,
and the answer worked by hand; or an input that must be refused: no tone, a garbled, missing or
non-number value, a missing output. Unequal tones and products in both orders give one OIP3; the
gain error's sign follows the order, its magnitude does not. Prints one line a case and
'N passed, N failed'.
"""
import math
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_figures"
os.chdir(ROOT)                       # blocks.py reads cells/vicringmix.sp at import, as the benches do
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

bench = blocks.Bench.__new__(blocks.Bench)
bench.name = "model"


def number(text):
    scale = {"G": 1e9, "M": 1e6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def value(arg):
    """A number, or FILE:NAME read from an output file as the model bench reads Icarus's log."""
    if ":" not in arg:
        return float(arg)
    name, key = arg.split(":")
    path = CASES / name
    if not path.exists():
        raise ValueError(f"{name} is missing")
    values = bench.term(blocks.read_values, path.read_text())
    return bench.need(values, key)[0]


def chain_gain_db(spec, p_dbm):
    """The model bench's deck E reading: its window written as wrdata, read, fitted, its 1 GHz
    amplitude's gain."""
    t0 = t1 = step = None
    terms = []
    for line in (CASES / spec).read_text().splitlines():
        w = line.split()
        if w and w[0] == "window":
            t0, t1, step = float(w[1]) * 1e-9, float(w[2]) * 1e-9, float(w[3]) * 1e-12
        elif w and w[0] == "signal":
            terms.append(w[1:])
    n = int(round((t1 - t0) / step)) + 1
    t = [t0 + i * step for i in range(n)]
    mid = (t[0] + t[-1]) / 2
    v = []
    for x in t:
        y = 0.0
        for s in terms:
            if s[0] == "ramp":
                y += float(s[1]) * (x - mid) * 1e9
            elif s[0] == "0":
                y += float(s[1])
            else:
                w_ = 2 * math.pi * number(s[0])
                y += float(s[1]) * math.cos(w_ * x) + float(s[2]) * math.sin(w_ * x)
        v.append(y)
    with tempfile.TemporaryDirectory() as tmp:
        bench.run_dir = Path(tmp)
        (Path(tmp) / "e_window.txt").write_text("".join(f" {x: .8e}  {y: .8e} \n" for x, y in zip(t, v)))
        we = bench.window("e_window.txt", 1, 1800)
    ce = bench.fit([r[0] for r in we], [r[1] for r in we], [0.0, "ramp", 1e9, 2e9, 3e9])
    return blocks.tone_gain_db(abs(complex(*ce[1e9])), p_dbm)


FUNCTIONS = {
    "tone_gain_db": lambda a: blocks.tone_gain_db(value(a[0]), value(a[1])),
    "oip3_dbm": lambda a: blocks.oip3_dbm(*[value(x) for x in a]),
    "gain_error_db": lambda a: blocks.gain_error_db(value(a[0]), value(a[1])),
    "row_gain_error": lambda a: abs(blocks.gain_error_db(value(a[0]), value(a[1]))),
    "chain_gain_db": lambda a: chain_gain_db(a[0], value(a[1])),
}


def main():
    passed = failed = 0
    path = CASES / "figures.txt"
    if not path.exists():
        print(f"no cases: {path} is missing")
        return 1
    for n, line in enumerate(path.read_text().splitlines(), 1):
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        verb = "=" if "=" in w else "fails" if "fails" in w else None
        if w[0] not in FUNCTIONS or verb is None:
            ok, what = False, f"line {n}: a line the test cannot read: {line}"
        else:
            k = w.index(verb)
            args, rest = w[1:k], w[k + 1:]
            what = f"line {n}: {w[0]}({', '.join(args)})"
            try:
                got = FUNCTIONS[w[0]](args)
                if verb == "fails":
                    ok, what = False, f"{what} = {got!r}, expected a refusal naming '{' '.join(rest)}'"
                else:
                    ok = abs(got - float(rest[0])) <= float(rest[1])
                    what += f" = {got:.9g}" + ("" if ok else f", expected {rest[0]} +- {rest[1]}")
            except (ValueError, SystemExit) as e:
                msg = str(e.code) if isinstance(e, SystemExit) else str(e)
                ok = verb == "fails" and " ".join(rest) in msg
                what += f": refused ({msg})" + ("" if ok else f", expected {' '.join(rest) if verb == 'fails' else 'a figure'}")
        passed += ok
        failed += not ok
        print(f"{'pass' if ok else 'FAIL'}  model figures, {what}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
