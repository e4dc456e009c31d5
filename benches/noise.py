#!/usr/bin/env python3
"""vicringmix noise: DSB noise figure estimate at 100 MHz IF, as a Friis cascade (review R4).

Three small ngspice decks at the corner signoff names, each built from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the kit's models and the project's leaf cells):

  A  rfbuf with biasgen, .ac and .noise at 77 GHz, output open at RFA/RFB:
       F1  noise factor from a 100 ohm differential source (IEEE: source at 290 K)
       G1  available gain, |Voc|^2 / (4 Re Zout) over |Vs|^2 / (4 * 100 ohm)
       Isc = Voc / Zout, the Norton equivalent that drives the ring in B
  B  the pumped ring (core, lobuf, biasgen, LO 0 dBm) in one transient, 3 ns settle and a
     10 ns window: driven at 77.1 GHz by rfbuf's Norton equivalent, IF port open, Voc_IF at
     100 MHz; a 10 uA probe at 200 MHz into the IF port gives Z_IF = V / I
       L = P_av,RF / P_av,IF = (|Voc,RF|^2 / (8 Re Zout)) / (|Voc_IF|^2 / (8 Re Z_IF))
  C  ifamp with biasgen, .noise at 100 MHz from a source of Re(Z_IF), into its load:
       F3  noise factor (source at 290 K)

  F = F1 + (L/2 - 1)/G1 + (F3 - 1) * L/(2 G1)      (DSB: both sidebands fold onto the IF)

Prints F1, G1, L and F3 in dB and nf_dsb_db. Exits non-zero if any deck fails or a term is
missing; nothing is estimated when a simulation does not answer.
"""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

K = 1.380649e-23
T0 = 290.0
F_RF, F_LO, F_IF = 77.1e9, 77.0e9, 100e6

run_dir = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
netlist = os.environ["SIGNOFF_NETLIST"]
t_sim = float(os.environ["SIGNOFF_TEMP"]) + 273.15

# Supplies, reference and the bias generator, shared by the three decks. Blocks that a deck
# leaves out have their bias pins ended in 1 kohm stand-ins (a 100 uA source makes 0.1 V).
BIAS = """
.options rshunt=1e12
VDD VDD 0 {vdd}
BIREF VDD IREF I = 50u*tanh((V(VDD)-V(IREF))/0.2)
XBG IREF VDD ITL ITI VBCE VBCB VCM VG RAIL_RF RAIL_LO RAIL_IF VDD 0 biasgen
"""


def simulate(name, body):
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"noise bench, deck {name}\n{header}\n.include {netlist}\n{BIAS}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run_dir / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", l)]
    if done.returncode != 0 or bad:
        sys.exit(f"noise: deck {name} failed (exit {done.returncode}): {bad[:3]}")
    values = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M))
    return {k: float(v) for k, v in values.items()}


def need(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        sys.exit(f"noise: missing {missing} in a deck's output")
    return [values[n] for n in names]


# ---- A: rfbuf, F1, G1 and the Norton equivalent at its output
a = simulate("a_rfbuf", f"""
RITL ITL 0 1k
RITI ITI 0 1k
VS S 0 dc 0 ac 1
ERP SP 0 S 0 0.5
ERN SN 0 S 0 -0.5
RSP SP RFP 50
RSN SN RFN 50
IINJ RFBO RFAO dc 0 ac 0
XRF RFP RFN RFAO RFBO VBCE VBCB VCM RAIL_RF 0 rfbuf
.control
ac lin 1 {F_RF} {F_RF}
let voc = v(RFAO) - v(RFBO)
let voc_re = real(voc)
let voc_im = imag(voc)
echo "voc_re = $&voc_re"
echo "voc_im = $&voc_im"
alter @VS[acmag] = 0
alter @IINJ[acmag] = 1
ac lin 1 {F_RF} {F_RF}
let zo = v(RFAO) - v(RFBO)
let zo_re = real(zo)
let zo_im = imag(zo)
echo "zo_re = $&zo_re"
echo "zo_im = $&zo_im"
alter @VS[acmag] = 1
alter @IINJ[acmag] = 0
noise v(RFAO,RFBO) VS lin 1 {F_RF} {F_RF}
let inoise2 = inoise_spectrum^2
echo "inoise2 = $&inoise2"
.endc
""")
voc_re, voc_im, zo_re, zo_im, in2_a = need(a, "voc_re", "voc_im", "zo_re", "zo_im", "inoise2")
voc = complex(voc_re, voc_im)            # per volt of differential source EMF
zout = complex(zo_re, zo_im)
if zout.real <= 0:
    sys.exit(f"noise: rfbuf output resistance is not positive ({zout})")
r_src = 100.0
f1 = 1 + (in2_a - 4 * K * t_sim * r_src) / (4 * K * T0 * r_src)
g1 = (abs(voc) ** 2 / (4 * zout.real)) / (1.0 / (4 * r_src))
isc = voc / zout                          # Norton current per volt of source EMF

# ---- B: the pumped ring driven by the Norton equivalent; Voc_IF and Z_IF
vs_emf = 2 * math.sqrt(8 * r_src * 1e-7)  # -40 dBm available: small signal
i_pk = abs(isc) * vs_emf
y = 1 / zout
w = 2 * math.pi * F_RF
shunt = f"RSH RFA RFB {1 / y.real:.6g}\n" + (f"CSH RFA RFB {y.imag / w:.6g}" if y.imag > 0
                                                   else f"LSH RFA RFB {-1 / (w * y.imag):.6g}")
vlo = 0.5 * math.sqrt(800 * 1e-3)
b = simulate("b_ring", f"""
RITI ITI 0 1k
RVBCE VBCE 0 1k
VLOP LOPS 0 sin(0 {vlo} {F_LO} 0 0 0)
VLON LONS 0 sin(0 {vlo} {F_LO} 0 0 180)
RLOP LOPS LOP 50
RLON LONS LON 50
XLO LOP LON LOBP LOBN LOCP LOCN LOE GA GB ITL RAIL_LO VDD 0 lobuf
XCORE RFA RFB IFA IFB GA GB VG LOBP LOBN LOCP LOCN LOE 0 core
* rfbuf's Norton equivalent at 77.1 GHz; DC of the RF terminals at VCM through 1 Mohm
IRF RFB RFA dc 0 sin(0 {i_pk:.6g} {F_RF} 0 0 0)
{shunt}
RDA RFA VCM 1meg
RDB RFB VCM 1meg
* IF port open: DC at VCM through 1 Mohm. A 10 uA probe at 2 x 100 MHz reads Z_IF in the same
* run: over the 10 ns window the 100 MHz and 200 MHz parts are orthogonal.
RDIA IFA VCM 1meg
RDIB IFB VCM 1meg
IIF IFB IFA dc 0 sin(0 10u {2 * F_IF} 0 0 0)
.options method=gear reltol=1e-3 trtol=50 rshunt=1e12
.save v(IFA) v(IFB)
.control
tran 0.5p 13n 3n 0.5p
linearize v(IFA) v(IFB)
let vd = v(IFA) - v(IFB)
let w1 = 2*pi*{F_IF}
let w2 = 2*pi*{2 * F_IF}
let voc_if_re = 2*mean(vd*cos(w1*time))
let voc_if_im = 2*mean(vd*sin(w1*time))
let zif_a = 2*mean(vd*cos(w2*time))/10u
let zif_b = 2*mean(vd*sin(w2*time))/10u
echo "voc_if_re = $&voc_if_re"
echo "voc_if_im = $&voc_if_im"
echo "zif_a = $&zif_a"
echo "zif_b = $&zif_b"
.endc
""")
vr, vi, za, zb = need(b, "voc_if_re", "voc_if_im", "zif_a", "zif_b")
voc_if = abs(complex(vr, vi))
# the probe is a sine: V = |Z| I sin(wt + phi): its sin part is Re Z, its cos part Im Z
z_if = complex(zb, za)
if z_if.real <= 0 or voc_if <= 0:
    sys.exit(f"noise: ring IF port gave Z_IF = {z_if}, Voc_IF = {voc_if}")
p_av_rf = (abs(voc) * vs_emf) ** 2 / (8 * zout.real)
p_av_if = voc_if ** 2 / (8 * z_if.real)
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
f3 = 1 + (in2_c - 4 * K * t_sim * r_if) / (4 * K * T0 * r_if)

f = f1 + (loss / 2 - 1) / g1 + (f3 - 1) * loss / (2 * g1)
db = lambda x: 10 * math.log10(x)
print(f"rfbuf: Zout = {zout.real:.1f}{zout.imag:+.1f}j ohm diff; ring: Z_IF = {z_if.real:.1f}{z_if.imag:+.1f}j ohm diff")
print(f"f1_db = {db(f1):.3f}")
print(f"g1_db = {db(g1):.3f}")
print(f"l_db = {db(loss):.3f}")
print(f"f3_db = {db(f3):.3f}")
print(f"nf_dsb_db = {db(f):.3f}")
