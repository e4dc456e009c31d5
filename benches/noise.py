#!/usr/bin/env python3
"""vicringmix noise: DSB noise figure estimate at 100 MHz IF, as a Friis cascade (review R4).

Three small ngspice decks at the corner signoff names, each built from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the kit's models and the project's leaf cells):

  The estimated routes of the floor plan come from the analog top (cells/vicringmix.sp): each
  deck takes the top's own route instances (XW_*, and the core's own XLK_* with their further
  segments XLK_*_2, _3) on the nets it simulates, so rfbuf is seen at the core's RF pins and the
  ring is driven through its LO routes; the core's wiring capacitance is the extracted core's.

  A  rfbuf with biasgen and its routes, .ac and .noise at 77 GHz, output open at the core's RF
     pins RFA/RFB (the devices' side of the core's own routes):
       F1  noise factor from a 100 ohm differential source (IEEE: source at 290 K)
       G1  available gain, |Voc|^2 / (4 Re Zout) over |Vs|^2 / (4 * 100 ohm)
       Isc = Voc / Zout, the Norton equivalent that drives the ring in B; Zout from 50 to
       110 GHz for the tank's resonance (below)
  B  the pumped ring (core, lobuf, biasgen, their routes, LO 0 dBm) in one transient, 2 ns
     settle and a 5 ns window: driven at 77.1 GHz by rfbuf's Norton equivalent, IF port open
     at IF and held at RF by ifamp's input caps behind the IF routes, Voc_IF at 100 MHz; a
     10 uA probe at 200 MHz into the IF port gives Z_IF = V / I
       L = P_av,RF / P_av,IF = (|Voc,RF|^2 / (8 Re Zout)) / (|Voc_IF|^2 / (8 Re Z_IF))
     and the ring's RF input impedance at 77.1 GHz, Z_ring = V_RF / (I_Norton - V_RF / Zout).
     The window is half an IF period, so the tones are read by a least-squares fit of the
     window's samples (fit(), below): at the IF port DC, its drift, 100 MHz and 200 MHz; at the RF port
     the RF, its image at 76.9 GHz (the IF mixed back up) and the LO at 77 GHz. Noise-free
     tones in the fitted set are read exactly; a 13 ns run (3 ns settle, a 10 ns window whose
     tones are orthogonal) is the previous bench (doc/records.md, "Settling of the chain
     benches").
  C  ifamp with biasgen, .noise at 100 MHz from a source of Re(Z_IF), into its load:
       F3  noise factor (source at 290 K)

  F = F1 + (L/2 - 1) (T/T0)/G1 + (F3 - 1) * L/(2 G1)   (DSB: both sidebands fold onto the IF)

  The ring is a passive at the corner's temperature T (signoff's SIGNOFF_TEMP), pumped: its
  DSB loss L/2 adds (L/2 - 1) T/T0 to a noise factor, as any matched passive at T does
  (review W4; until then the term was taken at T0 at every corner).

Prints F1, G1, L and F3 in dB and nf_dsb_db; as information (no row), the ring's input as
R || C (ring_rin_ohm, ring_cin_ff, differential) and tank_f0_ghz, the frequency of the peak of
|Zout || Z_ring| at the core's RF pins, Z_ring taken as that R || C at every frequency (the
rfbuf tank tuned with the ring it drives, review V2). Exits non-zero if any deck fails or a term is
missing; nothing is estimated when a simulation does not answer.
"""
import math
import sys

from blocks import OPTIONS_77G, STEP_77G, Bench, available_gain, available_power, dsb_cascade, noise_factor

F_RF, F_LO, F_IF = 77.1e9, 77.0e9, 100e6

bench = Bench("noise")
run_dir, t_sim = bench.run_dir, bench.t_sim
simulate, routes, need, fit = bench.simulate, bench.routes, bench.need, bench.fit


# ---- A: rfbuf, F1, G1 and the Norton equivalent at its output
a = simulate("a_rfbuf", f"""
{bench.rfbuf_ac()}
.control
ac lin 1 {F_RF} {F_RF}
let voc = v(RFA) - v(RFB)
let voc_re = real(voc)
let voc_im = imag(voc)
echo "voc_re = $&voc_re"
echo "voc_im = $&voc_im"
alter @VS[acmag] = 0
alter @IINJ[acmag] = 1
ac lin 1 {F_RF} {F_RF}
let zo = v(RFA) - v(RFB)
let zo_re = real(zo)
let zo_im = imag(zo)
echo "zo_re = $&zo_re"
echo "zo_im = $&zo_im"
ac lin 121 50G 110G
let zs = v(RFA) - v(RFB)
wrdata a_zout.txt zs
{bench.rfbuf_noise(F_RF)}
.endc
""")
voc_re, voc_im, zo_re, zo_im, in2_a = need(a, "voc_re", "voc_im", "zo_re", "zo_im", "inoise2")
voc = complex(voc_re, voc_im)            # per volt of differential source EMF
zout = complex(zo_re, zo_im)
if zout.real <= 0:
    sys.exit(f"noise: rfbuf output resistance is not positive ({zout})")
r_src = 100.0
f1 = bench.term(noise_factor, in2_a, r_src, t_sim)
g1 = bench.term(available_gain, voc, zout, r_src)
isc = voc / zout                          # Norton current per volt of source EMF

# ---- B: the pumped ring driven by the Norton equivalent; Voc_IF and Z_IF
vs_emf = 2 * math.sqrt(8 * r_src * 1e-7)  # -40 dBm available: small signal
i_pk = abs(isc) * vs_emf
y = 1 / zout
w = 2 * math.pi * F_RF
shunt = f"RSH RFA RFB {1 / y.real:.6g}\n" + (f"CSH RFA RFB {y.imag / w:.6g}" if y.imag > 0
                                                   else f"LSH RFA RFB {-1 / (w * y.imag):.6g}")
b = simulate("b_ring", f"""
{bench.ring_lo(F_LO)}
* (ifamp's caps: 3.5 kohm at 100 MHz, no load at IF)
* rfbuf's Norton equivalent at 77.1 GHz; DC of the RF terminals at VCM through 1 Mohm
IRF RFB RFA dc 0 sin(0 {i_pk:.6g} {F_RF} 0 0 0)
{shunt}
RDA RFA VCM 1meg
RDB RFB VCM 1meg
* IF port open: DC at VCM through 1 Mohm. A 10 uA probe at 2 x 100 MHz reads Z_IF in the same
* run (fit() tells the 100 MHz and 200 MHz parts apart).
RDIA IFA_I VCM 1meg
RDIB IFB_I VCM 1meg
IIF IFB_I IFA_I dc 0 sin(0 10u {2 * F_IF} 0 0 0)
* gminfactor 3: smaller gmin steps to the operating point, as in benches/chain.sp (at ff, 2.375 V,
* 125 C the default steps failed; doc/failures.md, "Crossings")
.options {OPTIONS_77G} klu gminfactor=3
.save v(IFA_I) v(IFB_I) v(RFA) v(RFB)
.control
tran {STEP_77G:g} 7n 2n {STEP_77G:g}
linearize v(IFA_I) v(IFB_I) v(RFA) v(RFB)
let vif = v(IFA_I) - v(IFB_I)
let vrf = v(RFA) - v(RFB)
wrdata b_window.txt vif vrf
.endc
""", sparse_retry=True)
# 5 ns at the step: 20,000 samples
window = bench.window("b_window.txt", 2, int(0.9 * 5e-9 / STEP_77G))
t_w = [w[0] for w in window]
# IF port: DC and its drift (the open port's DC settles through 1 Mohm and 0.45 pF, 450 ns),
# 100 MHz (the IF), 200 MHz (the probe); RF port: RF, image, LO
c_if = fit(t_w, [w[1] for w in window], [0.0, "ramp", F_IF, 2 * F_IF])
c_rf = fit(t_w, [w[2] for w in window], [F_RF, 2 * F_LO - F_RF, F_LO])
vr, vi = c_if[F_IF]
za, zb = (c / 10e-6 for c in c_if[2 * F_IF])
vrf_re, vrf_im = c_rf[F_RF]
# the ring's RF input at 77.1 GHz: the Norton source I sin(wt) is the phasor -jI, the voltage
# a cos + b sin is a - jb; the shunt Y = 1/Zout takes its share
v_rf = complex(vrf_re, -vrf_im)
i_ring = -1j * i_pk - v_rf * y
if abs(i_ring) == 0 or abs(v_rf) == 0:
    sys.exit("noise: no RF voltage or current at the ring's input in deck B")
y_ring = i_ring / v_rf
if y_ring.real <= 0:
    sys.exit(f"noise: the ring's RF input resistance is not positive (Y = {y_ring})")
voc_if = abs(complex(vr, vi))
# the probe is a sine: V = |Z| I sin(wt + phi): its sin part is Re Z, its cos part Im Z
z_if = complex(zb, za)
if z_if.real <= 0 or voc_if <= 0:
    sys.exit(f"noise: ring IF port gave Z_IF = {z_if}, Voc_IF = {voc_if}")
p_av_rf = bench.term(available_power, abs(voc) * vs_emf, zout.real)
p_av_if = bench.term(available_power, voc_if, z_if.real)
loss = p_av_rf / p_av_if

# ---- C: ifamp from a source of Re(Z_IF), into its 100 ohm || 0.3 pF load
r_if = z_if.real
c = simulate("c_ifamp", f"""
RITL ITL 0 1k
RVBCE VBCE 0 1k
VS S 0 dc 0 ac 1
ERP SP VCM S 0 0.5
ERN SN VCM S 0 -0.5
RSP SP IFA {r_if / 2:.6g}
RSN SN IFB {r_if / 2:.6g}
VCL CLAMPH 0 0
XIF IFA IFB IFP IFN VCM ITI CLAMPH RAIL_IF 0 ifamp
RL IFP IFN 100
CLP IFP 0 0.3p
CLN IFN 0 0.3p
.control
noise v(IFP,IFN) VS lin 1 {F_IF} {F_IF}
let inoise2 = inoise_spectrum^2
echo "inoise2 = $&inoise2"
.endc
""")
(in2_c,) = need(c, "inoise2")
f3 = bench.term(noise_factor, in2_c, r_if, t_sim)

f = bench.term(dsb_cascade, f1, g1, loss, f3, t_sim)

# ---- the tank: peak of |Zout || Z_ring| over 50-110 GHz, Z_ring as R || C from deck B
rows = [l.split() for l in (run_dir / "a_zout.txt").read_text().splitlines() if l.strip()]
if len(rows) < 100:
    sys.exit("noise: deck A wrote no output impedance sweep")
peak_f, peak_z = None, 0.0
for r in rows:
    fr, z = float(r[0]), complex(float(r[1]), float(r[2]))
    ztot = 1 / (1 / z + y_ring.real + 1j * 2 * math.pi * fr * (y_ring.imag / w))
    if abs(ztot) > peak_z:
        peak_f, peak_z = fr, abs(ztot)
if peak_f in (float(rows[0][0]), float(rows[-1][0])):
    sys.exit(f"noise: the tank's peak lies at the edge of the sweep ({peak_f / 1e9:.1f} GHz)")
db = lambda x: 10 * math.log10(x)
print(f"rfbuf: Zout = {zout.real:.1f}{zout.imag:+.1f}j ohm diff; ring: Z_IF = {z_if.real:.1f}{z_if.imag:+.1f}j ohm diff")
print(f"ring_rin_ohm = {1 / y_ring.real:.1f}")
print(f"ring_cin_ff = {y_ring.imag / w * 1e15:.2f}")
print(f"tank_f0_ghz = {peak_f / 1e9:.2f}")
print(f"f1_db = {db(f1):.3f}")
print(f"g1_db = {db(g1):.3f}")
print(f"l_db = {db(loss):.3f}")
print(f"f3_db = {db(f3):.3f}")
print(f"nf_dsb_db = {db(f):.3f}")
