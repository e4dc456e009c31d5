#!/usr/bin/env python3
"""Tests of make times' sum and budget, benches/times.py (make test).

Each case in tests/cases/times/*.txt (format in its README) describes a fake sign-off tree: runs
of known times (a command file and its log, their modification times set apart by the run's
seconds), the runs that make times leaves out (a fault's own run and patch logs, signoff sim's
.sim. folders), a missing, unreadable or garbled log, and the pending file. The test builds it
under a temporary folder, runs benches/times.py there with its own budget, and checks the exit
status, the count and sum, the listing's order and its messages. Prints one line a case and
'N passed, N failed'.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "times"
TIMES = ROOT / "benches" / "times.py"
sys.path.insert(0, str(ROOT / "tests"))
from case_loop import run_cases, title  # noqa: E402
T_START = 1.8e9                      # the fake runs' start, seconds since 1970


def build(case, tmp):
    """The case's tree under tmp; returns (root, pending, expectations)."""
    root, pending = tmp / "build" / "signoff", tmp / "signoff" / "pending"
    root.mkdir(parents=True)
    pending.parent.mkdir(parents=True)
    pending_text, expect = "rf_pins_one_edge  open (a row of another key)\n", []
    for k, line in enumerate(case.read_text().splitlines()):
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] in ("run", "cmd", "folder", "older"):
            cmd = root / (w[1] + ".log.cmd")
            log = root / (w[1] + ".log")
            cmd.parent.mkdir(parents=True, exist_ok=True)
            cmd.write_text("cd . && ngspice -b run.sp\n")
            t0 = T_START + 10000 * k
            os.utime(cmd, (t0, t0))
            if w[0] in ("run", "older"):
                log.write_text("ngspice output\n")
                t1 = t0 + float(w[2]) * (1 if w[0] == "run" else -1)
                os.utime(log, (t1, t1))
            elif w[0] == "folder":
                log.mkdir()
        elif w[0] == "pending":
            pending_text = None if w[1:] == ["missing"] else " ".join(w[1:]) + "\n"
        elif w[0] == "root" and w[1] == "missing":
            root.rmdir()
        elif w[0] == "expect":
            expect.append(w[1:])
        else:
            raise SystemExit(f"{case.name}: unknown line {line!r}")
    if pending_text is not None:
        pending.write_text("# open items\n" + pending_text)
    return root, pending, expect


def check(expect, rc, out):
    misses = []
    summary = re.search(r"^times: (\d+) runs, ([0-9.]+) thread-minutes in all \(budget 120\)", out, re.M)
    listing = re.findall(r"^(\d+) (\S+)$", out, re.M)
    for e in expect:
        if e[0] == "exit" and rc != int(e[1]):
            misses.append(f"exit {rc}, expected {e[1]}")
        elif e[0] == "runs" and (not summary or summary.group(1) != e[1]):
            misses.append(f"runs {summary.group(1) if summary else None}, expected {e[1]}")
        elif e[0] == "minutes" and (not summary or summary.group(2) != e[1]):
            misses.append(f"minutes {summary.group(2) if summary else None}, expected {e[1]}")
        elif e[0] == "text" and " ".join(e[1:]) not in out:
            misses.append(f"no '{' '.join(e[1:])}' in the output")
        elif e[0] == "order" and [f for _, f in listing] != e[1:]:
            misses.append(f"listed {[f for _, f in listing]}, expected {e[1:]}")
    if "Traceback" in out:
        misses.append("a traceback")
    return "; ".join(misses)


def one(case, tmp):
    root, pending, expect = build(case, Path(tmp))
    r = subprocess.run([sys.executable, str(TIMES), str(root), str(pending)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    miss = check(expect, r.returncode, out)
    last = out.strip().splitlines()[-1] if out.strip() else ""
    return miss, (f"times, {case.stem} ({title(case)}): exit {r.returncode}, {last}"
                  + (f"\n      {miss}\n{out}" if miss else ""))


def main():
    return run_cases(CASES, one)


if __name__ == "__main__":
    sys.exit(main())
