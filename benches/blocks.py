"""Block decks of the command benches (noise, model): what they share.

Each command bench builds small ngspice decks at the corner signoff names, from
$SIGNOFF_HEADER (the kit's models at that corner) and $SIGNOFF_NETLIST (the project's leaf
cells, the core extracted), and runs them in its own folder $SIGNOFF_DIR.

  BIAS       supplies, the 50 uA reference and the bias generator, node names as in the top
  routes()   the analog top's own route instances on the nets a deck simulates
  simulate() writes, runs and reads one deck; stops the bench when ngspice fails
  need()     the named values of a deck's output, or a stop
  window()   the rows of a wrdata file (read_window()), or a stop
  fit()      least-squares amplitudes of given tones over a window of samples (the function
             fit() below, tested by tests/tone_fit_test.py)
  term()     a term of the noise cascade (noise_factor(), available_gain(), available_power(),
             dsb_cascade() below, tested by tests/noise_cascade_test.py), or a stop
  rfbuf_ac() rfbuf from a 100 ohm differential source of 1 V EMF (ac), with a current
             injector at its output (the core's RF pins RFA/RFB) for Zout
  ring_lo()  the pumped ring: LO 0 dBm into lobuf, the core, their routes and ifamp's input caps
  STEP_77G, OPTIONS_77G
             the step and options of a 77 GHz transient, as the chain fixture's
  chain_fixture(), deck_body()
             the chain fixture (benches/chain.sp) and a chain bench's deck, the analog top inlined,
             for a command bench's deck (the model bench's deck E, benches/halfstep.py)
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Supplies, reference and the bias generator, shared by the decks. Blocks that a deck leaves
# out have their bias pins ended in 1 kohm stand-ins (a 100 uA source makes 0.1 V).
BIAS = """
.options rshunt=1e12
VDD VDD 0 {vdd}
BIREF VDD IREF I = 50u*tanh((V(VDD)-V(IREF))/0.2)
XBG IREF VDD ITL ITI VBCE VBCB VCM VG_B RAIL_RF RAIL_LO RAIL_IF VDD 0 biasgen
"""

TOP = Path("cells/vicringmix.sp").read_text().splitlines()

# The 77 GHz transients of the command benches' decks, as the chain fixture (benches/chain.sp)
# runs them: the trapezoidal rule at a step held at 0.25 ps (52 points an LO period), a loose
# trtol, 1 Tohm from every node to ground (doc/failures.md, "The 77 GHz transients had not
# converged in the time step").
STEP_77G = 0.25e-12
OPTIONS_77G = "method=trap reltol=1e-3 trtol=50 rshunt=1e12"

# The chain fixture that the chain benches include, and its own include of the analog top.
FIXTURE = ".include benches/chain.sp"
TOP_INCLUDE = ".include cells/vicringmix.sp"


def chain_fixture():
    """benches/chain.sp as a command bench's deck takes it: the analog top in place of its
    include, the top's own includes left out ($SIGNOFF_NETLIST holds the cells). ValueError when
    the fixture does not include the top once."""
    chain = Path("benches/chain.sp").read_text()
    if chain.count(TOP_INCLUDE) != 1:
        raise ValueError(f"benches/chain.sp does not hold '{TOP_INCLUDE}' once")
    top = "\n".join(l for l in TOP if not l.lower().startswith(".include"))
    return chain.replace(TOP_INCLUDE, top)


def deck_body(text):
    """A chain bench's deck (benches/gain.sp, ...) as the body of a command bench's deck: its
    title line and .end dropped, the fixture inlined (chain_fixture()). ValueError when the deck
    does not include the fixture once."""
    lines = text.splitlines()[1:]
    body = "\n".join(l for l in lines if not re.match(r"\s*\.end\s*$", l, re.I))
    if body.count(FIXTURE) != 1:
        raise ValueError(f"the deck does not hold '{FIXTURE}' once")
    return body.replace(FIXTURE, chain_fixture())


class Bench:
    """One command bench at one corner: its name (for messages and deck titles), its run
    folder, header, netlist and temperature from signoff's environment."""

    def __init__(self, name):
        self.name = name
        self.run_dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.t_sim = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    def stop(self, why):
        sys.exit(f"{self.name}: {why}")

    def routes(self, *names):
        """The top's own route instances of these names and their further segments (NAME_2,
        NAME_3, ...), VSS as node 0; a missing one stops the run."""
        found = {n: [] for n in names}
        for line in TOP:
            words = line.split()
            if not words:
                continue
            base = re.sub(r"_\d+$", "", words[0])
            for n in (words[0], base):
                if n in found:
                    found[n].append(" ".join("0" if w == "VSS" else w for w in words))
                    break
        missing = [n for n in names if not found[n]]
        if missing:
            self.stop(f"route instances {missing} not found in cells/vicringmix.sp")
        return "\n".join(l for n in names for l in found[n])

    def rfbuf_ac(self, rail="RAIL_RF"):
        """rfbuf and its routes from a 100 ohm differential source VS (ac 1: EMF), an ac current
        injector IINJ at RFA/RFB (off), ITL and ITI ended; its rail pin on node RAIL."""
        return f"""RITL ITL 0 1k
RITI ITI 0 1k
VS S 0 dc 0 ac 1
ERP SP 0 S 0 0.5
ERN SN 0 S 0 -0.5
RSP SP RFP 50
RSN SN RFN 50
IINJ RFB RFA dc 0 ac 0
XRF RFP_R RFN_R RFA_R RFB_R VBCE VBCB VCM {rail} 0 rfbuf
{self.routes("XW_RFP", "XW_RFN", "XW_RFA", "XW_RFB", "XLK_RFA", "XLK_RFB")}"""

    @staticmethod
    def rfbuf_noise(f, out="v(RFA,RFB)"):
        """Control lines after rfbuf_ac's sweeps: the source back on, the injector off, .noise at
        f of OUT; prints inoise2, the input-referred noise (V^2/Hz) of the source EMF."""
        return (f"alter @VS[acmag] = 1\nalter @IINJ[acmag] = 0\nnoise {out} VS lin 1 {f} {f}\n"
                'let inoise2 = inoise_spectrum^2\necho "inoise2 = $&inoise2"')

    def ring_lo(self, f_lo, rail="RAIL_LO", vdd="VDD", end_vbce=True):
        """The core pumped by lobuf from a 0 dBm LO at f_lo (100 ohm differential), the top's
        routes of both, and ifamp's 77 GHz input caps (0.45 pF a side) at the end of the IF
        routes (IFA_I, IFB_I), so that the ring's IF terminals see at RF what they see in the
        chain; ITI ended, and VBCE unless rfbuf is there; lobuf's rail and supply pins on RAIL
        and VDD."""
        vlo = 0.5 * math.sqrt(800 * 1e-3)
        vbce = "\nRVBCE VBCE 0 1k" if end_vbce else ""
        return f"""RITI ITI 0 1k{vbce}
VLOP LOPS 0 sin(0 {vlo} {f_lo} 0 0 0)
VLON LONS 0 sin(0 {vlo} {f_lo} 0 0 180)
RLOP LOPS LOP 50
RLON LONS LON 50
XLO LOP_L LON_L LOBP_L LOBN_L LOCP_L LOCN_L LOE_L GA_L GB_L ITL {rail} {vdd} 0 lobuf
XCORE RFA RFB IFA IFB GA GB VG LOBP LOBN LOCP LOCN LOE 0 core
{self.routes("XW_LOP", "XW_LON", "XW_LOBP", "XW_LOBN", "XW_LOCP", "XW_LOCN", "XW_GA", "XW_GB", "XW_LOE",
             "XLK_LOBP", "XLK_LOBN", "XLK_LOCP", "XLK_LOCN", "XLK_GA", "XLK_GB", "XLK_LOE", "XLK_IFA",
             "XLK_IFB", "XLK_VG", "XW_IFA", "XW_IFB", "XW_VG")}
XCIA IFA_I 0 cap_cmim w=17.5u l=17.5u
XCIB IFB_I 0 cap_cmim w=17.5u l=17.5u"""

    def simulate(self, name, body, header=None, bias=BIAS, sparse_retry=False):
        """Runs deck NAME (header, the cells, the bias, BODY) in the run folder; returns every
        'name = number' line of its output as a dict. A failed run stops the bench; with
        sparse_retry, a KLU deck whose operating point fails runs once more on the sparse solver
        (deck NAME_sparse), as the chain benches found KLU's operating point the less robust."""
        deck = self.run_dir / f"{name}.sp"
        head = self.header if header is None else header
        deck.write_text(f"{self.name} bench, deck {name}\n{head}\n.include {self.netlist}\n{bias}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.run_dir, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.run_dir / f"{name}.log").write_text(log)
        bad = [l for l in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", l)]
        if (done.returncode != 0 or bad) and sparse_retry \
                and re.search(r"operating point|singular matrix|gmin stepping|source stepping", log, re.I) \
                and re.search(r"^\.options.*\bklu\b", body, re.M):
            print(f"note: deck {name}: KLU's operating point failed; run again on the sparse solver")
            return self.simulate(f"{name}_sparse", re.sub(r"^(\.options.*)\bklu\b", r"\1", body, flags=re.M),
                                 header, bias)
        if done.returncode != 0 or bad:
            self.stop(f"deck {name} failed (exit {done.returncode}): {bad[:3]}")
        try:
            return read_values(log)
        except ValueError as e:
            self.stop(f"deck {name}: {e}")

    def need(self, values, *names):
        missing = [n for n in names if n not in values]
        if missing:
            self.stop(f"missing {missing} in a deck's output")
        return [values[n] for n in names]

    def window(self, name, columns, least):
        """Rows of a wrdata file NAME of COLUMNS real vectors (each written as a time, value
        pair): [(t, v1, v2, ...)]; stops if the file is missing, a line does not hold 2 COLUMNS
        numbers, a value is not finite, or it holds fewer than LEAST rows."""
        try:
            rows = read_window(self.run_dir / name, columns)
        except ValueError as e:
            self.stop(str(e))
        if len(rows) < least:
            self.stop(f"{name} holds {len(rows)} samples, fewer than {least}")
        return rows

    def term(self, fn, *args):
        """fn(*args), one of the functions below (a cascade's term); stops the bench where it
        cannot answer."""
        try:
            return fn(*args)
        except ValueError as e:
            self.stop(str(e))

    def fit(self, t, v, freqs):
        """fit() below; stops the bench where it cannot answer."""
        try:
            return fit(t, v, freqs)
        except ValueError as e:
            self.stop(str(e))


def read_window(path, columns):
    """Rows [(t, v1, v2, ...)] of a wrdata file of COLUMNS real vectors (a time, value pair
    each, as ngspice writes them); ValueError when it is missing or garbled."""
    if not path.exists():
        raise ValueError(f"{path.name} is missing: the deck wrote no window")
    rows = []
    for i, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        cols = line.split()
        if not cols:
            continue
        if len(cols) != 2 * columns:
            raise ValueError(f"{path.name} line {i} holds {len(cols)} values, not {2 * columns}")
        try:
            row = (float(cols[0]),) + tuple(float(cols[2 * k + 1]) for k in range(columns))
        except ValueError:
            raise ValueError(f"{path.name} line {i} does not parse: {line.strip()[:60]}")
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path.name} line {i} holds a value that is not finite")
        rows.append(row)
    return rows


def fit(t, v, freqs):
    """Least-squares fit of v(t) to a cos(2 pi f t) + b sin(2 pi f t) for each f of FREQS (f = 0:
    a constant; f = "ramp": a straight line through the window's middle, its slope per ns), by
    the normal equations; returns {f: (a, b)} ((value, 0) for 0 and "ramp"). Exact for a sum of
    these terms, whatever the window (half an IF period in the noise bench's deck B: the tones
    are not orthogonal there, and no projection on one tone at a time would read them).
    ValueError when t and v differ in length, hold a value that is not finite, hold fewer
    samples than unknowns, a frequency is negative or named twice, or the tones are not
    independent over the window."""
    if len(t) != len(v):
        raise ValueError(f"a fit got {len(t)} times and {len(v)} values")
    if not all(math.isfinite(x) for x in list(t) + list(v)):
        raise ValueError("a fit's window holds a value that is not finite")
    if len(set(freqs)) != len(freqs) or any(f != "ramp" and not f >= 0 for f in freqs):
        raise ValueError(f"a fit's tones are not distinct non-negative frequencies: {freqs}")
    basis = []
    mid = (t[0] + t[-1]) / 2 if len(t) else 0.0
    for f in freqs:
        if f == "ramp":
            basis.append([(x - mid) * 1e9 for x in t])
        elif f == 0:
            basis.append([1.0] * len(t))
        else:
            w = 2 * math.pi * f
            basis.append([math.cos(w * x) for x in t])
            basis.append([math.sin(w * x) for x in t])
    n = len(basis)
    if len(t) < n:
        raise ValueError(f"a fit of {n} unknowns got {len(t)} samples")
    a = [[sum(p * q for p, q in zip(basis[i], basis[j])) for j in range(n)]
         + [sum(p * q for p, q in zip(basis[i], v))] for i in range(n)]
    scale = max(a[i][i] for i in range(n))
    for c in range(n):  # Gauss-Jordan with partial pivoting
        r = max(range(c, n), key=lambda k: abs(a[k][c]))
        a[c], a[r] = a[r], a[c]
        # a pivot at rounding level of the largest diagonal: the tones are not independent
        if abs(a[c][c]) <= 1e-12 * scale:
            raise ValueError("the tones of a fit are not independent over its window")
        for k in range(n):
            if k != c:
                m = a[k][c] / a[c][c]
                a[k] = [x - m * y for x, y in zip(a[k], a[c])]
    x = [a[i][n] / a[i][i] for i in range(n)]
    out, i = {}, 0
    for f in freqs:
        if f == 0 or f == "ramp":
            out[f] = (x[i], 0.0)
            i += 1
        else:
            out[f] = (x[i], x[i + 1])
            i += 2
    return out


# ---- the noise cascade (the noise bench; the model bench's noise figure), tested by
# tests/noise_cascade_test.py
K_BOLTZMANN = 1.380649e-23
T0 = 290.0


def _finite(**values):
    bad = [k for k, v in values.items() if not isinstance(v, (int, float)) or not math.isfinite(v)]
    if bad:
        raise ValueError(f"a value is not a finite number: {bad}")


def noise_factor(in2, r_src, t_sim):
    """Noise factor (IEEE: source at T0 = 290 K) of a stage whose input-referred noise of the
    source EMF, from a source of resistance r_src at the simulation's temperature t_sim (K), is
    in2 (V^2/Hz): the source's own 4 k t_sim r_src taken out, the rest over 4 k T0 r_src."""
    _finite(in2=in2, r_src=r_src, t_sim=t_sim)
    if r_src <= 0 or t_sim <= 0:
        raise ValueError(f"a noise factor needs a positive source resistance and temperature ({r_src}, {t_sim})")
    f = 1 + (in2 - 4 * K_BOLTZMANN * t_sim * r_src) / (4 * K_BOLTZMANN * T0 * r_src)
    if f < 1 - 1e-9:               # (1e-9: rounding of a noiseless stage)
        raise ValueError(f"a noise factor under 1 ({f:.6g}): the input noise is less than the source's own")
    return f


def available_gain(voc, zout, r_src):
    """Available gain of a stage driven from r_src: |Voc|^2 / (4 Re Zout) at its output over
    1 / (4 r_src) from the source, Voc per volt of source EMF."""
    _finite(voc=abs(voc), zout_re=complex(zout).real, r_src=r_src)
    if complex(zout).real <= 0 or r_src <= 0:
        raise ValueError(f"an available gain needs a positive output and source resistance ({zout}, {r_src})")
    return (abs(voc) ** 2 / (4 * complex(zout).real)) / (1 / (4 * r_src))


def available_power(v_pk, r):
    """Available power of a source of open-circuit peak voltage v_pk and resistance r: v_pk^2 / (8 r)."""
    _finite(v_pk=abs(v_pk), r=r)
    if r <= 0:
        raise ValueError(f"an available power needs a positive resistance ({r})")
    return abs(v_pk) ** 2 / (8 * r)


def dsb_cascade(f1, g1, loss, f3, t_sim):
    """DSB noise factor of rfbuf (F1, available gain G1), the pumped ring (SSB loss L = P_av,RF /
    P_av,IF, a passive at the corner's temperature t_sim) and ifamp (F3), by Friis:
        F = F1 + (L/2 - 1) (T/T0) / G1 + (F3 - 1) L / (2 G1)
    (DSB: both sidebands fold onto the IF, so the ring's loss is L/2; a matched passive of loss
    L/2 at T adds (L/2 - 1) T/T0 to a noise factor, review W4)."""
    _finite(f1=f1, g1=g1, loss=loss, f3=f3, t_sim=t_sim)
    if g1 <= 0 or loss <= 0 or t_sim <= 0 or min(f1, f3) < 1 - 1e-9:
        raise ValueError(f"a cascade needs F1, F3 >= 1 and a positive G1, L and T "
                         f"(F1 {f1}, G1 {g1}, L {loss}, F3 {f3}, T {t_sim})")
    return f1 + (loss / 2 - 1) * (t_sim / T0) / g1 + (f3 - 1) * loss / (2 * g1)


# ---- the model bench's figures (the rows model_conv_gain, model_gain_error and oip3 read them),
# tested by tests/model_figures_test.py
def read_values(text):
    """Every 'name = number' line of a run's output as {name: float} (ngspice's and Icarus's
    output alike); ValueError for a value that does not parse or is not finite. A value written
    as nan is no number and stays out, so need() stops on it as missing."""
    out = {}
    for name, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            x = float(v)
        except ValueError:
            raise ValueError(f"the value of {name} does not parse: {v}")
        if not math.isfinite(x):
            raise ValueError(f"the value of {name} is not finite: {v}")
        out[name] = x
    return out


def emf(p_dbm, r_src=100.0):
    """Peak EMF of a source of resistance r_src (differential) whose available power is p_dbm."""
    _finite(p_dbm=p_dbm, r_src=r_src)
    return math.sqrt(8 * r_src * 1e-3 * 10 ** (p_dbm / 10))


def dbm(v_pk, r):
    """dBm of a sine of peak v_pk across r."""
    _finite(v_pk=v_pk, r=r)
    if v_pk <= 0 or r <= 0:
        raise ValueError(f"a power in dBm needs a positive amplitude and resistance ({v_pk}, {r})")
    return 10 * math.log10(v_pk ** 2 / (2 * r) / 1e-3)


def tone_gain_db(v_if, p_dbm, r_src=100.0):
    """Conversion gain in dB of an IF tone of peak v_if (differential) from an RF source of
    p_dbm available: the IF over the source's voltage into a matched input, half its EMF."""
    _finite(v_if=v_if)
    if v_if <= 0:
        raise ValueError(f"a gain needs a positive IF amplitude ({v_if})")
    return 20 * math.log10(2 * v_if / emf(p_dbm, r_src))


def oip3_dbm(a1, a2, a_im3lo, a_im3hi, r_load):
    """Output IP3 (dBm) of a two-tone record: the tones' mean power P1 and the third-order
    products' mean power P3 across r_load, OIP3 = P1 + (P1 - P3) / 2."""
    p1 = dbm((a1 + a2) / 2, r_load)
    p3 = dbm((a_im3lo + a_im3hi) / 2, r_load)
    return p1 + (p1 - p3) / 2


def gain_error_db(model_db, chain_db):
    """The model's gain minus the transistors' (dB), signed; the row model_gain_error holds its
    magnitude."""
    _finite(model_db=model_db, chain_db=chain_db)
    return model_db - chain_db
