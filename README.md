# vicringmix — 77 GHz zero-IF down-converter, IHP SG13G2

A hard macro for the receive channel of an automotive FMCW radar on the IHP SG13G2 kit: an
npn13G2 cascode RF buffer drives a cold-FET double-balanced ring of four sg13_lv nMOS, pumped
by an npn13G2 LO buffer, and an emitter-degenerated npn13G2 pair amplifies the DC-coupled IF
into 100 ohm differential. A bias generator makes every bias from one 50 uA reference and powers
the macro down; a SystemVerilog sequencer wakes it in 22 clock cycles.

Why this topology: a passive ring with no drain-source bias has no flicker noise and no DC
current at the IF, is linear (its compression is set by the gate drive), and fits a zero-IF
radar whose beat signal sits between DC and a few hundred MHz. The technique and its equations
are those of "NMOS Device Optimization for the Design of a W-band Double-Balanced Resistive
Mixer" (a 76.8 GHz down-converter with 14.5 dB of gain); the buffers around the ring make up
for its loss and set the LO drive.

**Status: first cut, schematic.** Every block is transistors and the whole chain runs in ngspice
at every corner inside the sign-off. Nothing is drawn yet: every figure below is of the
schematic, and rows that the specification judges after extraction wait for the drawn core.
The model, the sequencer's own bench and its flow come later (see `signoff/pending`).

```
          RFP/RFN 100R diff             core (to be drawn)                           IFP/IFN
  RF -->[ rfbuf: CE+CB cascode ]--C-->[ M1..M4 ring, sg13_lv nMOS, Vds=0 ]--->[ ifamp: degen pair ]--> 100R||0.3p/side
          Lb, Le, Lc coils (Q=15)        gates <- R1..R4 rppd <- VG                 RL rppd, clamp TG
                                         GA/GB <-C-- Lg across GA-GB (step-up)        ^        ^
  LO -->[ lobuf: match, coils, tail ]-->[ Q1,Q2 LO pair ]                             | VCM    | CLAMPH
          LOP/LON 0 dBm, 100R diff                                                    |        |
  IREF 50 uA -->[ biasgen: mirrors, VCM, VG replica, headers, PD ]--------------------+        |
  EN, CLK 50 MHz, RST_N -->[ seq.sv, 1.2 V ]--BIAS_EN, CLAMP-->[ lvlshift x2, 2.5 V ]----------+--> READY
```

## Results

RESULTS_TABLE

## Signal interface

| port | dir | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 2.5 V ±5 % | every analog block; local rails RAIL_RF/LO/IF come from biasgen's headers |
| VDDD | supply | 1.2 V ±10 % | sequencer logic and the level shifters' input stage |
| RFP, RFN | in | 76–81 GHz | 100 ohm differential, AC-coupled inside |
| LOP, LON | in | 0 dBm | 100 ohm differential, AC-coupled inside |
| IFP, IFN | out | DC–200 MHz | DC-coupled; load 100 ohm differential plus 0.3 pF a side; common mode about 1.3–1.5 V |
| IREF | in | 50 uA | sunk; pulled to VDD in power-down |
| EN | in | 1.2 V CMOS | 1 = on; asynchronous, synchronised in seq.sv |
| CLK, RST_N | in | 1.2 V CMOS | 50 MHz; active-low reset of the sequencer |
| READY | out | 1.2 V CMOS | high once wake-up is complete |

The analog top `cells/vicringmix.sp` has the analog ports plus BIAS_EN and CLAMP, which
seq.sv drives through two level shifters.

## Key parameters (first cut)

| block | what sets it |
|---|---|
| ring (`cells/core.sp`) | 4 × sg13_lv nMOS, L = 0.13 um, each 4 instances of 5 um × 2 fingers, RF card; gates biased just under threshold from a replica (VG = VCM + Vth − 0.1 V), terminals at VCM = 0.52 × VDD |
| LO path (`cells/lobuf.sp`, LO pair in core) | npn13G2 Nx = 8 pair, about 11.6 mA tail from IREF, collector coils, series caps and a 92 pH coil across the gates (step-up), neutralised |
| RF buffer (`cells/rfbuf.sp`) | npn13G2 Nx = 3 CE + CB a side, 6 mA a side, inductive-degeneration match, 105 pH tank |
| IF amplifier (`cells/ifamp.sp`) | 32 npn13G2 instances a side, 6 mA a side, RE 4.9 ohm, RL 190 ohm, transmission-gate clamp |
| bias (`cells/biasgen.sp`, `cells/lvlshift.sp`) | mirrors of IREF, sg13_hv headers with soft start, ordered power-down edges |
| sequencer (`rtl/seq.sv`) | 2-flop EN synchroniser, CLAMP held 18 cycles, READY one cycle later |

## Use

Two commands do all the set-up and work on a machine of this project's kind (ngspice 45, Icarus
Verilog, the ihp-sg13g2 kit under `$PDK_ROOT` and `signoff` on PATH):

    make tb BENCH=gain CORNER=tt_2v5_27C   # the main job: one bench at one corner
    make test                              # the tests: make's own tests, signoff run, the pending list

`make tb` takes any bench of `signoff/vicringmix.toml` (gain, soa, noise, p1db, offset, power,
pd, wake) and any corner of the locked limits; an unknown name stops at once with the valid
ones. `make wake` runs the wake bench. `.ci/run` installs what is missing and runs `make test`.

## Sign-off

The project needs **`signoff`**, the project's tested sign-off command (`signoff help`). It runs
every bench at the corners of the locked limits (`signoff/vicringmix.limits.toml`, an equal copy
of the specification's lock), holds each figure to its row, and plants the faults of
`tests/faults/`. Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending` with its reason.

## Files

- `cells/`: one subcircuit a file (`core`, `lobuf`, `rfbuf`, `ifamp`, `biasgen`, `lvlshift`, `coil`),
  and the analog top `vicringmix.sp` (instances only).
- `benches/`: plain ngspice decks, one a bench; `noise.py` runs the noise estimate's three decks;
  `seq_cosim.sv` presents seq.sv to d_cosim.
- `rtl/seq.sv`: the sequencer. `signoff/`: configuration, locked limits, pending list.
- `tests/`: `make_tb_args.sh` (make tb's refusals), `faults/` (planted faults).
- `docs/`: `failures.md` (design failures: symptom, cause, fix), `review.md` (the plan's review
  findings R1–R14 and what shows each), `results_table.py` (writes the table above).
  `doc/design_review.rst`: the second review of the plan.
