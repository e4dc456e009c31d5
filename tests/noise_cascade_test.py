#!/usr/bin/env python3
"""Tests of the noise cascade (make test): noise_factor(), available_gain(), available_power() and
dsb_cascade() of benches/blocks.py, through which benches/noise.py and benches/model.py make
F1, G1, L, F3 and the DSB noise figure (review W4: the ring's term at the corner's temperature).

Each line of tests/cases/noise_cascade/*.txt (format in its README) gives a function's inputs
and its answer worked by hand, or an input it must refuse; the expected values are tight enough
that a factor of 2, a swapped sign, L for L/2 or T0/T for T/T0 in any term misses. Then the
benches' stop on a missing value (Bench.need) and on a refused term (Bench.term): a clean exit,
not a figure. Prints one line a case and 'N passed, N failed'.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise_cascade"
os.chdir(ROOT)                       # blocks.py reads cells/vicringmix.sp at import, as the benches do
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

FUNCTIONS = {"dsb_cascade": 5, "noise_factor": 3, "available_gain": 5, "available_power": 2}


def call(name, args):
    x = [float(a) for a in args]
    if name == "available_gain":
        return blocks.available_gain(complex(x[0], x[1]), complex(x[2], x[3]), x[4])
    return getattr(blocks, name)(*x)


def stops(fn):
    """The message with which fn() stops the bench, or None if it returns."""
    try:
        fn()
    except SystemExit as e:
        return str(e.code)
    return None


def main():
    passed = failed = 0

    def report(ok, what):
        nonlocal passed, failed
        passed += ok
        failed += not ok
        print(f"{'pass' if ok else 'FAIL'}  noise cascade, {what}")

    files = sorted(CASES.glob("*.txt"))
    if not files:
        print(f"no cases in {CASES}")
        return 1
    for path in files:
        for n, line in enumerate(path.read_text().splitlines(), 1):
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            name, nargs = w[0], FUNCTIONS.get(w[0])
            if nargs is None or len(w) < nargs + 3 or w[nargs + 1] not in ("=", "fails"):
                report(False, f"{path.name}:{n}: a line the test cannot read: {line}")
                continue
            args, verb, rest = w[1:nargs + 1], w[nargs + 1], w[nargs + 2:]
            what = f"{path.stem}:{n} {name}({', '.join(args)})"
            try:
                got = call(name, args)
            except ValueError as e:
                ok = verb == "fails" and " ".join(rest) in str(e)
                report(ok, f"{what}: refused ({e})" + ("" if ok else f", expected {' '.join(rest)}"))
                continue
            if verb == "fails":
                report(False, f"{what} = {got!r}, expected a refusal naming '{' '.join(rest)}'")
                continue
            want, tol = float(rest[0]), float(rest[1])
            ok = abs(got - want) <= tol * abs(want)
            report(ok, f"{what} = {got:.10g}" + ("" if ok else f", expected {want:.10g} +- {tol:g}"))

    # the benches' side: a missing value and a refused term stop the bench with its name
    bench = blocks.Bench.__new__(blocks.Bench)
    bench.name = "noise"
    msg = stops(lambda: bench.need({"f1_db": 3.0}, "f1_db", "g1_db"))
    report(msg is not None and "missing ['g1_db']" in msg, f"need() of a missing value stops: {msg}")
    msg = stops(lambda: bench.need({"f1_db": 3.0}, "f1_db"))
    report(msg is None, "need() of a present value returns it")
    msg = stops(lambda: bench.term(blocks.dsb_cascade, 2.0, -1.0, 20.0, 4.0, 300.15))
    report(msg is not None and msg.startswith("noise: a cascade needs"), f"term() of a refused input stops: {msg}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
