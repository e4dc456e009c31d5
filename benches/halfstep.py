#!/usr/bin/env python3
"""vicringmix halfstep: a chain bench's deck at its own time step and at half of it.

    python3 benches/halfstep.py DECK FIGURE [FIGURE ...]

The deck (benches/gain.sp in the sign-off) runs twice at the corner signoff names, as a command
bench's deck (benches/blocks.py: deck_body(), the chain fixture and the analog top inlined, the
leaf cells from $SIGNOFF_NETLIST): once as it stands (deck 'step'), once with the time step and the
maximum step of every transient line halved (deck 'half_step', half_step() below), all else the
same. A figure that moves by more than its row allows when the step is halved has not converged
in the time step: at 77 GHz gear's damping takes gain out of the tanks, and any method's phase
error detunes them (doc/failures.md, "The 77 GHz transients had not converged in the time step").

Prints, for each FIGURE as the deck prints it: FIGURE (the deck's step), FIGURE_half_step, and
FIGURE_step_error = |FIGURE_half_step - FIGURE|, which the row reads. Exits non-zero when a run
fails, a figure is missing from either run, or the deck has no transient line whose step and
maximum step can be halved. half_step() and report() are tested by tests/halfstep_test.py.
"""
import math
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
TRAN = re.compile(r"^(\s*\.?tran)\b(.*)$", re.I)


def seconds(word):
    """An ngspice number (0.5p, 5e-13, 0.5ps) in seconds; ValueError for an expression or a word."""
    m = NUMBER.fullmatch(word)
    if not m:
        raise ValueError(f"'{word}' is not a number")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def half_step(text):
    """TEXT with the time step (first argument) and the maximum step (fourth) of every transient
    line (.tran card or control 'tran', not a comment) halved, written in ps; the other words as
    they stand. ValueError where there is no transient line, or a line gives no maximum step (the
    simulator would choose it) or a step that is no number."""
    out, count = [], 0
    for line in text.splitlines():
        m = TRAN.match(line)
        if m:
            words = m.group(2).split()
            if len(words) < 4:
                raise ValueError(f"a transient line gives no maximum step: {line.strip()}")
            step, tmax = seconds(words[0]), seconds(words[3])
            if step <= 0 or tmax <= 0:
                raise ValueError(f"a transient line's step is not positive: {line.strip()}")
            words[0], words[3] = f"{step / 2 * 1e12:.6g}p", f"{tmax / 2 * 1e12:.6g}p"
            line = f"{m.group(1)} {' '.join(words)}"
            count += 1
        out.append(line)
    if not count:
        raise ValueError("the deck has no transient line")
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def report(figures, full, half):
    """The lines printed for each figure: its value at the deck's step, at half the step, and
    the magnitude of their difference. ValueError where the lists differ in length or a value is
    not finite."""
    if not len(figures) == len(full) == len(half):
        raise ValueError(f"{len(figures)} figures, {len(full)} values at the step, {len(half)} at half of it")
    lines = []
    for name, x, y in zip(figures, full, half):
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ValueError(f"{name} is not finite ({x}, {y})")
        lines += [f"{name} = {x:.6g}", f"{name}_half_step = {y:.6g}", f"{name}_step_error = {abs(y - x):.6g}"]
    return lines


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: halfstep.py DECK FIGURE [FIGURE ...]")
    from blocks import Bench, deck_body
    deck, figures = Path(argv[1]), argv[2:]
    bench = Bench("halfstep")
    body = bench.term(deck_body, deck.read_text())
    half = bench.term(half_step, body)
    full_values = bench.need(bench.simulate("step", body, bias=""), *figures)
    half_values = bench.need(bench.simulate("half_step", half, bias=""), *figures)
    print("\n".join(bench.term(report, figures, full_values, half_values)))


if __name__ == "__main__":
    main(sys.argv)
