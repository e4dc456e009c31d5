#!/usr/bin/env python3
"""vicringmix model: fits the real-number model (model/vicringmix_model.sv) from block decks at
the corner signoff names, runs it in Icarus, and compares it with one chain transient.

Block decks (ngspice, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the routes of the analog top
on the nets each simulates, as in the noise bench):

  A   rfbuf and biasgen, .op, .ac 70-85 GHz, .noise at 77.1 GHz, output open at the core's RF pins:
        Voc(f), Zout(f); F1, G1 (available gain); supply current of biasgen and rfbuf
  C   ifamp and biasgen, .op and .ac 10 MHz-10 GHz into the IF load through the IF routes:
        Av(f) = Vout/Vin, Yin(f) at its pins; Yc(f) of one 0.45 pF input cap alone; IF common
        mode; RAIL_IF current
  B   rfbuf and the pumped ring (rfbuf, core, lobuf, biasgen, their routes; LO 0 dBm) in one
      5.25 ns transient from a 100 ohm source at 77.5 GHz (IF 500 MHz) and 78 GHz (IF 1 GHz),
      -40 dBm each, read over 2-4 ns (one 500 MHz period, so that the IF tones and the probe
      are whole periods: a least-squares fit of the tones, as the noise bench reads its deck B;
      after 1.5 ns of settling the IF's drift spoilt the fit; the two tones' 500 MHz product
      falls on the low IF, 57 dB under it in a run with tones 750 MHz apart); then 78 GHz
      alone at -20 dBm, read over 4.25-5.25 ns. The IF port ends in ifamp's
      input admittance at 500 MHz and at 1 GHz (deck C: a side, ifamp's own 0.45 pF cap, R1 to
      VCM, Cx, and R2 + C2 for the conductance that grows with frequency) and carries a 2 uA
      probe at 1.5 GHz. Gives the ring's voltage per volt of source EMF (rfbuf into the ring),
      its conversion K into ifamp's input at 500 MHz and 1 GHz, K at -20 dBm (compression), the
      ring's IF impedance Z0 at 1.5 GHz (the termination taken out; for the noise terms and the
      offset's source), its RF input R || C at 77.5 GHz (from rfbuf's Thevenin equivalent of
      deck A), its DC at the IF port (LO self-mixing, the extracted core's imbalance) and
      lobuf's current. Where KLU's operating point fails (ss_2v375_125C), the deck runs again on
      the sparse solver; so does deck E.
  A2  rfbuf and biasgen into the ring's R || C in one transient at 77.1 GHz, three levels of
      0.75 ns (-40, -20, -14 dBm available), each read over its last 0.4 ns: rfbuf's
      compression, which .ac and DC cannot show (at DC the coils are shorts)
  C2  ifamp from a source of Re(Z0) (held within 50 ohm to 5 kohm): .noise at 100 MHz (F3), and
      a 200 MHz transient at six source levels (1 ns settle, one IF period each): its compression
  D   offset: 20 ifamp copies in one .op on the mismatch sections of the corner's models (the
      header's seed, fixed; each copy is its own draw), each from Re(Z0)/2 a side to VCM, into
      100 ohm: the spread of ifamp's offset (its pair's Vbe, its loads, degeneration and base
      resistors). The mean is the nominal ifamp (deck C) plus the ring's DC from deck B through
      ifamp. Not included: the mismatch of the ring, lobuf and rfbuf (the ring's and lobuf's
      need an LO transient a sample) and so the spread of the LO self-mixing.
  P   biasgen alone, its rails loaded by the blocks' currents (resistors), 350 ns from
      power-down: enable at 20 ns, disable at 300 ns: power-down current (IREF path included),
      RAIL_IF's delay and time constant at wake and its fall time

The fit (written to $SIGNOFF_DIR/vicringmix_model.params, "name = value"; nothing committed is
read): the chain's gain from blocks, 2 a K Av at LO + 500 MHz and LO + 1 GHz (a: ring volts
per source volt, K: the ring into ifamp's input, Av: deck C's gain); the RF pole from rfbuf's
Voc and Zout (deck A) into the ring's R || C over LO +- 3 GHz; the IF pole takes the rest of
the fall from 500 MHz to 1 GHz; gain_db at LO + 100 MHz through both poles; each stage's IP3
and 1 dB point from a fit of 1 + alpha x^2 + beta x^4 to its gain against level; the noise
figure by Friis as the noise bench; offset, supply and bias timing as above. Then Icarus runs
the model with seq.sv inside (model/model_tb.sv): one tone at LO + 100 MHz, -40 dBm
(model_gain_db), one at LO + 1 GHz (the comparison point), and two tones at LO + 100 and
LO + 120 MHz, -36 dBm each (oip3_dbm). Deck E is the whole chain (benches/chain.sp, as the
gain bench includes it, the leaf cells from $SIGNOFF_NETLIST) with RF at 78 GHz, -40 dBm: 1.0 ns
settle (within 0.02 dB of 1.5 ns at tt, ss_2v375_125C and ff_2v625_m40C; doc/records.md, "CI at
half its cost") and one 1 GHz period, read by a least-squares fit.

Prints gain_error_db = |model - transistors| at LO + 1 GHz (the row holds its magnitude),
model_gain_db, oip3_dbm, and as information the fitted figures. Exits non-zero when any
simulation fails or a figure is missing.
"""
import math
import os
import re
import subprocess
import time

from blocks import (Bench, BIAS, OPTIONS_77G, STEP_77G, available_gain, available_power, chain_fixture, dbm,
                    dsb_cascade, emf, gain_error_db, noise_factor, oip3_dbm, read_values, tone_gain_db)

F_LO = 77.0e9
F_RF = 77.1e9                 # the specification's gain condition: LO + 100 MHz
F_IF = F_RF - F_LO
F_BRF = 77.5e9                # deck B's low IF tone: one 500 MHz period is 2 ns
F_BIF = F_BRF - F_LO
F_CMP = 78.0e9                # the comparison point: 1 ns holds 77 LO, 78 RF and 1 IF periods
F_CIF = F_CMP - F_LO
F_IMG = 2 * F_LO - F_CMP
R_SRC = 100.0                 # RF source, differential
R_LOAD = 100.0                # IF load, differential
IF_BW = 200e6                 # the IF band of the specification (DC-200 MHz)

bench = Bench("model")
run_dir = bench.run_dir
simulate, routes, need, fit, stop = bench.simulate, bench.routes, bench.need, bench.fit, bench.stop
t_start = time.time()


def read_complex(name, columns):
    """A wrdata file of COLUMNS complex vectors: [(f, z1, z2, ...)]."""
    rows = []
    for line in (run_dir / name).read_text().splitlines():
        c = line.split()
        if len(c) == 3 * columns:
            rows.append((float(c[0]),) + tuple(complex(float(c[3 * i + 1]), float(c[3 * i + 2]))
                                               for i in range(columns)))
    if len(rows) < 10:
        stop(f"{name} holds {len(rows)} points")
    return rows


def at(rows, f, col):
    """Column COL of a sweep at f, linear in log f between the nearest points."""
    for a, b in zip(rows, rows[1:]):
        if a[0] <= f <= b[0]:
            x = math.log(f / a[0]) / math.log(b[0] / a[0]) if b[0] > a[0] else 0.0
            return a[col] + (b[col] - a[col]) * x
    stop(f"{f:.4g} Hz lies outside a sweep ({rows[0][0]:.4g}-{rows[-1][0]:.4g} Hz)")


def compression(levels, gains):
    """Fits g(x)/g(0) = 1 + alpha x^2 + beta x^4 to a stage's gain at its input amplitudes (the
    first level is the small-signal one) by least squares (one large level: beta = 0); returns
    (IP3, P1dB) as amplitudes: alpha = -1/IP3^2, and the 1 dB point where g/g0 = 10^(-1/20).
    A stage that does not compress within the fit returns None for that point."""
    g0 = gains[0]
    xs = [(x * x, x ** 4, g / g0 - 1) for x, g in zip(levels[1:], gains[1:])]
    if len(xs) == 1:                      # one large level: third order alone
        alpha, beta = xs[0][2] / xs[0][0], 0.0
        return stage_points(alpha, beta)
    s11 = sum(a * a for a, _, _ in xs)
    s12 = sum(a * b for a, b, _ in xs)
    s22 = sum(b * b for _, b, _ in xs)
    t1 = sum(a * y for a, _, y in xs)
    t2 = sum(b * y for _, b, y in xs)
    det = s11 * s22 - s12 * s12
    if det <= 0:
        stop("a compression fit has too few distinct levels")
    alpha = (t1 * s22 - t2 * s12) / det
    beta = (s11 * t2 - s12 * t1) / det
    return stage_points(alpha, beta)


def stage_points(alpha, beta):
    """IP3 and 1 dB point (amplitudes) of g/g0 = 1 + alpha x^2 + beta x^4; None where there is none."""
    ip3 = 1 / math.sqrt(-alpha) if alpha < 0 else None
    # the 1 dB point: least root of beta u^2 + alpha u + (1 - 10^(-1/20)) = 0, u = x^2
    c = 1 - 10 ** (-1 / 20)
    roots = []
    if beta != 0:
        d = alpha * alpha - 4 * beta * c
        if d >= 0:
            roots = [(-alpha + s * math.sqrt(d)) / (2 * beta) for s in (-1, 1)]
    elif alpha < 0:
        roots = [-c / alpha]
    roots = [u for u in roots if u > 0]
    p1 = math.sqrt(min(roots)) if roots else None
    return ip3, p1


# ---- A: rfbuf, .op, .ac and .noise
a = simulate("a_rfbuf", f"""
VAR RAIL_RF RAIL_RFM 0
{bench.rfbuf_ac("RAIL_RFM")}
.control
op
let i_vdd = -i(VDD)
let i_rail = i(VAR)
let v_rail = v(RAIL_RF)
echo "idd_a = $&i_vdd"
echo "irail_rf = $&i_rail"
echo "vrail_rf = $&v_rail"
ac lin 151 70G 85G
let voc = v(RFA) - v(RFB)
wrdata a_voc.txt voc
alter @VS[acmag] = 0
alter @IINJ[acmag] = 1
ac lin 151 70G 85G
let zo = v(RFA) - v(RFB)
wrdata a_zout.txt zo
{bench.rfbuf_noise(F_RF)}
.endc
""")
idd_a, irail_rf, vrail_rf, in2_a = need(a, "idd_a", "irail_rf", "vrail_rf", "inoise2")
sw_voc = read_complex("a_voc.txt", 1)
sw_zo = read_complex("a_zout.txt", 1)
voc_rf, zo_rf = at(sw_voc, F_RF, 1), at(sw_zo, F_RF, 1)
voc_c, zo_c = at(sw_voc, F_CMP, 1), at(sw_zo, F_CMP, 1)
zo_i = at(sw_zo, F_IMG, 1)
if min(zo_rf.real, zo_c.real, zo_i.real) <= 0:
    stop(f"rfbuf's output resistance is not positive ({zo_rf}, {zo_c}, {zo_i})")
f1 = bench.term(noise_factor, in2_a, R_SRC, bench.t_sim)
g1 = bench.term(available_gain, voc_rf, zo_rf, R_SRC)

# ---- C: ifamp, .op and .ac (its input admittance, its gain, one input cap alone)
IFAMP = f"""
RITL ITL 0 1k
RVBCE VBCE 0 1k
VCL CLAMPH 0 0
VAR RAIL_IF RAIL_IFM 0
XIF IFA_I IFB_I IFP_I IFN_I VCM ITI CLAMPH RAIL_IFM 0 ifamp
{routes("XW_IFP", "XW_IFN")}
RL IFP IFN {R_LOAD}
CLP IFP 0 0.3p
CLN IFN 0 0.3p
"""
c = simulate("c_ifamp_ac", IFAMP + """
VS S 0 dc 0 ac 1
ERP SP VCM S 0 0.5
ERN SN VCM S 0 -0.5
RSP SP IFA_I 50
RSN SN IFB_I 50
VCT CT 0 dc 0 ac 1
XCT CT 0 cap_cmim w=17.5u l=17.5u
.control
op
let i_rail = i(VAR)
let v_rail = v(RAIL_IF)
let cm = (v(IFP) + v(IFN))/2
let dc_out = v(IFP) - v(IFN)
echo "irail_if = $&i_rail"
echo "vrail_if = $&v_rail"
echo "ifcm = $&cm"
echo "if_dc = $&dc_out"
ac dec 20 10Meg 10G
let vin = v(IFA_I) - v(IFB_I)
let iin = ((v(SP) - v(IFA_I)) - (v(SN) - v(IFB_I)))/100
let vout = v(IFP) - v(IFN)
let yc = -i(VCT)
wrdata c_ac.txt vin iin vout yc
.endc
""")
irail_if, vrail_if, ifcm, if_dc0 = need(c, "irail_if", "vrail_if", "ifcm", "if_dc")
sw_c = [(r[0], r[3] / r[1], r[2] / r[1], r[4]) for r in read_complex("c_ac.txt", 4)]  # f, Av, Yin, Yc
if at(sw_c, 1e9, 3).imag <= 0:
    stop("the input cap's admittance is not capacitive")


# deck B ends the ring's IF port in ifamp's input admittance at 500 MHz and at 1 GHz: a side,
# ifamp's real 0.45 pF cap (its 77 GHz short), R1 to VCM, an ideal Cx and a branch R2 + C2 to
# ground whose conductance grows as f^2 (ifamp's input conductance rises with frequency):
#   Y(f) = Yc(f) + 1/R1 + j w Cx + j w C2 / (1 + j w C2 R2),  Y a side = 2 Y differential
R2_TERM = 100.0
yi0, yi1 = 2 * at(sw_c, F_BIF, 2), 2 * at(sw_c, F_CIF, 2)
yc0, yc1 = at(sw_c, F_BIF, 3), at(sw_c, F_CIF, 3)
w0, w1 = 2 * math.pi * F_BIF, 2 * math.pi * F_CIF


def y_branch(w, c2):
    return 1j * w * c2 / (1 + 1j * w * c2 * R2_TERM)


dg = (yi1 - yc1).real - (yi0 - yc0).real
c2_lo, c2_hi = 0.0, 10e-12
if dg <= 0:
    c2_term = 0.0
else:
    for _ in range(60):       # bisection: the branch's conductance rise from 100 MHz to 1 GHz
        c2_term = (c2_lo + c2_hi) / 2
        if (y_branch(w1, c2_term) - y_branch(w0, c2_term)).real < dg:
            c2_lo = c2_term
        else:
            c2_hi = c2_term
r1_term = 1 / ((yi0 - yc0).real - y_branch(w0, c2_term).real)
cx_term = ((yi1 - yc1).imag - y_branch(w1, c2_term).imag) / w1
if r1_term <= 0 or cx_term <= 0:
    stop(f"ifamp's input is not met by the termination "
         f"(R1 {r1_term:.4g}, Cx {cx_term:.4g}, C2 {c2_term:.4g})")


def y_term(f):
    """Differential admittance of deck B's IF termination at f."""
    w = 2 * math.pi * f
    return (at(sw_c, f, 3) + 1 / r1_term + 1j * w * cx_term + y_branch(w, c2_term)) / 2


# ---- B: rfbuf and the pumped ring, at 77.5 and 78 GHz
P_SMALL, P_LARGE = -40.0, -20.0            # source-referred, dBm available
I_PR = 2e-6                                # probe into the IF port: the ring's IF impedance
F_PR = 1.5e9                               # the probe's frequency: three periods of the 2 ns window
e0, e1 = emf(P_SMALL), emf(P_LARGE)
b = simulate("b_ring", f"""
VAR RAIL_LO RAIL_LOM 0
VAV VDD VDD_LO 0
{bench.ring_lo(F_LO, "RAIL_LOM", "VDD_LO", end_vbce=False)}
* IF port: ifamp's input at 500 MHz and 1 GHz (its 0.45 pF caps above; R1, Cx, R2 + C2 a
* side), a 1.5 GHz probe
RTA IFA_I VCM {r1_term:.6g}
RTB IFB_I VCM {r1_term:.6g}
CTA IFA_I 0 {cx_term:.6g}
CTB IFB_I 0 {cx_term:.6g}
R2A IFA_I T2A {R2_TERM}
C2A T2A 0 {c2_term:.6g}
R2B IFB_I T2B {R2_TERM}
C2B T2B 0 {c2_term:.6g}
IPR IFB_I IFA_I dc 0 sin(0 {I_PR} {F_PR} 0 0 0)
* rfbuf from a 100 ohm differential source: 77.5 GHz small until 4 ns; 78 GHz small, then
* large from 4 ns (EMF amplitudes, differential)
VE1 E1 0 pwl(0 {e0:.6g} 4n {e0:.6g} 4.05n 0)
VE2 E2 0 pwl(0 {e0:.6g} 4n {e0:.6g} 4.05n {e1:.6g})
BSP SP 0 V = 0.5*(v(E1)*sin({2 * math.pi * F_BRF}*time) + v(E2)*sin({2 * math.pi * F_CMP}*time))
BSN SN 0 V = -0.5*(v(E1)*sin({2 * math.pi * F_BRF}*time) + v(E2)*sin({2 * math.pi * F_CMP}*time))
RSP SP RFP 50
RSN SN RFN 50
XRF RFP_R RFN_R RFA_R RFB_R VBCE VBCB VCM RAIL_RF 0 rfbuf
{routes("XW_RFP", "XW_RFN", "XW_RFA", "XW_RFB", "XLK_RFA", "XLK_RFB")}
* gminfactor 3 as in the chain fixture: with the default, KLU's operating point failed at tt and
* the deck ran again on the sparse solver (130 s against 101 s on KLU; doc/failures.md)
.options {OPTIONS_77G} klu gminfactor=3
.save v(IFA_I) v(IFB_I) v(RFA) v(RFB) i(VAR) i(VAV)
.control
tran {STEP_77G:g} 5.25n 2n {STEP_77G:g}
meas tran ilo avg i(VAR) from=2n to=4n
meas tran ilov avg i(VAV) from=2n to=4n
echo "irail_lo = $&ilo"
echo "ivdd_lo = $&ilov"
linearize v(IFA_I) v(IFB_I) v(RFA) v(RFB)
let vif = v(IFA_I) - v(IFB_I)
let vrf = v(RFA) - v(RFB)
wrdata b_window.txt vif vrf
.endc
""", sparse_retry=True)
irail_lo, ivdd_lo = need(b, "irail_lo", "ivdd_lo")
wb = bench.window("b_window.txt", 2, int(0.9 * 3.25e-9 / STEP_77G))


def phasor(c, f):
    """a cos + b sin is the phasor a - jb."""
    return complex(c[f][0], -c[f][1])


win = [r for r in wb if 2e-9 - 1e-14 <= r[0] <= 4e-9 + 1e-14]
tw = [r[0] for r in win]
cif = fit(tw, [r[1] for r in win], [0.0, "ramp", F_BIF, F_CIF, F_PR, 2 * F_CIF])
crf = fit(tw, [r[2] for r in win], [F_BRF, F_CMP, 2 * F_LO - F_BRF, F_IMG, F_LO])
win = [r for r in wb if 4.25e-9 - 1e-14 <= r[0] <= 5.25e-9 + 1e-14]
tw = [r[0] for r in win]
cif_l = fit(tw, [r[1] for r in win], [0.0, "ramp", F_CIF, 2 * F_CIF, 3 * F_CIF])
crf_l = fit(tw, [r[2] for r in win], [F_CMP, F_IMG, F_LO])
vin0, vin1, vin1_l = phasor(cif, F_BIF), phasor(cif, F_CIF), phasor(cif_l, F_CIF)
vr0, vr1, vr1_l = phasor(crf, F_BRF), phasor(crf, F_CMP), phasor(crf_l, F_CMP)
# the ring's IF impedance at 1.5 GHz, the termination taken out; the probe is a sine: V = |Z| I
# sin(wt + phi): its sin part is Re Z, its cos part Im Z
z_pr = complex(cif[F_PR][1], cif[F_PR][0]) / I_PR
z0 = 1 / (1 / z_pr - y_term(F_PR))
K_OPEN = 0.05                # the ring's conversion into ifamp's input under which it does not conduct
if z0.real <= 0:
    # a ring that does not conduct (planted fault replica_source) leaves its IF port open, and
    # the probe reads the termination alone; a ring that converts must give a passive port
    if abs(vin0) / abs(vr0) >= K_OPEN:
        stop(f"the ring's IF impedance at 1.5 GHz is not positive ({z0:.4g}; probe {z_pr:.4g}) "
             f"while the ring converts (K {abs(vin0) / abs(vr0):.3f} at 500 MHz)")
    print(f"note: the ring's IF impedance at 1.5 GHz is not positive ({z0:.4g}; probe {z_pr:.4g}) "
          f"and the ring does not convert (K {abs(vin0) / abs(vr0):.2g} at 500 MHz, under {K_OPEN}): "
          f"taken as an open port, 1 Mohm")
    z0 = complex(1e6, 0)
# the source resistance of the ifamp decks (noise, compression, offset): Re Z0 within 50 ohm to
# 5 kohm (a ring that does not conduct leaves ifamp its own 2 kohm bias resistors)
r_src_if = min(max(z0.real, 50.0), 5000.0)
# the ring's conversion into ifamp's input at 100 MHz and 1 GHz, as simulated
v0 = vin0 * (1 + z0 * y_term(F_BIF))              # the ring's IF Thevenin EMF at 500 MHz
k0 = abs(vin0) / abs(vr0)
k1 = abs(vin1) / abs(vr1)
k1_l = abs(vin1_l) / abs(vr1_l)
# rfbuf into the ring, per volt of source EMF (at 78 GHz it is 2 dB under 77.1 GHz at tt: the
# ring's input follows its IF load)
a0, a1 = abs(vr0) / e0, abs(vr1) / e0
# the ring's RF input at 77.5 GHz from rfbuf's Thevenin equivalent (deck A): the EMF E sin(wt)
# is the phasor -jE
voc_b, zo_b = at(sw_voc, F_BRF, 1), at(sw_zo, F_BRF, 1)
y_ring = (voc_b * -1j * e0 - vr0) / (zo_b * vr0)
if y_ring.real <= 0:
    print(f"note: the ring's RF input conductance is not positive (Y = {y_ring:.4g}): taken as 1 uS")
    y_ring = complex(1e-6, y_ring.imag)
r_ring, c_ring = 1 / y_ring.real, y_ring.imag / (2 * math.pi * F_BRF)


def a_rf(f):
    """Ring input voltage per volt of source EMF at f: rfbuf's Voc into the ring's R || C of 77.2
    GHz (the shape of rfbuf's tank about the LO)."""
    zr = 1 / (1 / r_ring + 2j * math.pi * f * c_ring)
    return at(sw_voc, f, 1) * zr / (at(sw_zo, f, 1) + zr)


# ---- A2: rfbuf's compression at 77.1 GHz into the ring's R || C
A2_LEVELS = [-40.0, -20.0, -14.0]
A2_T = 0.75e-9                              # each level; read over its last 0.4 ns
pw = []
for k, p in enumerate(A2_LEVELS):
    v = emf(p) / 2
    pw += [f"{k * A2_T + (0.02e-9 if k else 0):.6g} {v:.6g}", f"{(k + 1) * A2_T:.6g} {v:.6g}"]
a2 = simulate("a2_rfbuf_tran", f"""
RITL ITL 0 1k
RITI ITI 0 1k
VENV ENV 0 pwl({" ".join(pw)})
BSP SP 0 V = v(ENV)*sin({2 * math.pi * F_RF}*time)
BSN SN 0 V = -v(ENV)*sin({2 * math.pi * F_RF}*time)
RSP SP RFP 50
RSN SN RFN 50
XRF RFP_R RFN_R RFA_R RFB_R VBCE VBCB VCM RAIL_RF 0 rfbuf
{routes("XW_RFP", "XW_RFN", "XW_RFA", "XW_RFB", "XLK_RFA", "XLK_RFB")}
RRING RFA RFB {r_ring:.6g}
CRING RFA RFB {c_ring:.6g}
.options {OPTIONS_77G}
.save v(RFA) v(RFB)
.control
tran {STEP_77G:g} {len(A2_LEVELS) * A2_T:.6g} 0 {STEP_77G:g}
linearize v(RFA) v(RFB)
let vrf = v(RFA) - v(RFB)
wrdata a2_window.txt vrf
.endc
""")
wa2 = bench.window("a2_window.txt", 1, int(0.9 * len(A2_LEVELS) * A2_T / STEP_77G))
rf_gain = []
for k, p in enumerate(A2_LEVELS):
    win = [r for r in wa2 if (k + 1) * A2_T - 0.4e-9 <= r[0] <= (k + 1) * A2_T]
    cf = fit([r[0] for r in win], [r[1] for r in win], [0.0, F_RF, 2 * F_RF, 3 * F_RF])
    rf_gain.append(abs(complex(*cf[F_RF])) / emf(p))

# ---- C2: ifamp from the ring's Re(Z0): .noise at 100 MHz, compression at 200 MHz
C2_LEVELS = [0.01, 0.08, 0.12, 0.16, 0.20, 0.25]   # source EMF, V peak differential
F_C2 = 200e6
pw = []
for k, v in enumerate(C2_LEVELS):
    pw += [f"{k * 6e-9 + (0.1e-9 if k else 0):.4g} {v:.6g}", f"{(k + 1) * 6e-9:.4g} {v:.6g}"]
c2 = simulate("c2_ifamp", IFAMP + f"""
VENV ENV 0 pwl({" ".join(pw)})
BS S2 0 V = v(ENV)*sin({2 * math.pi * F_C2}*time)
VS S S2 dc 0 ac 1
ERP SP VCM S 0 0.5
ERN SN VCM S 0 -0.5
RSP SP IFA_I {r_src_if / 2:.6g}
RSN SN IFB_I {r_src_if / 2:.6g}
.options method=gear reltol=1e-4
.control
noise v(IFP,IFN) VS lin 1 {F_IF} {F_IF}
let inoise2 = inoise_spectrum^2
echo "inoise2 = $&inoise2"
tran 20p {6 * len(C2_LEVELS)}n 0 20p
linearize v(IFP) v(IFN)
let vout = v(IFP) - v(IFN)
wrdata c2_window.txt vout
.endc
""")
(in2_c,) = need(c2, "inoise2")
f3 = bench.term(noise_factor, in2_c, r_src_if, bench.t_sim)
wc2 = bench.window("c2_window.txt", 1, 1700)
if_out = []
for k, v in enumerate(C2_LEVELS):
    win = [r for r in wc2 if k * 6e-9 + 1e-9 <= r[0] <= (k + 1) * 6e-9]
    cf = fit([r[0] for r in win], [r[1] for r in win], [0.0, F_C2, 2 * F_C2, 3 * F_C2])
    if_out.append(abs(complex(*cf[F_C2])))

# ---- D: ifamp offset over 20 mismatch copies at this corner
N_OFF = 20
mm_header = re.sub(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(_mismatch)?\s*$",
                   r"\1_mismatch", bench.header, flags=re.M)
if mm_header.count("_mismatch") != 5:
    stop("the header's MOS, RES, CAP and HBT sections were not all found for the mismatch run")
copies = [IFAMP.replace("XIF IFA_I", "VITI ITI ITI0 0\nXIF IFA_I").replace(
    "VCM ITI CLAMPH", "VCM ITI0 CLAMPH").replace("RL IFP IFN", "RL0 IFP IFN"),
          f"RSA0 VCM IFA_I {r_src_if / 2:.6g}", f"RSB0 VCM IFB_I {r_src_if / 2:.6g}"]
for k in range(1, N_OFF):
    copies.append(f"""ER{k} R{k} 0 RAIL_IFM 0 1
EV{k} V{k} 0 VCM 0 1
FI{k} 0 I{k} VITI 1
XIF{k} A{k} B{k} P{k} N{k} V{k} I{k} 0 R{k} 0 ifamp
RSA{k} V{k} A{k} {r_src_if / 2:.6g}
RSB{k} V{k} B{k} {r_src_if / 2:.6g}
RL{k} P{k} N{k} {R_LOAD}""")
prints = ["let o0 = v(IFP) - v(IFN)", 'echo "off0 = $&o0"'] + [
    x for k in range(1, N_OFF) for x in (f"let o{k} = v(P{k}) - v(N{k})", f'echo "off{k} = $&o{k}"')]
# KLU: 6-11 s against 10-47 s on the sparse solver for the same offsets to the last digit
# (decks of the CI run of 2026-12-21 09:11-09:37 UTC rerun by hand at the five corners)
d = simulate("d_offset", ".options klu\n" + "\n".join(copies) + "\n.control\nop\n" + "\n".join(prints)
             + "\n.endc\n", header=mm_header, sparse_retry=True)
offs = need(d, *[f"off{k}" for k in range(N_OFF)])
mean_off = sum(offs) / N_OFF
sigma_off = math.sqrt(sum((x - mean_off) ** 2 for x in offs) / (N_OFF - 1))

# ---- RF envelope: one complex pole through |A_rf| over LO +- 3 GHz:
# 1/|H|^2 = (1 + ((D - delta)/B)^2)/h^2 = q0 + q1 D + q2 D^2
pts = [(f - F_LO, abs(a_rf(f))) for f in [F_LO + k * 0.25e9 for k in range(-12, 13)]]
s = [[0.0] * 4 for _ in range(3)]
for dlt, h in pts:
    row = [1.0, dlt, dlt * dlt]
    for i in range(3):
        for j in range(3):
            s[i][j] += row[i] * row[j]
        s[i][3] += row[i] / h ** 2
for col in range(3):
    piv = s[col][col]
    for r_ in range(3):
        if r_ != col:
            m = s[r_][col] / piv
            s[r_] = [x - m * y for x, y in zip(s[r_], s[col])]
q0, q1, q2 = (s[i][3] / s[i][i] for i in range(3))
if q2 <= 0:
    stop("the RF response about the LO has no peak to fit a pole to")
rf_delta = -q1 / (2 * q2)
rf_peak2 = 1 / (q0 - q1 * q1 / (4 * q2))
rf_bw = 1 / math.sqrt(q2 * rf_peak2)

# ---- the cascade: rfbuf into the ring (deck B), the ring into ifamp's input (B), ifamp (C)
gv0 = a0 * k0 * abs(at(sw_c, F_BIF, 1))          # IF diff peak per volt of EMF, LO + 500 MHz
gv1 = a1 * k1 * abs(at(sw_c, F_CIF, 1))          # the same at LO + 1 GHz
# the IF pole takes what the RF pole (rfbuf's tank) leaves of the fall from 500 MHz to 1 GHz:
# r^2 = (1 + (f0/fp)^2) / (1 + (f1/fp)^2)
h_rf = lambda d: 1 / math.sqrt(1 + ((d - rf_delta) / rf_bw) ** 2)
r2 = (gv1 / gv0 * h_rf(F_BIF) / h_rf(F_CIF)) ** 2
inv_fp2 = (1 - r2) / (r2 * F_CIF ** 2 - F_BIF ** 2)
if_fp = 1 / math.sqrt(inv_fp2) if inv_fp2 > 0 else 1e15     # 1e15: no roll-off left
h_if = lambda f: 1 / math.sqrt(1 + (f / if_fp) ** 2)
# the gain condition, LO + 100 MHz, through both poles from the 500 MHz point
gain_db = 20 * math.log10(2 * gv0 * h_rf(F_IF) / h_rf(F_BIF) * h_if(F_IF) / h_if(F_BIF))
# rfbuf: its gain against the source EMF; the ring: against its input referred to the source
# EMF; ifamp: against its linear output
rf_ip3, rf_p1 = compression([emf(p) for p in A2_LEVELS], rf_gain)
ring_ip3, ring_p1 = compression([emf(P_SMALL), abs(vr1_l) / a1], [k1, k1_l])
g_c2 = if_out[0] / C2_LEVELS[0]
if_lin = [g_c2 * v for v in C2_LEVELS]
if_ip3, if_p1 = compression(if_lin, [o / x for o, x in zip(if_out, if_lin)])

# noise: Friis as the noise bench; the ring at its available loss at 77.5 GHz / 500 MHz, a
# passive at the corner's temperature (review W4)
p_av_rf = bench.term(available_power, abs(at(sw_voc, F_BRF, 1)), at(sw_zo, F_BRF, 1).real)
p_av_if = bench.term(available_power, abs(v0) / emf(P_SMALL), z0.real)
loss = p_av_rf / p_av_if
f_dsb = bench.term(dsb_cascade, f1, g1, loss, f3, bench.t_sim)
nf_db = 10 * math.log10(f_dsb)

# offset at the IF pins: the nominal ifamp (deck C) and the ring's DC at ifamp's input (deck B:
# self-mixing of the LO, the extracted core's imbalance) through ifamp's gain at 10 MHz as the
# mean; the spread of the ifamp copies (deck D) as sigma
ring_dc = cif[0.0][0]
offset_v = if_dc0 + ring_dc * abs(at(sw_c, 10e6, 1))

# power: biasgen and rfbuf (deck A), lobuf (deck B), ifamp's rail (deck C)
idd_on = idd_a + irail_lo + ivdd_lo + irail_if
ibias = idd_a - irail_rf

# ---- P: biasgen alone, wake and power-down; rails loaded by the blocks' currents
vdd = float(os.environ["SIGNOFF_VDD"])
simulate("p_biasgen", f"""
RITL ITL 0 1k
RITI ITI 0 1k
RVBCE VBCE 0 1k
RLRF RAIL_RF 0 {vrail_rf / irail_rf:.6g}
RLLO RAIL_LO 0 {vrail_rf / irail_lo:.6g}
RLIF RAIL_IF 0 {vrail_if / irail_if:.6g}
VEN EN 0 pwl(0 0 20n 0 20.2n {vdd} 300n {vdd} 300.2n 0)
.options method=gear reltol=1e-4
.control
tran 0.05n 350n 0 0.2n
linearize v(RAIL_IF) i(VDD)
let idd = -i(VDD)
wrdata p_window.txt v(RAIL_IF) idd
.endc
""", bias=BIAS.replace("XBG IREF VDD ", "XBG IREF EN "))
wp = bench.window("p_window.txt", 2, 6000)
ipd = sum(r[2] for r in wp if 10e-9 <= r[0] <= 20e-9) / sum(1 for r in wp if 10e-9 <= r[0] <= 20e-9)
v_on = [r[1] for r in wp if 280e-9 <= r[0] <= 295e-9]
v_on = sum(v_on) / len(v_on)


def cross(level, t_from, rising):
    """First time after t_from at which RAIL_IF crosses level, linear between samples."""
    for p, q in zip(wp, wp[1:]):
        if p[0] >= t_from and ((p[1] < level <= q[1]) if rising else (p[1] > level >= q[1])):
            return p[0] + (q[0] - p[0]) * (level - p[1]) / (q[1] - p[1])
    stop(f"RAIL_IF never crossed {level:.3f} V after {t_from * 1e9:.0f} ns in deck P")


t10, t90 = cross(0.1 * v_on, 20e-9, True), cross(0.9 * v_on, 20e-9, True)
f90, f10 = cross(0.9 * v_on, 300e-9, False), cross(0.1 * v_on, 300e-9, False)
bias_tau = (t90 - t10) / math.log(9)
bias_delay = t10 - 20.1e-9 - bias_tau * math.log(10 / 9)
bias_off_tau = (f10 - f90) / math.log(9)

# ---- the parameter file
params = {
    "gain_db": gain_db,
    "rf_delta_hz": rf_delta, "rf_bw_hz": rf_bw, "if_fp_hz": if_fp,
    "rf_iip3_dbm": 10 * math.log10(rf_ip3 ** 2 / 800 / 1e-3) if rf_ip3 else 99.0,
    "rf_ip1db_dbm": 10 * math.log10(rf_p1 ** 2 / 800 / 1e-3) if rf_p1 else 99.0,
    "ring_iip3_dbm": 10 * math.log10(ring_ip3 ** 2 / 800 / 1e-3) if ring_ip3 else 99.0,
    "ring_ip1db_dbm": 10 * math.log10(ring_p1 ** 2 / 800 / 1e-3) if ring_p1 else 99.0,
    "if_oip3_dbm": dbm(if_ip3, R_LOAD) if if_ip3 else 99.0,
    "if_op1db_dbm": dbm(if_p1, R_LOAD) if if_p1 else 99.0,
    "nf_dsb_db": nf_db, "if_bw_hz": IF_BW,
    "offset_v": offset_v, "offset_sigma_v": sigma_off,
    "idd_on_a": idd_on, "idd_bias_a": ibias, "idd_pd_a": ipd,
    "ifcm_on_v": ifcm, "bias_delay_s": bias_delay, "bias_tau_s": bias_tau, "bias_off_tau_s": bias_off_tau,
}
pfile = run_dir / "vicringmix_model.params"
pfile.write_text(f"# vicringmix_model parameters: the model bench's fit at {os.environ['SIGNOFF_CORNER']}, "
                 f"{time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC\n"
                 + "".join(f"{k} = {v:.6g}\n" for k, v in params.items()))

# ---- Icarus: the model with seq.sv, one tone, the comparison tone, two tones
vvp = run_dir / "model_tb.vvp"
done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "model_tb",
                       f"-DMODEL_PARAMS=\"{pfile}\"", "rtl/seq.sv", "model/vicringmix_model.sv",
                       "model/model_tb.sv"], capture_output=True, text=True)
if done.returncode != 0:
    stop(f"iverilog failed: {done.stderr.strip()[:400]}")


def model_run(name, *args):
    done = subprocess.run(["vvp", "-n", str(vvp)] + list(args), capture_output=True, text=True,
                          cwd=run_dir)
    log = done.stdout + done.stderr
    (run_dir / f"icarus_{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", log):
        stop(f"the model run {name} failed: {log.strip()[-400:]}")
    return bench.term(read_values, log)


m1 = model_run("tone", f"+f1={F_IF:.6g}", "+p1=-40", "+window=200")
m2 = model_run("cmp", f"+f1={F_CIF:.6g}", "+p1=-40", "+window=200")
m3 = model_run("twotone", f"+f1={F_IF:.6g}", "+p1=-36", f"+f2={F_IF + 20e6:.6g}", "+p2=-36", "+window=500")
(a1,) = need(m1, "a_f1")
(a_cmp,) = need(m2, "a_f1")
t_a1, t_a2, t_im_lo, t_im_hi, t_quiet = need(m3, "a_f1", "a_f2", "a_im3lo", "a_im3hi", "a_quiet")
if (t_im_lo + t_im_hi) / 2 < 10 * t_quiet:
    print(f"note: the two-tone products stand less than 20 dB over the noise in their bin")
# the rows' figures (blocks.py: tone_gain_db, oip3_dbm, gain_error_db)
model_gain = bench.term(tone_gain_db, a1, -40)
model_cmp = bench.term(tone_gain_db, a_cmp, -40)
oip3 = bench.term(oip3_dbm, t_a1, t_a2, t_im_lo, t_im_hi, R_LOAD)

# ---- E: the whole chain at the comparison point (78 GHz, -40 dBm)
chain = bench.term(chain_fixture)
vrf = emf(-40) / 2
e = simulate("e_chain", f"""
{chain}
.options klu
VRFP RFPS 0 sin(0 {vrf:.6g} {F_CMP} 0 0 0)
VRFN RFNS 0 sin(0 {vrf:.6g} {F_CMP} 0 0 180)
RRFP RFPS RFP 50
RRFN RFNS RFN 50
.save v(IFP) v(IFN)
.control
tran {STEP_77G:g} 2n 1n {STEP_77G:g}
linearize v(IFP) v(IFN)
let vd = v(IFP) - v(IFN)
wrdata e_window.txt vd
.endc
""", bias="", sparse_retry=True)
we = bench.window("e_window.txt", 1, int(0.9 * 1e-9 / STEP_77G))
ce = fit([r[0] for r in we], [r[1] for r in we], [0.0, "ramp", F_CIF, 2 * F_CIF, 3 * F_CIF])
chain_gain = bench.term(tone_gain_db, abs(complex(*ce[F_CIF])), -40)
gain_error = bench.term(gain_error_db, model_cmp, chain_gain)     # signed: model - transistors

# ---- figures
print(f"blocks: rfbuf Zout {zo_c.real:.1f}{zo_c.imag:+.1f}j ohm at 78 GHz; ring R_in {r_ring:.0f} ohm || "
      f"{c_ring * 1e15:.1f} fF at 77.5 GHz, IF impedance {z0.real:.0f}{z0.imag:+.0f}j ohm, K {k0:.4f} at 500 MHz, {k1:.4f} at 1 GHz "
      f"(IF termination a side: the cap, {r1_term:.0f} ohm, {cx_term * 1e15:.0f} fF, {R2_TERM:.0f} ohm + {c2_term * 1e15:.0f} fF); IF pole {if_fp / 1e9:.3g} GHz; "
      f"RF pole {rf_delta / 1e9:+.2f} GHz, {rf_bw / 1e9:.2f} GHz wide")
print(f"compression (gain against the first level): rfbuf {[round(g / rf_gain[0], 4) for g in rf_gain]}, "
      f"ring {round(k1_l / k1, 4)}, ifamp {[round(o / x, 4) for o, x in zip(if_out, if_lin)]}")
print(f"blocks at LO + 500 MHz: {20 * math.log10(2 * gv0):.3f} dB, at LO + 1 GHz: {20 * math.log10(2 * gv1):.3f} dB")
print(f"transistors at LO + 1 GHz: {chain_gain:.3f} dB; model there: {model_cmp:.3f} dB; fit at LO + 100 MHz: "
      f"{gain_db:.3f} dB")
print(f"offsets of the 20 ifamp copies, mV: {' '.join(f'{x * 1e3:.2f}' for x in offs)}")
for k, v in params.items():
    print(f"param {k} = {v:.6g}")
print(f"chain_gain_db = {chain_gain:.4f}")
print(f"model_cmp_gain_db = {model_cmp:.4f}")
print(f"gain_error_db = {abs(gain_error):.4f}")
print(f"model_gain_db = {model_gain:.4f}")
print(f"oip3_dbm = {oip3:.3f}")
print(f"nf_dsb_db = {nf_db:.3f}")
print(f"offset_mv = {offset_v * 1e3:.3f}")
print(f"offset_sigma_mv = {sigma_off * 1e3:.3f}")
print(f"supply_mw = {idd_on * float(os.environ['SIGNOFF_VDD']) * 1e3:.2f}")
print(f"pd_current_ua = {ipd * 1e6:.3f}")
print(f"bench_seconds = {time.time() - t_start:.0f}")
