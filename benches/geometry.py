#!/usr/bin/env python3
"""vicringmix geometry sweep (make geometry): ring nMOS length, finger width and finger count.

The method is the Fig. 3 method of "NMOS Device Optimization for the Design of a W-band
Double-Balanced Resistive Mixer": a ring of four cold sg13_lv nMOS fed through ideal baluns,
gates biased just under threshold. For each geometry (L, finger width Wf, fingers per device n,
drawn as K = n/2 separate instances of ng = 2, as cells/core.sp draws the ring), at tt and 27 C:

  rep.sp   VG: the biasgen replica's rule. K instances of the geometry, diode-connected, source at
           VCM, bulk at VSS, at the replica's current per square (1 uA per 5 um / 0.13 um unit,
           0.026 uA x W/L): VG = VCM + Vgs, which is Vth(VSB = VCM) - 0.1 V.
  tab.sp   one device (K instances), source and drain at VCM, gate swept about VG in 25 mV steps:
           Cgg, Cgs + Cgd and Cgd from .ac at 1 GHz (gate driven), Ron from .ac at 10 MHz (drain
           driven); the model's own Vth and gate resistance at VG.
  ss_*.sp  the ring at -30 dBm RF: conversion loss (transducer, P_av,RF over P_IF), LO gate
           amplitude, and the LO port's admittance, from which the shunt inductor across GA-GB is
           retuned until the gate amplitude is within 0.5 % of exact resonance (at most 3 passes).
  cp_*.sp  RF power points bracketing the 1 dB drop of the conversion gain (at most 6): OP1dB.
  check_*  today's geometry at -30 dBm again with tmax 0.5 ps and with 3 ns of settling.

From these: f_c1 = 1/(2 pi (Rg + Rd||Rs)(Cgs + Cgd)) (reference eq. 2), f_c2 = 1/(2 pi Ron Cgd,off)
(eq. 6) and Rg from eq. (8) with the RF card's parameters, read from the kit's model files.

Writes build/geometry/ (one run folder a geometry, table.csv, table.md) and, for a whole sweep
with no failure, doc/geometry.png and doc/geometry.md. Exits non-zero if any simulation fails or
any figure is missing; nothing is estimated where a simulation did not answer.
Python 3.11 standard library and matplotlib.
"""
import argparse
import csv
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
PSP_SOURCE = KIT / "libs.tech/verilog-a/psp103/PSP103_module.include"

# ---- the sweep
L_UM = [0.13, 0.18, 0.25]
WF_UM = [1.0, 1.5, 2.5, 4.0]
N_FINGERS = [4, 8, 16]
TODAY = (0.13, 2.5, 8)                # cells/core.sp: 4 instances of w=5u ng=2 l=0.13u per device

# ---- operating conditions
VCM = 1.30                            # ring terminals (ifamp's input bias)
F_LO, F_RF, F_IF = 77e9, 77.5e9, 0.5e9
R0 = 100.0                            # every port: 100 ohm differential
P_LO_DBM = 0.0
P_SS_DBM = -30.0                      # the small-signal point
I_REP_PER_SQ = 1e-6 * 0.13 / 5.0      # biasgen replica: 1 uA in each 5u/0.13u unit
TMAX = 0.25e-12                       # see doc/failures_geometry.md: 0.5 ps stopped at +8 dBm
T_SETTLE, T_WINDOW = 2e-9, 2e-9       # 2 ns = 154 LO, 155 RF and 1 IF periods
A_GUESS = 0.33                        # first guess of the LO gate amplitude, for the first tuning
TUNE_TOL = 0.1                        # |B| under this x (G + 1/R0): gate amplitude within 0.5 %
                                      # of its value at exact resonance
TUNE_PASSES = 3
CP_START, CP_STEP, CP_POINTS = 10.0, 3.0, 6
OP1DB_FLOOR = -16.0                   # selection: ring OP1dB at least this (see write_record)
CL_BAND = 0.2                         # selection: losses within this of the lowest count as equal

W_LO = 2 * math.pi * F_LO
DEVICES = {"1": ("RFA", "GA", "IFA"), "2": ("RFA", "GB", "IFB"),
           "3": ("RFB", "GA", "IFB"), "4": ("RFB", "GB", "IFA")}


class Failure(Exception):
    pass


CHECKS = {}                           # numerical checks on today's geometry (filled by sweep_one)


def vemf_side(p_dbm):
    """Peak EMF a side of a 100 ohm differential source (50 ohm a side) for P_av in dBm."""
    return 0.5 * math.sqrt(8 * R0 * 1e-3 * 10 ** (p_dbm / 10))


# ---------------------------------------------------------------- the kit's gate-resistance terms
def card_parameters():
    """Gate and series-resistance parameters of sg13_lv_nmos on the RF card (rfmode=1) at tt."""
    parm = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    start = parm.index(".model sg13g2_lv_nmos_psp_rf")
    block = parm[start:parm.index(".model", start + 10)]
    corner = (MODELS / "cornerMOSlv.lib").read_text()
    tt = corner[corner.index(".LIB mos_tt\n"):corner.index(".ENDL mos_tt")]
    names = {"rfmode": 1.0, "pre_layout": 1.0}
    for name, value in re.findall(r"\.param\s+(sg13g2_lv_nmos_\w+)\s*=\s*([-+0-9.eE]+)", tt):
        names[name] = float(value)

    def card(name, default=None):
        m = re.search(rf"\b{name}\s*=\s*('[^']*'|[-+0-9.eE]+)", block, re.I)
        if not m:
            if default is None:
                raise Failure(f"card: {name} not found in the RF card")
            return default
        return float(eval(m.group(1).strip("'"), {"__builtins__": {}}, dict(names)))

    mod = (MODELS / "sg13g2_moslv_mod.lib").read_text()
    sub = mod[mod.index(".subckt sg13_lv_nmos"):]
    sub = sub[:sub.index(".ends")]
    m = re.search(r"\bngcon\s*=\s*(\d+)", sub)
    if not m:
        raise Failure("card: ngcon not found in the sg13_lv_nmos subcircuit")
    psp = PSP_SOURCE.read_text()
    m_xgw = re.search(r"`IPRnb\(XGW\s*,\s*([-+0-9.eE]+)", psp)
    if not m_xgw:
        raise Failure("card: PSP's default XGW not found")
    p = {
        "rshg": card("rshg"), "rgo": card("rgo"), "rint": card("rint"), "rvpoly": card("rvpoly"),
        "xgw": card("xgw", float(m_xgw.group(1))), "ngcon": float(m.group(1)),
        "dlsil": card("dlsil"), "lvaro": card("lvaro"), "wvaro": card("wvaro"),
        "rsw1": card("rsw1"),
    }
    if p["dlsil"] or p["lvaro"] or p["wvaro"]:
        raise Failure(f"card: DLSIL/LVARO/WVARO not zero ({p}); eq. (8) below assumes drawn L and Wf")
    return p


def rg_eq8(card, l_um, wf_um, n):
    """Equation (8) on the card's PSP terms, for one device of n fingers in K = n/2 instances.

    PSP 103.6 (the kit's source) per finger: RSHG (Wf/(3 NGCON) + XGW)/(NGCON L)
    + (RINT + RVPOLY)/(Wf L) + NF RGO, and the fingers in parallel; so for the device
    Rg = Rcon/n + Rext/n + Rsq/(3 NGCON^2) Wf/(n L), with Rcon = 2 RGO (the card's 40 ohm
    per instance of 2 fingers), Rext = RSHG XGW/(NGCON L) + (RINT + RVPOLY)/(Wf L)
    (contact-to-channel poly and the silicide-poly interface) and Rsq = RSHG; NGCON = 2 (gate
    contacted at both ends) divides the distributed term of eq. (8) by 4."""
    l, wf = l_um * 1e-6, wf_um * 1e-6
    g = card["ngcon"]
    r_con = 2 * card["rgo"]
    r_ext = card["rshg"] * card["xgw"] / (g * l) + (card["rint"] + card["rvpoly"]) / (wf * l)
    r_dist = card["rshg"] / (3 * g * g) * wf / l
    return r_con / n + r_ext / n + r_dist / n, r_con, r_ext


# ---------------------------------------------------------------- decks and runs
def header(title):
    return (f"{title}\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n")


def instances(prefix, d, g, s, geo, count=None):
    l_um, wf_um, n = geo
    k = n // 2 if count is None else count
    return "\n".join(f"X{prefix}{i} {d} {g} {s} 0 sg13_lv_nmos w={2 * wf_um:g}u l={l_um:g}u ng=2 rfmode=1"
                     for i in range(k))


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if re.search(r"^\s*(Error|error:)|[Tt]imestep too small|aborted|singular", l)]
    if done.returncode != 0 or bad:
        raise Failure(f"{folder.name}/{name}: ngspice failed (exit {done.returncode}): {bad[:2]}")
    return log


def values(log, *names):
    found = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M))
    missing = [n for n in names if n not in found]
    if missing:
        raise Failure(f"missing {missing} in a run's output")
    return [float(found[n]) for n in names]


def replica_vg(folder, geo):
    l_um, wf_um, n = geo
    i_rep = I_REP_PER_SQ * (n * wf_um) / l_um
    log = run(folder, "rep", header(f"geometry {folder.name}: VG from the replica rule") + f"""
* K instances diode-connected, source at VCM, bulk at VSS, at the biasgen replica's current per
* square ({I_REP_PER_SQ * 1e9:.0f} nA x W/L): Vgs = Vth(VSB = VCM) - 0.1 V
VCM SR 0 {VCM}
IREP 0 GR {i_rep:.6g}
{instances("R", "GR", "GR", "SR", geo)}
.control
set num_threads=1
op
let vgs_rep = v(GR) - {VCM}
echo "vgs_rep = $&vgs_rep"
.endc
.end
""")
    return VCM + values(log, "vgs_rep")[0], i_rep


def device_table(folder, geo, vg):
    """Small-signal figures of one device against the gate voltage, drain and source at VCM."""
    steps = [round(-0.8 + 0.025 * i, 3) for i in range(65)]
    biases = " ".join(f"{vg + s:.4f}" for s in steps)
    log = run(folder, "tab", header(f"geometry {folder.name}: one device, small-signal table") + f"""
* XG: gate driven (1 GHz): Cgg from the gate current, Cgs + Cgd and Cgd from the source and
* drain currents; at 77 GHz the gate's effective capacitance behind Rg (first tuning). XD: drain driven (10 MHz), gate and source AC-grounded: Ron = 1/Re(Y).
VGG G 0 dc {vg:.4f} ac 1
VDG DG 0 dc {VCM}
VSG SG 0 dc {VCM}
{instances("G", "DG", "G", "SG", geo)}
VGD GD 0 dc {vg:.4f}
VDD DD 0 dc {VCM} ac 1
VSD SD 0 dc {VCM}
{instances("D", "DD", "GD", "SD", geo)}
.control
set num_threads=1
op
let vth0 = @n.xg0.nsg13_lv_nmos[vth]
let rg0 = @n.xg0.nsg13_lv_nmos[rg]
echo "vth_model = $&vth0"
echo "rg_instance = $&rg0"
foreach vb {biases}
  alter VGG dc = $vb
  alter VGD dc = $vb
  ac lin 1 1e9 1e9
  let om = 2*pi*1e9
  let cgg = imag(-i(VGG))/om
  let cgsd = imag(i(VDG) + i(VSG))/om
  let cgd = imag(i(VDG))/om
  echo "cap $vb $&cgg $&cgsd $&cgd"
  ac lin 1 {F_LO:g} {F_LO:g}
  let om = 2*pi*{F_LO:g}
  let cgg77 = imag(-i(VGG))/om
  echo "c77 $vb $&cgg77"
  ac lin 1 1e7 1e7
  let ron = 1/real(-i(VDD))
  echo "ron $vb $&ron"
  destroy all
end
.endc
.end
""")
    vth, rg_inst = values(log, "vth_model", "rg_instance")
    caps = {float(v): (float(a), float(b), float(c)) for v, a, b, c in
            re.findall(r"^cap (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)}
    rons = {float(v): float(r) for v, r in re.findall(r"^ron (\S+) (\S+)\s*$", log, re.M)}
    c77 = {float(v): float(c) for v, c in re.findall(r"^c77 (\S+) (\S+)\s*$", log, re.M)}
    if len(caps) != len(steps) or len(rons) != len(steps) or len(c77) != len(steps):
        raise Failure(f"{folder.name}/tab: {len(caps)} capacitance and {len(rons)} Ron rows of {len(steps)}")
    v = sorted(caps)
    return {"v": v, "cgg": [caps[x][0] for x in v], "cgsd": [caps[x][1] for x in v],
            "cgd": [caps[x][2] for x in v], "ron": [rons[x] for x in sorted(rons)],
            "cgg77": [c77[x] for x in sorted(c77)],
            "vth": vth, "rg_model": rg_inst / (geo[2] // 2)}


def interp(xs, ys, x, log_y=False):
    if not xs[0] <= x <= xs[-1]:
        raise Failure(f"interpolation at {x:.3f} V outside the table ({xs[0]:.3f}..{xs[-1]:.3f} V)")
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            t = (x - xs[i]) / (xs[i + 1] - xs[i])
            if log_y:
                return math.exp(math.log(ys[i]) + t * (math.log(ys[i + 1]) - math.log(ys[i])))
            return ys[i] + t * (ys[i + 1] - ys[i])
    raise Failure("interpolation failed")


def large_signal(tab, key, vg, amp, points=64):
    """Describing-function capacitance over v = VG + A cos(theta): (2/pi) int_0^pi C sin^2."""
    h = math.pi / points
    total = 0.0
    for i in range(points):
        th = (i + 0.5) * h
        total += interp(tab["v"], tab[key], vg + amp * math.cos(th)) * math.sin(th) ** 2
    return 2 / math.pi * total * h


def ring_tran(folder, name, geo, vg, lg, p_dbm, tmax=TMAX, settle=T_SETTLE):
    """The ring with ideal baluns: LO 0 dBm at 77 GHz, RF at 77.5 GHz, IF into 100 ohm."""
    vlo, vrf = vemf_side(P_LO_DBM), vemf_side(p_dbm)
    ring = "\n".join(instances(f"M{d}_", a, g, b, geo) for d, (a, g, b) in DEVICES.items())
    t_stop = settle + T_WINDOW
    log = run(folder, name, header(f"geometry {folder.name}: ring at {p_dbm:g} dBm RF, Lg {lg * 1e12:.2f} pH") + f"""
* Ideal baluns: each port a 100 ohm differential source or load as two antiphase halves of 50 ohm,
* centre-tapped at its DC level (LO at VG, RF and IF at VCM). Ring bulk at VSS.
VCM VCMN 0 {VCM}
VLOP LOPS 0 dc {vg:.4f} sin({vg:.4f} {vlo:.6g} {F_LO:g} 0 0 0)
VLON LONS 0 dc {vg:.4f} sin({vg:.4f} {vlo:.6g} {F_LO:g} 0 0 180)
RLOP LOPS GA 50
RLON LONS GB 50
* ideal shunt inductor across the gates, resonating their large-signal capacitance at 77 GHz
LG GA GB {lg:.6g}
VRFP RFPS 0 dc {VCM} sin({VCM} {vrf:.6g} {F_RF:g} 0 0 0)
VRFN RFNS 0 dc {VCM} sin({VCM} {vrf:.6g} {F_RF:g} 0 0 180)
RRFP RFPS RFA 50
RRFN RFNS RFB 50
RIFA IFA VCMN 50
RIFB IFB VCMN 50
{ring}
.options method=gear reltol=1e-3 trtol=50
.save v(IFA) v(IFB) v(GA) v(GB) v(RFA) v(RFB) i(VLOP) i(VLON)
.control
set num_threads=1
tran 0.5p {t_stop:.4g} {settle:.4g} {tmax:.4g}
linearize v(IFA) v(IFB) v(GA) v(GB) v(RFA) v(RFB) i(VLOP) i(VLON)
let wif = 2*pi*{F_IF:g}
let wlo = 2*pi*{F_LO:g}
let vd = v(IFA) - v(IFB)
let if_re = 2*mean(vd*cos(wif*time))
let if_im = 2*mean(vd*sin(wif*time))
let vg_d = v(GA) - v(GB)
let lo_v_re = 2*mean(vg_d*cos(wlo*time))
let lo_v_im = 2*mean(vg_d*sin(wlo*time))
let idm = (i(VLON) - i(VLOP))/2
let lo_i_re = 2*mean(idm*cos(wlo*time))
let lo_i_im = 2*mean(idm*sin(wlo*time))
let g_max = vecmax(v(GA))
let g_min = vecmin(v(GA))
let gb_max = vecmax(v(GB))
let gb_min = vecmin(v(GB))
let s1 = vecmax(abs(v(GA) - v(RFA)))
let s2 = vecmax(abs(v(GA) - v(IFA)))
let s3 = vecmax(abs(v(GB) - v(RFA)))
let s4 = vecmax(abs(v(GB) - v(IFB)))
let s5 = vecmax(abs(v(GA) - v(RFB)))
let s6 = vecmax(abs(v(GA) - v(IFB)))
let s7 = vecmax(abs(v(GB) - v(RFB)))
let s8 = vecmax(abs(v(GB) - v(IFA)))
let sv = vector(8)
let sv[0] = s1
let sv[1] = s2
let sv[2] = s3
let sv[3] = s4
let sv[4] = s5
let sv[5] = s6
let sv[6] = s7
let sv[7] = s8
let vgs_pk = vecmax(sv)
echo "if_re = $&if_re"
echo "if_im = $&if_im"
echo "lo_v_re = $&lo_v_re"
echo "lo_v_im = $&lo_v_im"
echo "lo_i_re = $&lo_i_re"
echo "lo_i_im = $&lo_i_im"
echo "g_max = $&g_max"
echo "g_min = $&g_min"
echo "gb_max = $&gb_max"
echo "gb_min = $&gb_min"
echo "vgs_pk = $&vgs_pk"
.endc
.end
""")
    (if_re, if_im, v_re, v_im, i_re, i_im, g_max, g_min, gb_max, gb_min, vgs_pk) = values(
        log, "if_re", "if_im", "lo_v_re", "lo_v_im", "lo_i_re", "lo_i_im",
        "g_max", "g_min", "gb_max", "gb_min", "vgs_pk")
    p_if = (if_re ** 2 + if_im ** 2) / (2 * R0)
    # phasors of x(t) = re cos(wt) + im sin(wt) are re - j im; Y = I / V of the LO port
    v_lo = complex(v_re, -v_im)
    y_lo = complex(i_re, -i_im) / v_lo
    return {"pout_dbm": 10 * math.log10(p_if / 1e-3), "gain_db": 10 * math.log10(p_if / 1e-3) - p_dbm,
            "amp": abs(v_lo) / 2, "y_lo": y_lo, "vpk_on": max(g_max, gb_max) - vg,
            "vpk_off": vg - min(g_min, gb_min), "vgs_pk": vgs_pk}


# ---------------------------------------------------------------- one geometry
def geo_name(geo):
    return f"L{geo[0]:.2f}_W{geo[1]:g}_n{geo[2]}"


def sweep_one(geo, out, card):
    l_um, wf_um, n = geo
    folder = out / geo_name(geo)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    t0 = time.monotonic()
    row = {"name": geo_name(geo), "L_um": l_um, "Wf_um": wf_um, "n": n, "K": n // 2,
           "W_um": n * wf_um}
    vg, i_rep = replica_vg(folder, geo)
    row.update(VG_V=vg, Irep_uA=i_rep * 1e6)
    tab = device_table(folder, geo, vg)
    row.update(Vth_model_V=tab["vth"], Rg_model_ohm=tab["rg_model"])

    # -30 dBm, with the gate inductor retuned to the measured large-signal gate capacitance
    c_gate = large_signal(tab, "cgg77", vg, A_GUESS)   # differential: a node holds two devices
    lg = 1 / (W_LO ** 2 * c_gate)
    for tune in range(1, TUNE_PASSES + 1):
        ss = ring_tran(folder, f"ss_{tune}", geo, vg, lg, P_SS_DBM)
        y = ss["y_lo"]
        if abs(y.imag) <= TUNE_TOL * (y.real + 1 / R0):
            break
        c_gate = (y.imag + 1 / (W_LO * lg)) / W_LO
        if c_gate <= 0:
            raise Failure(f"{folder.name}: LO port not capacitive after the inductor ({y})")
        lg = 1 / (W_LO ** 2 * c_gate)
    else:
        raise Failure(f"{folder.name}: LO port not tuned in {TUNE_PASSES} passes (B/G {y.imag / y.real:.3f})")
    row.update(Lg_pH=lg * 1e12, tune_passes=tune, lo_BG=y.imag / y.real, Rp_lo_ohm=1 / y.real,
               A_V=ss["amp"], Vpk_on_V=ss["vpk_on"], Vpk_off_V=ss["vpk_off"],
               Vgs_pk_ss_V=ss["vgs_pk"], CL_dB=-ss["gain_db"])
    g0 = ss["gain_db"]

    # device figures at the LO swing that this geometry gets
    rsd = card["rsw1"] * 1e-6 / (n * wf_um * 1e-6)      # Rs = Rd = RSW1 x 1 um / W
    rg, r_con, r_ext = rg_eq8(card, l_um, wf_um, n)
    if abs(rg / tab["rg_model"] - 1) > 0.01:
        raise Failure(f"{folder.name}: eq. (8) gives {rg:.3f} ohm, the model {tab['rg_model']:.3f} ohm")
    cgsd = large_signal(tab, "cgsd", vg, ss["amp"])
    ron = interp(tab["v"], tab["ron"], vg + ss["vpk_on"], log_y=True)
    coff = interp(tab["v"], tab["cgd"], vg - ss["vpk_off"])
    row.update(Rg_ohm=rg, Rcon_ohm=r_con, Rext_ohm=r_ext, Rsd_par_ohm=rsd / 2,
               Cgsd_fF=cgsd * 1e15, Cgsd_VG_fF=interp(tab["v"], tab["cgsd"], vg) * 1e15,
               Ron_ohm=ron, Coff_fF=coff * 1e15,
               fc1_GHz=1 / (2 * math.pi * (rg + rsd / 2) * cgsd) / 1e9,
               fc2_GHz=1 / (2 * math.pi * ron * coff) / 1e9)

    # compression: steps of CP_STEP from CP_START until the gain has dropped by 1 dB, then one
    # point at the interpolated input; Pin(1 dB) between the nearest points on either side
    pts = []
    p = CP_START
    refined = False
    for k in range(CP_POINTS):
        r = ring_tran(folder, f"cp_{k}", geo, vg, lg, p)
        pts.append((p, g0 - r["gain_db"], r["vgs_pk"]))
        below = [q for q in pts if q[1] < 1]
        above = [q for q in pts if q[1] >= 1]
        if below and above:
            a = max(below, key=lambda q: q[0])
            b = min(above, key=lambda q: q[0])
            if a[0] > b[0]:
                raise Failure(f"{folder.name}: gain drop not monotonic in the points run: {pts}")
            if refined:
                break
            p = a[0] + (b[0] - a[0]) * (1 - a[1]) / (b[1] - a[1])
            refined = True
        elif above:
            p -= CP_STEP
        else:
            p += CP_STEP
    if not refined:
        raise Failure(f"{folder.name}: no 1 dB drop bracketed in {CP_POINTS} points: {pts}")
    lo_pts = [q for q in pts if q[1] < 1]
    hi_pts = [q for q in pts if q[1] >= 1]
    a = max(lo_pts, key=lambda q: q[0])
    b = min(hi_pts, key=lambda q: q[0])
    p1 = a[0] + (b[0] - a[0]) * (1 - a[1]) / (b[1] - a[1])
    near = min(pts, key=lambda q: abs(q[1] - 1))
    if geo == TODAY:
        # the numerical checks of the method, on today's geometry at -30 dBm
        for key, kw in (("tmax_0p5ps", {"tmax": 0.5e-12}), ("settle_3ns", {"settle": 3e-9})):
            r = ring_tran(folder, f"check_{key}", geo, vg, lg, P_SS_DBM, **kw)
            CHECKS[key] = (-r["gain_db"]) - row["CL_dB"]
    row.update(IP1dB_dBm=p1, OP1dB_dBm=p1 + g0 - 1, cp_points=len(pts), Vgs_pk_p1_V=near[2],
               cp_trace=" ".join(f"{q[0]:.2f}:{q[1]:+.2f}" for q in pts),
               wall_s=time.monotonic() - t0)
    return row


# ---------------------------------------------------------------- record
COLUMNS = [("name", "geometry", "{}"), ("W_um", "W um", "{:g}"), ("K", "K", "{}"),
           ("VG_V", "VG V", "{:.3f}"), ("Vth_model_V", "Vth V", "{:.3f}"),
           ("Lg_pH", "Lg pH", "{:.1f}"), ("Rp_lo_ohm", "Rp,LO ohm", "{:.0f}"),
           ("A_V", "LO amp V", "{:.3f}"), ("Rg_ohm", "Rg ohm", "{:.2f}"),
           ("Cgsd_fF", "Cgs+Cgd fF", "{:.1f}"), ("Ron_ohm", "Ron ohm", "{:.1f}"),
           ("Coff_fF", "Coff fF", "{:.2f}"), ("fc1_GHz", "f_c1 GHz", "{:.0f}"),
           ("fc2_GHz", "f_c2 GHz", "{:.0f}"), ("CL_dB", "CL dB", "{:.2f}"),
           ("OP1dB_dBm", "OP1dB dBm", "{:.1f}"), ("IP1dB_dBm", "IP1dB dBm", "{:.1f}"),
           ("Vgs_pk_p1_V", "Vgs pk at P1dB V", "{:.2f}")]


def md_table(rows, mark=None):
    head = "| " + " | ".join(c[1] for c in COLUMNS) + " |\n|" + "---|" * len(COLUMNS) + "\n"
    body = ""
    for r in rows:
        cells = [c[2].format(r[c[0]]) for c in COLUMNS]
        if mark and r["name"] in mark:
            cells[0] = f"**{cells[0]}** ({mark[r['name']]})"
        body += "| " + " | ".join(cells) + " |\n"
    return head + body


def choose(rows):
    ok = [r for r in rows if r["OP1dB_dBm"] >= OP1DB_FLOOR]
    if not ok:
        raise Failure(f"no geometry reaches OP1dB >= {OP1DB_FLOOR} dBm")
    best = min(r["CL_dB"] for r in ok)
    band = [r for r in ok if r["CL_dB"] <= best + CL_BAND]
    return min(band, key=lambda r: (r["Cgsd_fF"], r["CL_dB"])), band, best


def plot(rows, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.ticker import LogLocator, ScalarFormatter
    colours = {0.13: "tab:blue", 0.18: "tab:orange", 0.25: "tab:green"}
    markers = {1.0: "o", 1.5: "s", 2.5: "^", 4.0: "D"}
    sizes = {4: 18, 8: 40, 16: 80}
    xs = [("fc1_GHz", "f_c1 = 1/(2 pi (Rg + Rd||Rs)(Cgs+Cgd))  [GHz], eq. (2)", True),
          ("fc2_GHz", "f_c2 = 1/(2 pi Ron Coff)  [GHz], eq. (6)", True),
          ("Rg_ohm", "Rg, eq. (8) on the RF card  [ohm]", True)]
    ys = [("CL_dB", "conversion loss [dB]"), ("OP1dB_dBm", "OP1dB [dBm]")]
    fig, axes = plt.subplots(2, 3, figsize=(12, 6.6), sharey="row")
    for i, (ky, ly) in enumerate(ys):
        for j, (kx, lx, logx) in enumerate(xs):
            ax = axes[i][j]
            for l_um in colours:
                for wf in markers:
                    fam = sorted((r for r in rows if r["L_um"] == l_um and r["Wf_um"] == wf),
                                 key=lambda r: r["n"])
                    ax.plot([r[kx] for r in fam], [r[ky] for r in fam], "-", color=colours[l_um],
                            lw=0.6, alpha=0.5)
                    for r in fam:
                        ax.scatter(r[kx], r[ky], s=sizes[r["n"]], marker=markers[wf],
                                   color=colours[l_um], edgecolors="k", linewidths=0.3, zorder=3)
            for r, style in ((next(r for r in rows if (r["L_um"], r["Wf_um"], r["n"]) == TODAY), "r"),
                             (chosen, "k")):
                ax.scatter(r[kx], r[ky], s=330 if style == "r" else 200, facecolors="none",
                           edgecolors=style, linewidths=1.2,
                           zorder=4)
            if logx:
                ax.set_xscale("log")
                ax.xaxis.set_major_locator(LogLocator(base=10))
                ax.xaxis.set_minor_locator(LogLocator(base=10, subs=(2, 3, 5)))
                ax.xaxis.set_major_formatter(ScalarFormatter())
                ax.xaxis.set_minor_formatter(ScalarFormatter())
                ax.tick_params(axis="x", which="minor", labelsize=6)
            if kx != "Rg_ohm":
                ax.axvline(F_LO / 1e9, color="grey", lw=0.8, ls="--")
            ax.grid(True, lw=0.3)
            if i == 1:
                ax.set_xlabel(lx, fontsize=8)
            if j == 0:
                ax.set_ylabel(ly)
            ax.tick_params(labelsize=8)
    handles = [Line2D([], [], color=c, marker="o", ls="-", label=f"L = {l:g} um") for l, c in colours.items()]
    handles += [Line2D([], [], color="grey", marker=m, ls="", label=f"Wf = {w:g} um") for w, m in markers.items()]
    handles += [Line2D([], [], color="grey", marker="o", ls="", markersize=math.sqrt(s),
                       label=f"n = {n} fingers") for n, s in sizes.items()]
    handles += [Line2D([], [], color="r", marker="o", mfc="none", ls="", markersize=12, label="today's core"),
                Line2D([], [], color="k", marker="o", mfc="none", ls="", markersize=12, label="chosen"),
                Line2D([], [], color="grey", ls="--", lw=0.8, label="77 GHz (LO)")]
    fig.legend(handles=handles, loc="lower center", ncol=7, fontsize=8, frameon=False)
    fig.suptitle("Ring of four sg13_lv nMOS (RF card, tt, 27 C), ideal baluns, LO 0 dBm at 77 GHz, "
                 "RF 77.5 GHz, IF 500 MHz into 100 ohm", fontsize=9)
    fig.tight_layout(rect=(0, 0.08, 1, 0.97))
    # a palette PNG keeps the committed plot small (< 150 kB)
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=90)
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(path, optimize=True)


def write_record(rows, chosen, band, best, card, run_info, path):
    by = {r["name"]: r for r in rows}
    today = by[geo_name(TODAY)]
    mark = {chosen["name"]: "chosen"}
    mark[today["name"]] = "today's core" if today is not chosen else "chosen, today's core"
    rows_sorted = sorted(rows, key=lambda r: (r["L_um"], r["Wf_um"], r["n"]))

    def rng(key, fmt="{:.2f}"):
        vals = [r[key] for r in rows]
        return f"{fmt.format(min(vals))} to {fmt.format(max(vals))}"

    def at(l, w, n):
        return by[geo_name((l, w, n))]

    gap = [r["Vth_model_V"] - (r["VG_V"] - VCM) for r in rows]
    best_by_l = {l: min((r for r in rows if r["L_um"] == l), key=lambda r: r["CL_dB"]) for l in L_UM}
    best_cl = min(rows, key=lambda r: r["CL_dB"])
    best_op = max(rows, key=lambda r: r["OP1dB_dBm"])
    lc, wc, nc = chosen["L_um"], chosen["Wf_um"], chosen["n"]
    cl_vs_n = ", ".join(f"{at(lc, wc, n)['CL_dB']:.2f} dB at n = {n}" for n in N_FINGERS)
    cl_vs_w = ", ".join(f"{at(lc, w, nc)['CL_dB']:.2f} dB at Wf = {w:g} um" for w in WF_UM)
    op_vs_w = ", ".join(f"{at(lc, w, nc)['OP1dB_dBm']:.1f} dBm" for w in WF_UM)
    rg_vs_w = ", ".join(f"{at(lc, w, nc)['Rg_ohm']:.1f}" for w in WF_UM)
    d_8_16 = [at(l, w, 16)["CL_dB"] - at(l, w, 8)["CL_dB"] for l in L_UM for w in WF_UM]
    d_4_8 = [at(l, w, 8)["CL_dB"] - at(l, w, 4)["CL_dB"] for l in L_UM for w in WF_UM]
    band_names = ", ".join(f"{r['name']} ({r['CL_dB']:.2f} dB, {r['Cgsd_fF']:.1f} fF)"
                           for r in sorted(band, key=lambda r: r["CL_dB"]))
    agree_l = "agrees" if best_cl["L_um"] == min(L_UM) else "does not agree"
    agree_w = "inside" if 10 <= chosen["W_um"] <= 20 else "outside"
    ck = CHECKS
    g = card["ngcon"]
    max_poly = max(card["rshg"] * (card["xgw"] + w * 1e-6 / (3 * g)) / (g * n * l * 1e-6)
                   for l in L_UM for w in WF_UM for n in N_FINGERS)
    settle_note = (f"CL moves by {ck['settle_3ns']:+.4f} dB" if abs(ck["settle_3ns"]) >= 5e-5 else
                   "the IF phasor agrees to the six digits that ngspice prints (CL within 0.0001 dB)")
    load_note = (f" (load average at the end, 1/5/15 min: {' / '.join(f'{x:g}' for x in run_info['load'])},"
                 " other work included)" if "load" in run_info else "")

    text = f"""# Ring geometry sweep (`make geometry`)

The specification's `make geometry`: the ring's sg13_lv nMOS swept in length L, finger width Wf
and fingers per device n; conversion loss and output 1 dB compression at 0 dBm LO against the
switch's cutoff frequencies f_c1 and f_c2 and the gate resistance Rg of "NMOS Device
Optimization for the Design of a W-band Double-Balanced Resistive Mixer" (its equations (2), (6)
and (8)), and the chosen geometry.

![conversion loss and OP1dB against f_c1, f_c2 and Rg](geometry.png)

Colour: L; marker: finger width Wf; size: fingers per device n (thin lines join n = 4, 8, 16 of
one L and Wf); red ring: today's core; black ring: the chosen geometry.

## Run

`{run_info['command']}`, ended {run_info['end']} UTC: {run_info['wall']:.0f} s wall with at most
{run_info['jobs']} ngspice processes at a time (one thread each) on a machine of {run_info['cpus']} cores{load_note};
{len(rows)} geometries, {run_info['transients']} ring transients. Every figure on this page comes from
that run of `benches/geometry.py`; its decks, logs and `table.csv` (every column) stay in
`build/geometry/`.

## Method

The reference's Fig. 3 method: the ring alone, fed through ideal baluns, its gates just under
threshold. One plain ngspice deck a step, one run folder a geometry, one thread a run, no
random source.

- **Ring.** Four sg13_lv_nmos, M1 RFA–IFA and M3 RFB–IFB gated by GA, M2 RFA–IFB and M4 RFB–IFA
  gated by GB, bulk at VSS, on the kit's RF card (`rfmode=1`), typical models
  (`cornerMOSlv.lib mos_tt`), 27 C. Each device is K = n/2 separate instances of `ng=2`
  (w = 2 Wf), as the drawn core's netlist draws it. Grid: L in {{{", ".join(f"{l:g}" for l in L_UM)}}} um,
  Wf in {{{", ".join(f"{w:g}" for w in WF_UM)}}} um, n in {{{", ".join(str(n) for n in N_FINGERS)}}}: all
  {len(L_UM) * len(WF_UM) * len(N_FINGERS)} points, none left out; every size is one the kit draws (Wf >= 0.15 um, L >= 0.13 um).
- **Bias.** Ring terminals at VCM = {VCM:.2f} V through the centre taps of the RF source and the
  IF load. VG by the bias generator's replica rule: the geometry's K instances diode-connected,
  source at VCM, bulk at VSS, at the replica's current per square ({I_REP_PER_SQ * 1e9:.0f} nA × W/L,
  i.e. 1 uA in each 5 um / 0.13 um unit); VG = VCM + Vgs. Column Vth: the model's own threshold of a
  ring device at VG and Vds = 0; VG − VCM lies {min(gap) * 1e3:.0f} to {max(gap) * 1e3:.0f} mV under it, as the
  plan's VG = VCM + Vth(VSB = VCM) − 0.1 V asks.
- **LO.** 0 dBm available from a 100 ohm differential source at 77 GHz through an ideal 1:1 balun
  (two antiphase 50 ohm halves, centre tap at VG) into GA/GB, and an ideal inductor Lg across
  GA–GB for each geometry resonating its gates' large-signal capacitance at 77 GHz: first from the
  77 GHz gate capacitance averaged over an assumed {A_GUESS} V swing, then, if needed, retuned from
  the LO port's admittance measured in the −30 dBm transient until its susceptance is under
  {TUNE_TOL:g} × (its conductance + the source's 10 mS), which holds the gate amplitude within
  0.5 % of its value at exact resonance (at most {TUNE_PASSES} passes; final B/G {rng('lo_BG', '{:+.3f}')}).
  So every geometry sees the same source at resonance; what differs is its gates' loss (Rp,LO,
  differential) and with it the gate amplitude it gets (LO amp, fundamental, a side:
  {rng('A_V', '{:.3f}')} V). There is no step-up; in the chain the LO buffer gives today's core
  0.41 V (the project overview, section "Results": CI run ended 2026-12-20 19:38 UTC), so the losses here are higher than
  the ring's in the chain. The sweep ranks geometries under one drive.
- **RF and IF.** RF at 77.5 GHz from a 100 ohm differential source (centre tap at VCM); IF at
  500 MHz into 100 ohm differential (2 × 50 ohm to VCM). Transient: gear, tmax {TMAX * 1e12:g} ps,
  trtol = 50, reltol = 1e-3; {T_SETTLE * 1e9:g} ns settle, then the Fourier component over
  {T_WINDOW * 1e9:g} ns (154 LO, 155 RF, 1 IF period).
- **Conversion loss** (CL): transducer, P_av,RF / P_IF, at −30 dBm RF.
- **OP1dB**: RF from {CP_START:+g} dBm in {CP_STEP:g} dB steps until the gain has dropped by 1 dB, then
  one point at the interpolated input (at most {CP_POINTS} points); Pin(1 dB) interpolated between the
  nearest points on either side; OP1dB = Pin(1 dB) − CL − 1 dB (the points of each geometry:
  `cp_trace` in `table.csv`). The 1 dB drop comes at {rng('IP1dB_dBm', '{:+.1f}')} dBm in, where the largest |Vgs| or
  |Vgd| of a ring device (column Vgs pk) is {rng('Vgs_pk_p1_V')} V against the specification's
  1.3 V: the ring alone at 0 dBm LO is far more linear than the chain needs.
- **Rg: equation (8) on the RF card.** The kit's PSP 103.6 source gives, a finger,
  RSHG (Wf/(3 NGCON) + XGW)/(NGCON L) + (RINT + RVPOLY)/(Wf L) + NF RGO, with the fingers in
  parallel; for a device of n fingers in K instances that is equation (8),
  Rg = Rcon/n + Rext/n + Rsq/(3 NGCON²) · Wf/(n L), with Rcon = 2 RGO (RGO a 2-finger instance),
  Rext = RSHG XGW/(NGCON L) + (RINT + RVPOLY)/(Wf L) (poly from contact to channel, and the
  silicide–poly interface) and Rsq = RSHG; the gate is contacted at both ends (NGCON = {card['ngcon']:g}),
  which divides the reference's distributed term by 4. From `sg13g2_moslv_parm.lib` (model
  `sg13g2_lv_nmos_psp_rf`, rfmode = 1): RSHG = {card['rshg']:g} ohm/sq, RGO = {card['rgo']:g} ohm,
  RINT = {card['rint']:g} ohm m², RVPOLY = {card['rvpoly']:g}; NGCON = {card['ngcon']:g} from the
  `sg13_lv_nmos` subcircuit; XGW = {card['xgw']:g} m, PSP's default (the card does not set it);
  DLSIL, LVARO and WVARO are 0, so L and Wf as drawn. Each geometry's Rg agrees with the model's
  operating-point `rg` within 1 % (checked in the run). Two terms set Rg on this card: the fixed
  {card['rgo']:g} ohm an instance (RGO/K, so Rg falls with K) and RINT/(n Wf L), which grows as fingers
  narrow; the poly terms of the reference (XGW and the distributed one) add at most
  {max_poly:.2f} ohm over the grid. At L = {lc:g} um, n = {nc}, Rg is {rg_vs_w} ohm for
  Wf = {", ".join(f"{w:g}" for w in WF_UM)} um: on this card Rg falls with Wf, where the reference's
  distributed term rises.
- **f_c1** = 1/(2π (Rg + Rd‖Rs)(Cgs + Cgd)) (equation 2). Cgs + Cgd: the gate's capacitance to
  source and drain from `.ac` at 1 GHz (both at VCM), averaged over this geometry's LO swing
  ((2/π)∫C(VG + A cos θ) sin²θ dθ). Rs = Rd = RSW1 · 1 um / W (RSW1 = {card['rsw1']:g} ohm um at tt; the
  card has no extrinsic source or drain resistance, RSH = 0, and PSP counts RSW1 on each side).
  **f_c2** = 1/(2π Ron Coff) (equation 6): Ron = 1/Re(Y_ds) from `.ac` at 10 MHz with the gate at VG
  plus the LO's measured peak (the on state; it holds the series resistance), Coff = Cgd at VG
  minus the LO's measured trough (the off state, equation 4).

## Numerical checks (same run, today's geometry, −30 dBm)

- tmax 0.5 ps (the chain benches' step) instead of {TMAX * 1e12:g} ps: CL moves by {ck['tmax_0p5ps']:+.3f} dB.
- 3 ns settle instead of {T_SETTLE * 1e9:g} ns: {settle_note}.

## Every point

Sorted by L, Wf, n. W = n Wf a device, drawn as K instances of 2 fingers. LO amp: gate amplitude
a side; Rp,LO: the gates' differential loss resistance at 77 GHz; Cgs+Cgd: the large-signal
value of f_c1; Vgs pk: at the RF point nearest the 1 dB drop.

{md_table(rows_sorted, mark)}
## Chosen geometry

Rule, fixed before the run: OP1dB of the ring at least {OP1DB_FLOOR:g} dBm (about 10 dB over the
ring's output when the chain's output sits at its −12 dBm OP1dB limit, with the IF amplifier's
12–14 dB between); among those,
conversion losses within {CL_BAND:g} dB of the lowest ({best:.2f} dB) count as equal (about the
step-size check above); of the equals, the smallest Cgs + Cgd, which loads the LO buffer least.

Equal within {CL_BAND:g} dB: {band_names}.

**Chosen: {chosen['name']}**: L = {lc:g} um, {nc} fingers of {wc:g} um (W = {chosen['W_um']:g} um), drawn as
{chosen['K']} instances of w = {2 * wc:g} um, ng = 2 a device. CL {chosen['CL_dB']:.2f} dB, OP1dB
{chosen['OP1dB_dBm']:.1f} dBm, Rg {chosen['Rg_ohm']:.2f} ohm, Cgs + Cgd {chosen['Cgsd_fF']:.1f} fF, f_c1
{chosen['fc1_GHz']:.0f} GHz, f_c2 {chosen['fc2_GHz']:.0f} GHz, Lg {chosen['Lg_pH']:.1f} pH, LO amp
{chosen['A_V']:.3f} V.
"""
    if chosen is today:
        text += "\nThis is today's core: 4 instances of w = 5 um, ng = 2, L = 0.13 um a device.\n"
    else:
        text += f"""
Today's core ({today['name']}: 4 instances of w = 5 um, ng = 2, L = 0.13 um a device): CL
{today['CL_dB']:.2f} dB, OP1dB {today['OP1dB_dBm']:.1f} dBm, Rg {today['Rg_ohm']:.2f} ohm, Cgs + Cgd
{today['Cgsd_fF']:.1f} fF, Lg {today['Lg_pH']:.1f} pH, LO amp {today['A_V']:.3f} V. The chosen geometry
differs; the core's netlist is not changed by this sweep: the change waits for the layout and
for the LO network, retuned to the new gate capacitance.
"""
    small = min((r for r in rows if r["L_um"] == lc), key=lambda r: r["W_um"])
    large = max((r for r in rows if r["L_um"] == lc), key=lambda r: r["W_um"])
    pairs = []
    for wtot in sorted({r["W_um"] for r in rows}):
        same_w = sorted((r for r in rows if r["L_um"] == lc and r["W_um"] == wtot), key=lambda r: r["n"])
        if len(same_w) > 1:
            pairs.append(f"W = {wtot:g} um: " + ", ".join(
                f"{r['n']} × {r['Wf_um']:g} um {r['CL_dB']:.2f} dB" for r in same_w))
    verdict = ("The sweep picks the reference's own device, which is today's core."
               if chosen is today and TODAY == (0.13, 2.5, 8) else
               f"The sweep picks {chosen['name']}, not the reference's 0.13 × 2.5 × 8 um².")
    text += f"""
## Against the reference

The reference found the lowest loss at the smallest L, the best linearity at W of 10–20 um, and
no gain beyond 8 fingers; it chose 0.13 × 2.5 × 8 um² (at 5 dBm LO). Here, at 0 dBm LO on this
kit's RF card:

- L: the lowest CL at each length is {", ".join(f"{best_by_l[l]['CL_dB']:.2f} dB at {l:g} um ({best_by_l[l]['name']})" for l in L_UM)}.
  The sweep {agree_l} on the smallest L.
- Width, at L = {lc:g} um and n = {nc}: CL {cl_vs_w}; OP1dB {op_vs_w}. Under one LO source the
  size trades drive against on-resistance: at L = {lc:g} um the gate amplitude falls from
  {small['A_V']:.3f} V ({small['name']}, Rp,LO {small['Rp_lo_ohm']:.0f} ohm, Ron {small['Ron_ohm']:.0f} ohm) to
  {large['A_V']:.3f} V ({large['name']}, Rp,LO {large['Rp_lo_ohm']:.0f} ohm, Ron {large['Ron_ohm']:.0f} ohm).
  The highest OP1dB of the sweep is {best_op['name']} ({best_op['OP1dB_dBm']:.1f} dBm, W = {best_op['W_um']:g} um).
  The chosen W = {chosen['W_um']:g} um is {agree_w} the reference's 10–20 um.
- Fingers, at L = {lc:g} um and Wf = {wc:g} um: CL {cl_vs_n}. Over the whole grid, going from 4 to 8
  fingers at a fixed Wf changes CL by {min(d_4_8):+.2f} to {max(d_4_8):+.2f} dB, and from 8 to 16 by
  {min(d_8_16):+.2f} to {max(d_8_16):+.2f} dB (at a fixed Wf, more fingers is also more W). At equal W
  (L = {lc:g} um): {"; ".join(pairs) if pairs else "no two points of the grid"}.
  The chosen device has {nc} fingers{", the reference's count" if nc == 8 else ", against the reference's 8"}.

{verdict}

Not run: other corners and temperatures, mismatch, LO levels other than 0 dBm, a balun ratio
other than 1:1, the chain's LO and RF buffers, and a drawn, extracted ring.
"""
    path.write_text(text)


# ---------------------------------------------------------------- main
def read_rows(out):
    """The rows of a finished sweep, from build/geometry/table.csv."""
    ints = {"n", "K", "tune_passes", "cp_points"}
    rows = []
    with open(out / "table.csv", newline="") as fh:
        for r in csv.DictReader(fh):
            rows.append({k: (v if k in ("name", "cp_trace") else int(v) if k in ints else float(v))
                         for k, v in r.items()})
    return rows


def finish(rows, card, run_info, out):
    """Plot and record of a whole sweep with no failure."""
    names = {r["name"] for r in rows}
    missing = [geo_name((l, w, n)) for l in L_UM for w in WF_UM for n in N_FINGERS
               if geo_name((l, w, n)) not in names]
    if missing or set(CHECKS) != {"tmax_0p5ps", "settle_3ns"}:
        sys.exit(f"geometry: not a whole sweep (missing {missing}, checks {sorted(CHECKS)}); no record written")
    chosen, band, best = choose(rows)
    plot(rows, chosen, ROOT / "doc/geometry.png")
    write_record(rows, chosen, band, best, card, run_info, ROOT / "doc/geometry.md")
    print(f"geometry: chosen {chosen['name']}; wrote doc/geometry.png and doc/geometry.md")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=8, help="ngspice processes at a time (default 8)")
    ap.add_argument("--only", action="append", default=[],
                    help="run only this geometry, e.g. L0.13_W2.5_n8 (repeatable; writes no record)")
    ap.add_argument("--out", default="build/geometry")
    ap.add_argument("--command", default=None, help="how the run was started, for the record")
    ap.add_argument("--record-only", action="store_true",
                    help="simulate nothing: rewrite the plot and record from the last whole sweep in --out")
    args = ap.parse_args()
    out = ROOT / args.out
    card = card_parameters()
    if args.record_only:
        info = json.loads((out / "run.json").read_text())
        CHECKS.update(info.pop("checks"))
        finish(read_rows(out), card, info, out)
        return
    if shutil.which("ngspice") is None:
        sys.exit("geometry: ngspice not found")
    for f in (SPICEINIT, MODELS / "cornerMOSlv.lib", PSP_SOURCE):
        if not f.exists():
            sys.exit(f"geometry: kit file missing: {f}")
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("table.csv", "table.md", "run.json"):
        (out / stale).unlink(missing_ok=True)
    grid = [(l, w, n) for l in L_UM for w in WF_UM for n in N_FINGERS]
    if args.only:
        names = {geo_name(g): g for g in grid}
        unknown = [o for o in args.only if o not in names]
        if unknown:
            sys.exit(f"geometry: unknown {unknown}; names look like {geo_name(TODAY)}")
        grid = [names[o] for o in args.only]
    grid.sort(key=lambda g: (-g[2], -g[1]))          # the slowest first
    t0 = time.monotonic()
    rows, failures = [], []
    print(f"geometry: {len(grid)} geometries, {args.jobs} at a time, into {out}", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futs = {pool.submit(sweep_one, g, out, card): g for g in grid}
        for f in as_completed(futs):
            g = futs[f]
            try:
                r = f.result()
                rows.append(r)
                print(f"  {r['name']}: VG {r['VG_V']:.3f} V, amp {r['A_V']:.3f} V, CL {r['CL_dB']:.2f} dB, "
                      f"OP1dB {r['OP1dB_dBm']:.1f} dBm, Rg {r['Rg_ohm']:.2f} ohm, f_c1 {r['fc1_GHz']:.0f} GHz, "
                      f"f_c2 {r['fc2_GHz']:.0f} GHz ({r['wall_s']:.0f} s, {r['cp_points']} points)", flush=True)
            except Failure as e:
                failures.append(f"{geo_name(g)}: {e}")
                print(f"  FAILED {geo_name(g)}: {e}", flush=True)
    wall = time.monotonic() - t0
    rows.sort(key=lambda r: (r["L_um"], r["Wf_um"], r["n"]))
    if rows:
        keys = list(rows[0].keys())
        with open(out / "table.csv", "w", newline="") as fh:
            w = csv.DictWriter(fh, fieldnames=keys)
            w.writeheader()
            for r in rows:
                w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})
        (out / "table.md").write_text(md_table(rows))
    print(f"geometry: {len(rows)} done, {len(failures)} failed, {wall:.0f} s wall", flush=True)
    if failures:
        print("geometry: failures:\n  " + "\n  ".join(failures), file=sys.stderr)
        sys.exit(1)
    if args.only:
        print("geometry: --only: a partial sweep; no record written")
        return
    run_info = {"command": args.command or "python3 " + " ".join(sys.argv),
                "wall": wall, "jobs": args.jobs, "cpus": os.cpu_count(),
                "transients": sum(r["tune_passes"] + r["cp_points"] for r in rows) + len(CHECKS),
                "end": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M"),
                "load": [round(x, 1) for x in os.getloadavg()]}
    (out / "run.json").write_text(json.dumps(dict(run_info, checks=CHECKS), indent=1))
    finish(rows, card, run_info, out)


if __name__ == "__main__":
    main()
