"""The loop that the measurements' tests share: each case file of a folder run once in a fresh
temporary folder, a line a case, then the closing 'N passed, N failed'.

run_cases(folder, one) calls one(case, tmp) for every *.txt in folder, sorted; one returns
(miss, line): miss is '' when the case passed, else what went wrong; line is printed after the
case's 'pass' or 'FAIL'. A folder with no case fails, as a check that cannot run.
"""
import tempfile


def run_cases(folder, one):
    passed = failed = 0
    cases = sorted(folder.glob("*.txt"))
    if not cases:
        print(f"no cases in {folder}")
        return 1
    for case in cases:
        with tempfile.TemporaryDirectory() as tmp:
            miss, line = one(case, tmp)
        passed += not miss
        failed += bool(miss)
        print(f"{'pass' if not miss else 'FAIL'}  {line}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


def title(case):
    """A case file's first line, its '# ' taken off: what the case is."""
    return case.read_text().splitlines()[0].lstrip("# ")
