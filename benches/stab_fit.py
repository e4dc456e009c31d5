#!/usr/bin/env python3
"""vicringmix stab: the damping of the least-damped mode of the kicked chain (post of benches/stab.sp).

Reads stab_wave.txt, which the deck wrote in $SIGNOFF_DIR (time and the high-passed nodes on a
0.5 ps grid), and fits each node's ring-down in two early windows, W1 (0.1-0.6 ns) and W2
(0.6-1.1 ns), as a sum of damped sinusoids by the matrix pencil method (Hua and Sarkar): the
window sampled every 1 ps, a Hankel matrix of pencil N/3, its singular values kept down to 1e-6
of the largest, the poles z = exp(s dt) from the shifted right singular vectors, and each
pole's amplitude by least squares. A mode counts when its frequency lies within 10-200 GHz
and its largest contribution over the window is at least 1e-4 of the node's peak in W1 (the
simulation's floor is about 1e-9 V against early amplitudes of 0.3-20 mV; a window that has
decayed into the floor yields no mode). Above 200 GHz the 0.5 ps step holds under 10 points a
period and the coil model is not fitted; runs at ss_2v375_m40C showed a 250 GHz component of
the same decay at every node, the integration's, not the circuit's. Its quality factor is Q = pi f / sigma, the amplitude falling as
exp(-sigma t).

Prints, for each node and window, the least-damped mode (f, Q); then
  q_max        the largest Q over the six chain nodes and both windows (the row)
  q_max_f_ghz  that mode's frequency (information)
A mode that does not decay (sigma <= 0: an oscillator, growing or in its limit cycle) prints
q_max = 1e6, a finite number that fails the row (a non-finite value might not be read).
The three reference resonators of the deck (parallel RLC, Q 30 at 44 and 77 GHz, Q 300 at
77 GHz, watched through the same high-pass) are fitted the same way and printed as rlc*_q; each
must read within 2 % of its known Q (for the 10 % of a Q of 300 lost in the 0.5 ns window
that is a decay rate within 0.3 %), else the bench stops: a fit that cannot read a known
resonator gives no figure. Exits non-zero when the waveform file is missing or short.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

CHAIN = ["H1", "H2", "H3", "H4", "H5", "H6"]
WHERE = {"H1": "LO collector +", "H2": "LO collector -", "H3": "gate A", "H4": "gate B",
         "H5": "rfbuf collector +", "H6": "rfbuf collector -"}
# reference resonators: node, frequency (Hz), known Q = R / (w0 L)
REFS = [("HR44", 44e9, 30.0), ("HR77", 77e9, 30.0), ("HR77H", 77e9, 300.0)]
WINDOWS = [("W1", 0.1e-9, 0.6e-9), ("W2", 0.6e-9, 1.1e-9)]
DT = 1e-12
F_MIN, F_MAX = 10e9, 200e9
SV_TOL, AMP_TOL = 1e-6, 1e-4
Q_GROWING = 1e6


def stop(why):
    sys.exit(f"stab_fit: {why}")


def pencil(y, dt):
    """Poles s (1/s) and complex amplitudes of y[n] = sum a_i exp(s_i n dt)."""
    n = len(y)
    lp = n // 3
    hank = np.array([y[i:i + lp + 1] for i in range(n - lp)])
    _, sv, vh = np.linalg.svd(hank, full_matrices=False)
    m = int(np.sum(sv > SV_TOL * sv[0]))
    v = vh[:m].conj().T
    z = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:])
    # poles that decay or grow by more than e^0.5 a sample (500 /ns) describe nothing that the
    # windows can see, and their powers over a window overflow the amplitude fit
    z = z[(np.abs(z) > 1e-12) & (np.abs(np.log(np.abs(z) + 1e-300)) < 0.5)]
    basis = np.power.outer(z, np.arange(n)).T
    amp = np.linalg.lstsq(basis, y.astype(complex), rcond=None)[0]
    return np.log(z) / dt, amp, basis


def least_damped(t, y, peak):
    """(q, f, sigma) of the least-damped mode within F_MIN-F_MAX whose largest contribution over
    the window is at least AMP_TOL of peak (the node's peak in the first window), or None."""
    s, amp, basis = pencil(y, DT)
    best = None
    for k in range(len(s)):
        f = abs(s[k].imag) / (2 * math.pi)
        if not F_MIN <= f <= F_MAX:
            continue
        contrib = np.max(np.abs(amp[k] * basis[:, k]))
        if contrib < AMP_TOL * peak:
            continue
        sigma = -s[k].real
        q = math.pi * f / sigma if sigma > 0 else Q_GROWING
        q = min(q, Q_GROWING)
        # the largest Q; among modes that do not decay, the strongest (an oscillator's
        # fundamental rather than its harmonics)
        if best is None or (q, contrib) > (best[0], best[3]):
            best = (q, f, sigma, contrib)
    return best[:3] if best else None


run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
wave = run_dir / "stab_wave.txt"
if not wave.exists():
    stop(f"{wave} is missing: the deck wrote no waveform")
data = np.loadtxt(wave, skiprows=1)
names = wave.read_text().split("\n", 1)[0].split()
cols = {}
for i, name in enumerate(names):
    key = name.lower().replace("v(", "").replace(")", "")
    cols[key] = data[:, i]
t = cols.get("time")
if t is None or t[-1] < WINDOWS[-1][2] * 0.999:
    stop(f"stab_wave.txt ends before {WINDOWS[-1][2] * 1e9:.1f} ns")


def window(node, t0, t1):
    key = node.lower()
    if key not in cols:
        stop(f"node {node} is not in stab_wave.txt")
    tw = np.arange(t0, t1, DT)
    return tw, np.interp(tw, t, cols[key])


# ---- the reference resonators: the fit must read them
for node, f0, q0 in REFS:
    tw, y = window(node, *WINDOWS[0][1:])
    r = least_damped(tw, y, np.max(np.abs(y)))
    if r is None:
        stop(f"no mode found in the reference resonator {node} ({f0 / 1e9:.0f} GHz, Q {q0:.0f})")
    # the damped frequency of a parallel RLC: Q_fit = Q sqrt(1 - 1/(4 Q^2))
    q_exp = q0 * math.sqrt(1 - 1 / (4 * q0 * q0))
    print(f"reference {node}: f = {r[1] / 1e9:.3f} GHz (set {f0 / 1e9:.0f}), Q = {r[0]:.2f} (set {q0:.0f})")
    print(f"rlc_{node.lower()}_q = {r[0]:.4g}")
    if abs(r[0] / q_exp - 1) > 0.02:
        stop(f"the fit read Q {r[0]:.2f} for the reference resonator {node} of Q {q0:.0f}: off by more than 2 %")

# ---- the chain
q_max, f_at, where = None, None, None
for node in CHAIN:
    peak = np.max(np.abs(window(node, *WINDOWS[0][1:])[1]))
    for wname, t0, t1 in WINDOWS:
        tw, y = window(node, t0, t1)
        r = least_damped(tw, y, peak)
        if r is None:
            print(f"{WHERE[node]} ({node}), {wname}: no significant mode within 10-200 GHz")
            continue
        q, f, sigma = r
        qs = "does not decay (printed as 1e6)" if q >= Q_GROWING else f"Q = {q:.2f}"
        print(f"{WHERE[node]} ({node}), {wname} {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns: least-damped mode "
              f"{f / 1e9:.2f} GHz, decay {sigma * 1e-9:.3f} /ns, {qs}")
        if q_max is None or q > q_max:
            q_max, f_at, where = q, f, f"{WHERE[node]}, {wname}"
if q_max is None:
    stop("no significant mode within 10-200 GHz at any watched node: the kicks did not reach the chain")
print(f"least-damped mode: {f_at / 1e9:.2f} GHz at {where}")
print(f"q_max = {q_max:.4g}")
print(f"q_max_f_ghz = {f_at / 1e9:.2f}")
