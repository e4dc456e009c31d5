#!/usr/bin/env python3
"""vicringmix stab: the damping of the least-damped mode of the kicked chain (post of benches/stab.sp).

Reads stab_wave.txt, which the deck wrote in $SIGNOFF_DIR (time and the high-passed nodes on a
0.5 ps grid), and fits each node's ring-down in two early windows, W1 (0.1-0.6 ns) and W2
(0.6-1.1 ns), and in a third, W3 (1.1-1.4 ns), which only confirms, as a sum of damped
sinusoids by the matrix pencil method (Hua and Sarkar): the window sampled every 1 ps, a Hankel
matrix of pencil N/3, its singular values kept down to 1e-6 of the largest of the node's W1 (of
the window's own before: W2 was then fitted down into the simulation's floor, poles of any Q
with amplitudes of 1e7 of the peak cancelling one another), the poles z = exp(s dt) from the
shifted right singular vectors, and each pole's amplitude by least squares. A fit in which a
pole's contribution exceeds 10 times the window's peak (poles cancelling one another: the
order models noise, or an oscillator in its limit, no sum of a few exponentials) is made again
with the order cut by a quarter until none does. A reading (one pole at one node in one window)
is significant when its frequency lies within 10-200 GHz and its largest contribution over the
window is at least 1e-4 of the node's peak in W1 (the simulation's floor is about 1e-9 V, the
peaks 3-60 mV); a node whose W1 peak is under 1 uV was not reached and is not fitted. Above
200 GHz the 0.5 ps step holds under 10 points a period and the coil model is not fitted; runs
at ss_2v375_m40C showed a 250 GHz component of the same decay at every node, the
integration's, not the circuit's. Its quality factor is Q = pi f / sigma, the amplitude falling
as exp(-sigma t).

Which readings count (review X2). A mode of the linearised chain has one complex frequency at
every node and in every window; a pole that the fit adds to model what a strong mode's
ring-down does beyond one exponential has not. At the crossing ff MOS, bcs HBT, res and cap
wcs, 2.625 V, -40 C a pole of Q 166.9 at 82.0 GHz carrying 1.2e-4 of the LO minus collector's
peak, in W1 alone, set the figure while every node and window read the 81.74 GHz mode at
Q 33.2-33.4 (make crossings, 2026-12-21 16:26-16:40 UTC). So:
  - a significant reading counts only where a second node in the same window, or the same node
    in another window, shows a significant reading of the same frequency (within 2 %);
  - a counted reading of W1 or W2 over the limit (Q 40, the row stab_q) sets the figure only
    when a later window (W2 or W3 for W1, W3 for W2), at any node, reads the same frequency
    over the limit too, with a contribution of at least 1e-4 of its node's peak times
    exp(-pi f dt / 40), dt the windows' offset (a mode over the limit decays no faster than
    one at it). Otherwise the reading is printed as not confirmed and left out.
The tolerance of 2 %: in the runs at the five corners, that crossing and under the fault
neutralisation_dropped (2026-12-21 21:25-21:41 UTC), the readings of one mode of Q over 25 lay
within 0.2 % of one another over nodes and windows (81.74 GHz, 34.41 and 68.8 GHz, an
oscillator's 35.59 GHz), those of Q 10-15 within about 1 %; and a mode at the limit is f / Q =
2.5 % of its frequency wide, so readings closer than that are one resonance as a ring-down
shows it. An oscillator's frequency may move more as it settles (36.8 GHz growing in W1,
38.24 GHz in its limit in W2 and W3 under that fault at ff_2v625_m40C): its W1 readings then
go unconfirmed, and the limit cycle's own, W2 confirmed by W3, set the figure.

Prints, for each node and window, the least-damped counted reading (f, Q), then every reading
left out above the figure with its reason; then
  q_max        the largest Q of the counted readings of W1 and W2 (the row)
  q_max_f_ghz  that reading's frequency (information)
A mode that does not decay (sigma <= 0: an oscillator, growing or in its limit cycle) reads
Q = 1e6, a finite number that fails the row (a non-finite value might not be read); among
readings of equal Q the strongest sets the frequency (an oscillator's fundamental rather than
its harmonics).
The three reference resonators of the deck (parallel RLC, Q 30 at 44 and 77 GHz, Q 300 at
77 GHz, watched through the same high-pass) are fitted in W1 and printed as rlc*_q; each must
read within 2 % of its known Q (for the 10 % of a Q of 300 lost in the 0.5 ns window that is a
decay rate within 0.3 %), else the bench stops: a fit that cannot read a known resonator gives
no figure. Exits non-zero when the waveform file is missing, short (under 1.4 ns) or garbled (a
row that does not parse or lacks a value, a missing column, a value that is not finite, time
that does not increase), or when no reading counts at any node. Tested by tests/stab_fit_test.py
on synthetic ring-downs of known f and Q (tests/cases/stab/).
"""
import math
import os
import sys
from pathlib import Path

# one thread, as every run of the sign-off: OpenBLAS's own threads spun on every core under CI's
# load (35 s of wall time and 136 s of CPU for a fit that takes 0.8 s on one; doc/failures.md)
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"
import numpy as np  # noqa: E402 (after the thread count)

CHAIN = ["H1", "H2", "H3", "H4", "H5", "H6"]
WHERE = {"H1": "LO collector +", "H2": "LO collector -", "H3": "gate A", "H4": "gate B",
         "H5": "rfbuf collector +", "H6": "rfbuf collector -"}
# reference resonators: node, frequency (Hz), known Q = R / (w0 L)
REFS = [("HR44", 44e9, 30.0), ("HR77", 77e9, 30.0), ("HR77H", 77e9, 300.0)]
WINDOWS = [("W1", 0.1e-9, 0.6e-9), ("W2", 0.6e-9, 1.1e-9)]   # the figure's
CONFIRM = ("W3", 1.1e-9, 1.4e-9)                             # confirms only
DT = 1e-12
F_MIN, F_MAX = 10e9, 200e9
SV_TOL, AMP_TOL = 1e-6, 1e-4
ILL = 10.0
V_FLOOR = 1e-6                 # a node whose W1 peak is under this was not reached
F_TOL = 0.02
Q_LIMIT = 40.0                 # the row stab_q (signoff/vicringmix.toml)
Q_GROWING = 1e6


class FitError(Exception):
    """The wave file or the fit gives no figure."""


def pencil(y, dt, sv_ref=None):
    """Poles s (1/s), complex amplitudes and basis of y[n] = sum a_i exp(s_i n dt), and the largest
    singular value; singular values kept down to SV_TOL of sv_ref (else of the window's own).
    A fit whose poles cancel one another (a pole's contribution over ILL times the window's peak:
    the order models noise, or a limit cycle that is no sum of a few exponentials) is made
    again with the order cut by a quarter until none does."""
    n = len(y)
    lp = n // 3
    hank = np.array([y[i:i + lp + 1] for i in range(n - lp)])
    _, sv, vh = np.linalg.svd(hank, full_matrices=False)
    m = int(np.sum(sv > SV_TOL * (sv[0] if sv_ref is None else sv_ref)))
    ymax = np.max(np.abs(y))
    while m > 0:
        v = vh[:m].conj().T
        z = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:])
        # poles that decay or grow by more than e^0.5 a sample (500 /ns) describe nothing that the
        # windows can see, and their powers over a window overflow the amplitude fit
        z = z[(np.abs(z) > 1e-12) & (np.abs(np.log(np.abs(z) + 1e-300)) < 0.5)]
        basis = np.power.outer(z, np.arange(n)).T
        amp = np.linalg.lstsq(basis, y.astype(complex), rcond=None)[0]
        if len(z) == 0 or np.max(np.abs(amp[:, None] * basis.T)) <= ILL * ymax:
            return np.log(z) / dt, amp, basis, sv[0]
        m = m * 3 // 4
    return np.zeros(0, complex), np.zeros(0, complex), np.zeros((n, 0)), sv[0]


def poles(y, sv_ref=None):
    """[(f, q, sigma, contrib)] of the fit's poles within F_MIN-F_MAX (one of each conjugate pair),
    contrib the pole's largest contribution over the window, and the largest singular value."""
    s, amp, basis, sv0 = pencil(y, DT, sv_ref)
    out = []
    for k in range(len(s)):
        f = abs(s[k].imag) / (2 * math.pi)
        if not F_MIN <= f <= F_MAX or s[k].imag < 0:
            continue
        sigma = -s[k].real
        q = min(math.pi * f / sigma, Q_GROWING) if sigma > 0 else Q_GROWING
        # one pole of the conjugate pair: half the amplitude of the sinusoid they make
        out.append((f, q, sigma, float(np.max(np.abs(amp[k] * basis[:, k])))))
    return out, sv0


def least_damped(y, peak):
    """(q, f, sigma) of the least-damped pole within F_MIN-F_MAX carrying at least AMP_TOL of peak,
    or None (the reference resonators' check)."""
    best = None
    for f, q, sigma, contrib in poles(y)[0]:
        if contrib >= AMP_TOL * peak and (best is None or (q, contrib) > (best[0], best[3])):
            best = (q, f, sigma, contrib)
    return best[:3] if best else None


def read_wave(path):
    """{column name (lower case, v() stripped): samples} of a wrdata file with a header line;
    FitError when it is missing, short or garbled."""
    if not path.exists():
        raise FitError(f"{path} is missing: the deck wrote no waveform")
    lines = path.read_text(errors="replace").split("\n")
    names = [n.lower().replace("v(", "").replace(")", "") for n in lines[0].split()]
    rows = []
    for i, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        w = line.split()
        if len(w) != len(names):
            raise FitError(f"{path.name} line {i} holds {len(w)} values for {len(names)} columns")
        try:
            rows.append([float(x) for x in w])
        except ValueError:
            raise FitError(f"{path.name} line {i} does not parse: {line.strip()[:60]}")
    missing = [n for n in ["time"] + [c.lower() for c in CHAIN] + [r[0].lower() for r in REFS]
               if n not in names]
    if missing:
        raise FitError(f"{path.name} has no column {missing}")
    data = np.array(rows) if rows else np.zeros((0, len(names)))
    if len(data) < 2:
        raise FitError(f"{path.name} holds {len(data)} samples")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name} holds a value that is not finite")
    cols = {n: data[:, i] for i, n in enumerate(names)}
    t = cols["time"]
    if np.any(np.diff(t) <= 0):
        raise FitError(f"{path.name}: time does not increase")
    if t[0] > WINDOWS[0][1] or t[-1] < CONFIRM[2] * 0.999:
        raise FitError(f"{path.name} spans {t[0] * 1e9:.2f}-{t[-1] * 1e9:.2f} ns, not "
                       f"{WINDOWS[0][1] * 1e9:.1f}-{CONFIRM[2] * 1e9:.1f} ns")
    return cols


def window(cols, node, t0, t1):
    tw = np.arange(t0, t1, DT)
    return np.interp(tw, cols["time"], cols[node.lower()])


def references(cols):
    """[(node, f, q)] of the reference resonators; FitError when one reads off by over 2 %."""
    out = []
    for node, f0, q0 in REFS:
        y = window(cols, node, *WINDOWS[0][1:])
        r = least_damped(y, np.max(np.abs(y)))
        if r is None:
            raise FitError(f"no mode found in the reference resonator {node} ({f0 / 1e9:.0f} GHz, Q {q0:.0f})")
        # the damped frequency of a parallel RLC: Q_fit = Q sqrt(1 - 1/(4 Q^2))
        q_exp = q0 * math.sqrt(1 - 1 / (4 * q0 * q0))
        out.append((node, r[1], r[0]))
        if abs(r[0] / q_exp - 1) > 0.02:
            raise FitError(f"the fit read Q {r[0]:.2f} for the reference resonator {node} of Q {q0:.0f}: "
                           f"off by more than 2 %")
    return out


def readings(cols):
    """Every pole in band at every chain node and window: dicts node, win (0, 1, 2), t0, f, q,
    sigma, contrib (as a fraction of the node's peak in W1); a node whose peak in W1 is under
    V_FLOOR gives one entry node, win None, peak."""
    out = []
    for node in CHAIN:
        y1 = window(cols, node, *WINDOWS[0][1:])
        peak = np.max(np.abs(y1))
        if peak < V_FLOOR:
            out.append(dict(node=node, win=None, peak=peak))
            continue
        sv_ref = None
        for k, (_, t0, t1) in enumerate(WINDOWS + [CONFIRM]):
            ps, sv0 = poles(y1 if k == 0 else window(cols, node, t0, t1), sv_ref)
            sv_ref = sv_ref or sv0
            out += [dict(node=node, win=k, t0=t0, f=f, q=q, sigma=sg, contrib=c / peak)
                    for f, q, sg, c in ps]
    return out


def same(a, b):
    return abs(a["f"] - b["f"]) <= F_TOL * a["f"]


def judge(reads):
    """(worst, counted, dropped): the reading that sets the figure (None if none counts), the
    counted readings of W1 and W2, and [(reading, reason)] for the significant ones left out."""
    reads = [r for r in reads if r["win"] is not None]
    sig = [r for r in reads if r["contrib"] >= AMP_TOL]
    counted, dropped = [], []
    for r in sig:
        if r["win"] == len(WINDOWS):
            continue
        pair = any(same(r, o) and o is not r and (o["node"] != r["node"]) == (o["win"] == r["win"])
                   for o in sig)
        if not pair:
            dropped.append((r, "at one node in one window"))
            continue
        if r["q"] > Q_LIMIT:
            ok = any(same(r, c) and c["win"] > r["win"] and c["q"] > Q_LIMIT
                     and c["contrib"] >= AMP_TOL * math.exp(-math.pi * r["f"] * (c["t0"] - r["t0"]) / Q_LIMIT)
                     for c in reads)
            if not ok:
                dropped.append((r, "over the limit, not confirmed by a later window"))
                continue
        counted.append(r)
    worst = max(counted, key=lambda r: (r["q"], r["contrib"]), default=None)
    return worst, counted, dropped


def describe(r):
    name = (WINDOWS + [CONFIRM])[r["win"]][0]
    qs = "does not decay (1e6)" if r["q"] >= Q_GROWING else f"Q = {r['q']:.2f}"
    return (f"{WHERE[r['node']]} ({r['node']}), {name}: {r['f'] / 1e9:.2f} GHz, decay "
            f"{r['sigma'] * 1e-9:.3f} /ns, {qs}, {r['contrib']:.1e} of the node's peak")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cols = read_wave(run_dir / "stab_wave.txt")
        for (node, f0, q0), (_, f, q) in zip(REFS, references(cols)):
            print(f"reference {node}: f = {f / 1e9:.3f} GHz (set {f0 / 1e9:.0f}), Q = {q:.2f} (set {q0:.0f})")
            print(f"rlc_{node.lower()}_q = {q:.4g}")
        reads = readings(cols)
    except FitError as e:
        sys.exit(f"stab_fit: {e}")
    worst, counted, dropped = judge(reads)
    for node in CHAIN:
        low = [r for r in reads if r["node"] == node and r["win"] is None]
        if low:
            print(f"{WHERE[node]} ({node}): its peak in W1 is {low[0]['peak'] * 1e6:.3g} uV, under "
                  f"{V_FLOOR * 1e6:g} uV (the kicks give 3-60 mV): not fitted")
            continue
        for k, (wname, t0, t1) in enumerate(WINDOWS):
            mine = [r for r in counted if r["node"] == node and r["win"] == k]
            if mine:
                print("least-damped counted mode at " + describe(max(mine, key=lambda r: (r["q"], r["contrib"]))))
            else:
                print(f"{WHERE[node]} ({node}), {wname}: no counted mode within 10-200 GHz")
    for r, why in dropped:
        if worst is None or r["q"] > worst["q"]:
            print(f"left out ({why}): {describe(r)}")
    if worst is None:
        sys.exit("stab_fit: no mode counts at any watched node (none within 10-200 GHz that two nodes or "
                 "two windows show): the kicks did not reach the chain")
    print(f"least-damped mode: {worst['f'] / 1e9:.2f} GHz at {WHERE[worst['node']]}, "
          f"{WINDOWS[worst['win']][0]}")
    print(f"q_max = {worst['q']:.4g}")
    print(f"q_max_f_ghz = {worst['f'] / 1e9:.2f}")


if __name__ == "__main__":
    main()
