#!/usr/bin/env python3
"""Tests of the gain and offset benches' own measurement lines (make test, before the sign-off).

Each case in tests/cases/if_measure/ is an ngspice fragment that drives IFP and IFN with a known
waveform; its first lines name the bench (gain or offset) and what it expects: a figure within a
tolerance, or no figure. The test deck is the bench's deck as it stands (benches/gain.sp or
benches/offset.sp: its .save, .tran and .control lines, the Fourier or averaging), with the chain
fixture's include replaced by the case: so the lines that the sign-off reads are the lines tested,
window and all. The waveforms need no kit model; plain ngspice runs them in a second. Prints one
line a case and 'N passed, N failed'; exits non-zero if any case fails.
"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "if_measure"
FIXTURE = ".include benches/chain.sp"


def deck(bench, case_text):
    """The bench's deck with the case in place of the chain fixture (lscale, which the fixture's
    wire cell defines, set to 1 as in the sign-off)."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if text.count(FIXTURE) != 1:
        raise SystemExit(f"if_measure_test: benches/{bench}.sp does not include the chain fixture once")
    return text.replace(FIXTURE, ".param lscale=1\n" + case_text)


def run(case):
    text = case.read_text()
    bench = re.search(r"^\* bench (\w+)", text, re.M)
    want = re.search(r"^\* expect (no )?(\w+)(?: = ([-+0-9.eE]+) within ([0-9.eE]+))?", text, re.M)
    if not bench or not want:
        return False, "the case names no bench or no expectation"
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "case.sp"
        path.write_text(deck(bench.group(1), text))
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp, capture_output=True, text=True,
                              timeout=120)
    log = done.stdout + done.stderr
    got = re.search(rf"^\s*{want.group(2)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if want.group(1):                       # expects no figure
        return (got is None), (f"no {want.group(2)}, as expected" if got is None
                               else f"printed {want.group(2)} = {got.group(1)} from a broken input")
    if got is None:
        return False, f"no {want.group(2)} (ngspice exit {done.returncode})"
    value, target, tol = float(got.group(1)), float(want.group(3)), float(want.group(4))
    ok = abs(value - target) <= tol
    return ok, f"{want.group(2)} = {value:.5f}, expected {target:.5f} within {tol:g}"


def main():
    cases = sorted(CASES.glob("*.sp"))
    if not cases:
        print(f"if_measure_test: no case in {CASES}")
        return 1
    passed = failed = 0
    for case in cases:
        ok, why = run(case)
        print(f"{'ok  ' if ok else 'FAIL'} {case.stem}: {why}")
        passed, failed = passed + ok, failed + (not ok)
    print(f"if_measure_test: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
