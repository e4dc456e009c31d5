#!/usr/bin/env python3
"""Tests of the half-step bench's own lines (make test): half_step(), which halves the time step
and the maximum step of a deck's transient lines, and report(), which prints each figure at the
step, at half of it and their difference (benches/halfstep.py; the row gain_step_error reads it).

Each case in tests/cases/halfstep/*.txt (format in its README) gives deck lines or figures and the
lines that must come back, or the text that a refusal must hold. Prints one line a case and
'N passed, N failed'.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "halfstep"
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "benches"))
from halfstep import half_step, report  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
from case_loop import run_cases, title  # noqa: E402

SECTIONS = ("deck:", "figures:", "expect:", "refused:")


def sections(case):
    """{section: [lines]} of a case file; SystemExit for a line outside a section."""
    out, name = {}, None
    for line in case.read_text().splitlines()[1:]:
        if line.strip() in SECTIONS:
            name = line.strip()[:-1]
            out[name] = []
        elif name is None:
            raise SystemExit(f"{case.name}: a line before any section: {line!r}")
        else:
            out[name].append(line)
    return out


def one(case, tmp):
    s = sections(case)
    try:
        if "deck" in s:
            got = half_step("\n".join(s["deck"]) + "\n").splitlines()
        elif "figures" in s:
            rows = [line.split() for line in s["figures"] if line.strip()]
            got = report([r[0] for r in rows], [float(r[1]) for r in rows if len(r) > 1],
                         [float(r[2]) for r in rows if len(r) > 2])
        else:
            return "the case has no deck and no figures", f"{case.name}: {title(case)}"
    except ValueError as e:
        want = " ".join(s.get("refused", [])).strip()
        if want and want in str(e):
            return "", f"{case.name}: refused as expected ({e})"
        return f"refused: {e}", f"{case.name}: {title(case)}: refused: {e}"
    if "refused" in s:
        return "not refused", f"{case.name}: {title(case)}: not refused, gave {got}"
    want = s.get("expect", [])
    if got != want:
        return "differs", f"{case.name}: {title(case)}: gave {got}, expected {want}"
    return "", f"{case.name}: {title(case)}"


if __name__ == "__main__":
    sys.exit(run_cases(CASES, one))
