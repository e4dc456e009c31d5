#!/usr/bin/env python3
"""vicringmix make times: the wall time of every bench run of the last sign-off and their sum in
thread-minutes, against the CI budget (issue 15: at most 120 thread-minutes).

Usage: times.py [ROOT] [PENDING] [BUDGET]  (defaults build/signoff, signoff/pending, 120)

A run is a command file NAME.log.cmd that signoff writes when it starts a run and its log
NAME.log, written to the end of the run, in any folder under ROOT (both configurations, their
faults' nested bench runs included); its time is the log's last write less the command file's,
and each run is one ngspice (or Icarus, or flow) thread. Left out, as they repeat what is
counted: a fault's own run and patch logs (ROOT/CONFIG/faults/NAME/run.log and patch.log, which
span the fault's bench runs below them), and the folders of signoff sim (CONFIG.sim.BENCH).
Prints each run slowest first (seconds, its folder under ROOT), then the count and the sum.

Exits non-zero when no run is found, when a run's log is missing or cannot be read, or when a
log is older than its command file (a clock or a copy that garbled the times), or when the sum
exceeds the budget and PENDING has no row ci_thread_minutes (a sum over the budget is listed
there with its reason, else it fails); PENDING must be readable whenever the sum is over.
Tested by tests/times_test.py.
"""
import re
import sys
from pathlib import Path

BUDGET = 120.0        # thread-minutes (issue 15, part 1)
FAULT_OWN = re.compile(r"(^|/)faults/[^/]+/(run|patch)\.log\.cmd$")


def runs(root):
    """[(seconds, folder)] of every counted run under root, slowest first; ValueError when a run's
    log is missing, unreadable or older than its command file."""
    out = []
    for cmd in sorted(root.rglob("*.log.cmd")):
        rel = cmd.relative_to(root).as_posix()
        if ".sim." in rel or FAULT_OWN.search(rel):
            continue
        log = cmd.with_name(cmd.name[:-len(".cmd")])
        try:
            t_cmd, t_log = cmd.stat().st_mtime, log.stat().st_mtime
            with open(log, "rb") as f:
                f.read(1)
        except OSError as e:
            raise ValueError(f"{rel[:-len('.cmd')]}: no readable log ({e.strerror})")
        if t_log < t_cmd:
            raise ValueError(f"{rel[:-len('.cmd')]}: the log is older than its command file")
        out.append((t_log - t_cmd, cmd.parent.relative_to(root).as_posix()))
    return sorted(out, key=lambda r: (-r[0], r[1]))


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff")
    pending = Path(argv[2]) if len(argv) > 2 else Path("signoff/pending")
    budget = float(argv[3]) if len(argv) > 3 else BUDGET
    print("== bench run times of the last sign-off, seconds, slowest first")
    try:
        found = runs(root) if root.is_dir() else []
    except ValueError as e:
        print(f"times: {e}")
        return 1
    if not found:
        print(f"times: no bench run found under {root}")
        return 1
    for secs, folder in found:
        print(f"{secs:.0f} {folder}")
    total = sum(s for s, _ in found) / 60
    over = total > budget
    print(f"times: {len(found)} runs, {total:.1f} thread-minutes in all (budget {budget:g}): "
          f"{'OVER THE BUDGET' if over else 'within the budget'}")
    if not over:
        return 0
    try:
        listed = any(line.split()[:1] == ["ci_thread_minutes"] for line in pending.read_text().splitlines())
    except OSError as e:
        print(f"times: over the budget, and {pending} cannot be read ({e.strerror})")
        return 1
    if not listed:
        print(f"times: over the budget and {pending} has no row ci_thread_minutes")
        return 1
    print(f"times: over the budget, listed in {pending} (ci_thread_minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
