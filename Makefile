# vicringmix: make targets as the chip team types them.
#   make tb BENCH=gain CORNER=tt_2v5_27C   one bench at one corner (signoff sim)
#   make wake                              the enable-to-ready bench with seq.sv in d_cosim, typical
#   make signoff                           signoff run on both configurations in signoff/
#   make test                              what CI runs: the make tests and the measurements' tests, then make signoff,
#                                          then make times and the pending list
#   make times                             every bench run of the last sign-off and their sum against the budget of
#                                          120 thread-minutes (benches/times.py)
#   make floorplan                         the macro's floor plan drawn (layout/macro.tcl), the top's routes checked against it
#   make route-spread                      gain, soa, offset at three corners, every route's series L at 0.7x, 1x, 1.3x (record)
#   make gate-z                            the ring's gate impedance at 77 GHz, extracted against the drawn instances (record)
#   make crossings                         the blocks' benches at the specification's crossings (record)
#   make stab-neutralisation               stab bench at every corner, neutralisation -30 %, 1, +30 %, none (record)
#   make halfstep                          soa and p1db at their own step and at half of it (record)
CONFIG  := signoff/vicringmix.toml
BENCH   ?= gain
CORNER  ?= tt_2v5_27C
PYTHON  ?= python3

# Bench and corner names, read from the configuration and its locked limits.
BENCHES := $(shell $(PYTHON) -c "import tomllib;print(' '.join(b['name'] for b in tomllib.load(open('$(CONFIG)','rb')).get('bench',[])))")
CORNERS := $(shell $(PYTHON) -c "import tomllib;print(' '.join(c['name'] for c in tomllib.load(open('signoff/vicringmix.limits.toml','rb'))['corner']))")

SEQ_VVP := build/seq/seq.vvp
CORE_GDS := build/layout/core.gds

.PHONY: tb wake signoff test rtl check-args times record-windows layout pex core-png stab-neutralisation \
        floorplan floorplan-png route-spread gate-z
all: rtl

rtl: $(SEQ_VVP)

# The sequencer compiled for d_cosim (Icarus): one input and one output vector.
$(SEQ_VVP): rtl/seq.sv benches/seq_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s seq_cosim rtl/seq.sv benches/seq_cosim.sv

check-args:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) \
	  echo "make tb: unknown bench '$(BENCH)'; valid benches: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) \
	  echo "make tb: unknown corner '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2;; esac

tb: check-args rtl $(CORE_GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

wake:
	$(MAKE) tb BENCH=wake CORNER=$(CORNER)

# Both configurations. vicringmix, the longer, runs first with one worker a core: make times
# counts each run's wall time, and a ninth simulation on eight cores made every run of the spec
# phase slower. Its planted faults rerun few runs (replica_source one model run, at the one corner
# of model_conv_gain; neutralisation_dropped five short stab runs), so once vicringmix plants
# them, which leaves most cores idle, core runs beside it with the cores less three, at least
# two (five on eight: its five gain runs in one round; two on two, so that neither core idles
# while core's gain runs). Each run's output goes to build/signoff-logs/NAME.log and is printed
# whole when both have ended; either failing fails the target.
SIGNOFF_LOGS := build/signoff-logs
signoff: rtl $(CORE_GDS)
	@mkdir -p $(SIGNOFF_LOGS); rm -rf build/signoff/vicringmix/faults
	@echo "== signoff run signoff/vicringmix.toml (log $(SIGNOFF_LOGS)/vicringmix.log), then signoff/core.toml beside its faults"
	@signoff run -j $$(nproc) signoff/vicringmix.toml > $(SIGNOFF_LOGS)/vicringmix.log 2>&1 & pid=$$!; \
	while kill -0 $$pid 2>/dev/null && [ ! -d build/signoff/vicringmix/faults ]; do sleep 5; done; \
	cj=$$(( $$(nproc) - 3 )); [ $$cj -ge 2 ] || cj=2; \
	rc=0; signoff run -j $$cj signoff/core.toml > $(SIGNOFF_LOGS)/core.log 2>&1 || rc=1; \
	wait $$pid || rc=1; \
	for n in core vicringmix; do echo "== signoff run signoff/$$n.toml"; cat $(SIGNOFF_LOGS)/$$n.log; done; exit $$rc

# The measurements' own tests (review X3), each on inputs of known answer in tests/cases/: the
# damping fit, the tone fit, the noise cascade, the model bench's figures, make times' sum, the
# gain and offset decks' own Fourier and averaging lines (if_measure), and the half-step bench's
# halving of a deck's step and its difference (halfstep).
MEASUREMENT_TESTS := stab_fit tone_fit noise_cascade model_figures times if_measure halfstep
test: rtl layout floorplan
	bash tests/make_tb_args.sh
	$(LAYOUT_PY) tests/floorplan_check_test.py
	@for t in $(MEASUREMENT_TESTS); do echo "== tests/$${t}_test.py"; $(PYTHON) tests/$${t}_test.py || exit 1; done
	@rc=0; $(MAKE) --no-print-directory signoff || rc=$$?; \
	$(MAKE) --no-print-directory times || rc=1; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$rc

# Records of the measurement windows (review V5, V6), not CI: the offset bench's window against
# one 6 ns later (3 mismatch samples at tt), and the gain bench's 3 ns settle against 10 ns at
# ss_2v375_125C and ff_2v625_m40C. Figures land in build/records/; doc/records.md keeps them.
record-windows: rtl
	@mkdir -p build/records
	signoff sim signoff/records/windows.toml offset_window --samples 3 --out build/records/offset_window
	signoff sim signoff/records/windows.toml gain_window --out build/records/gain_window

# Wall time of every bench run of the last sign-off (both configurations, faults included),
# slowest first, then their sum in thread-minutes (each run is one ngspice thread; the budget is
# 120 thread-minutes, issue 15). A run's time is its log's last write less its command file's; a
# fault's own run and patch logs and signoff sim's folders are left out. A sum over the budget
# fails unless signoff/pending has its row ci_thread_minutes (review W6); no run, or a run whose
# log is missing or unreadable, fails (benches/times.py, tested by tests/times_test.py).
times:
	@$(PYTHON) benches/times.py build/signoff signoff/pending

# The ring geometry sweep (the specification's "Commands"): ring nMOS length, finger width and
# finger count on the kit's RF card, at most GEOMETRY_JOBS one-thread ngspice runs at a time.
# Writes build/geometry/ (decks, logs, table.csv), the record doc/geometry.md and its plot
# doc/geometry.png. Not part of make test.
GEOMETRY_JOBS ?= 8
.PHONY: geometry
geometry:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/geometry.py --jobs $(GEOMETRY_JOBS) --command "make geometry"

# The drawn core: Magic (batch) runs layout/core.tcl, which builds the core from the kit's
# generators and writes build/layout/core.gds; its log keeps the 77 GHz route lengths.
LAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
MAGICRC   := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# make layout always draws anew (CI, and the layout fault's copy); the benches' targets take the
# file, drawn only when a source is newer, so that one run never deletes the GDS under another.
layout:
	@rm -f $(CORE_GDS)
	@$(MAKE) --no-print-directory $(CORE_GDS)

$(CORE_GDS): layout/core.tcl layout/kit.py cells/core.sp
	@mkdir -p build/layout
	@rm -f $(CORE_GDS)
	LAYOUT_PY=$(LAYOUT_PY) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	  </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^core.tcl: wrote $(CORE_GDS)' build/layout/magic.log && test -s $(CORE_GDS) \
	  || { tail -20 build/layout/magic.log; echo "make layout: $(CORE_GDS) was not written" >&2; exit 1; }
	@grep -E '^(route|core.tcl)' build/layout/magic.log

# C-only extraction of the core (build/extracted/core.spice), through signoff's match.
pex: $(CORE_GDS)
	signoff extract signoff/core.toml core

# The layout plot of the datasheet.
core-png: $(CORE_GDS)
	$(LAYOUT_PY) layout/png.py $(CORE_GDS) doc/core_layout.png

# The macro's floor plan (review W1): Magic runs layout/macro.tcl, which places the drawn core and
# draws every other block as an outline with its ports, every route between blocks on its metal
# at its width, and the macro's pins (build/layout/macro.gds, not committed); then
# layout/floorplan_check.py fails if a route of the analog top (cells/vicringmix.sp) differs from
# the drawing in length (over 2 %), width or layer, or a port it names lies on another edge.
MACRO_GDS := build/layout/macro.gds
floorplan: $(CORE_GDS)
	@rm -f $(MACRO_GDS)
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/macro.tcl </dev/null >build/layout/macro.log 2>&1 \
	  || { tail -20 build/layout/macro.log; exit 1; }
	@grep -q '^macro.tcl: wrote $(MACRO_GDS)' build/layout/macro.log && test -s $(MACRO_GDS) \
	  || { tail -20 build/layout/macro.log; echo "make floorplan: $(MACRO_GDS) was not written" >&2; exit 1; }
	@grep -E '^floorplan: macro' build/layout/macro.log
	$(LAYOUT_PY) layout/floorplan_check.py $(MACRO_GDS) cells/vicringmix.sp build/layout/core_routes.txt

# The floor plan's plot (doc/floorplan.png).
floorplan-png: floorplan
	$(LAYOUT_PY) layout/floorplan_png.py $(MACRO_GDS) doc/floorplan.png 600

# Record, not CI: the gain, soa and offset benches at tt, ss_2v375_125C and ff_2v625_m40C with the
# series L of every route (cell wire: between blocks, inside rfbuf and lobuf, the core's own)
# scaled by lscale = 0.7, 1 and 1.3 (review W1), offset with 3 mismatch samples (gain and soa
# with none: --samples 0 leaves out the rows that draw samples); written to doc/route_spread.md.
# A run that gives no value is recorded and makes the target fail.
ROUTE_OUT     := build/route_spread
ROUTE_CORNERS := tt_2v5_27C,ss_2v375_125C,ff_2v625_m40C
ROUTE_JOBS    ?= 4
route-spread: rtl $(CORE_GDS)
	-signoff sim signoff/records/route_spread.toml gain soa --corner $(ROUTE_CORNERS) \
	  --at lscale=0.7,1,1.3 --samples 0 -j $(ROUTE_JOBS) --out $(ROUTE_OUT)/chain
	-signoff sim signoff/records/route_spread.toml offset --corner $(ROUTE_CORNERS) \
	  --at lscale=0.7,1,1.3 --samples 3 -j $(ROUTE_JOBS) --out $(ROUTE_OUT)/offset
	$(PYTHON) benches/route_spread_record.py $(ROUTE_OUT) $(ROUTE_CORNERS) > doc/route_spread.md.new
	mv doc/route_spread.md.new doc/route_spread.md

# Record, not CI: the ring's gate impedance at 77 GHz (review W2), tt: the extracted core (as the
# benches simulate it) against its drawn instances put back on the extracted nets, and the
# schematic; doc/gate_z.md. GATE_RX is the series resistance the top carries at each gate node.
GATE_RX := $(shell sed -n "s/^.param rx_gate=\([0-9.]*\).*/\1/p" cells/wire.sp)
gate-z: $(CORE_GDS)
	signoff extract signoff/core.toml core
	$(PYTHON) benches/gate_z_record.py drawn build/extracted/core.spice build/gate_z/core_drawn.spice
	signoff sim signoff/records/gate_z.toml gate_z --corner tt_2v5_27C --out build/gate_z/ext
	signoff sim signoff/records/gate_z.toml gate_z --corner tt_2v5_27C --schematic --out build/gate_z/sch
	$(PYTHON) benches/gate_z_record.py report build/gate_z $(GATE_RX) > doc/gate_z.md.new
	mv doc/gate_z.md.new doc/gate_z.md

# Record, not CI: the stab bench at every corner and at the crossing of fast HBTs with MIM at +10 %
# (xing_ff_2v625_m40C_rcwcs of the crossings' records configuration, review X2) with lobuf's
# neutralisation capacitors at -30 %, 1 and +30 % (review V3), and with none (must fail), written to
# doc/stab_neutralisation.md. The margin asked of the collector network: q_max at most 25 at -30 %
# and +30 % and at that crossing (review X2). A failing run is recorded too; a run that gives no
# value makes the target fail.
STAB_OUT := build/stab_neutralisation
STAB_JOBS ?= 2
STAB_CORNERS = $(CORNER_LIST),xing_ff_2v625_m40C_rcwcs
comma := ,
CORNER_LIST = $(subst $(eval) ,$(comma),$(CORNERS))
stab-neutralisation: rtl $(CORE_GDS)
	-signoff sim signoff/records/crossings.toml stab --corner $(STAB_CORNERS) --at kneut=0.01,0.7,1,1.3 -j $(STAB_JOBS) --out $(STAB_OUT)
	$(PYTHON) benches/stab_record.py $(STAB_OUT) $(STAB_CORNERS) > doc/stab_neutralisation.md.new
	mv doc/stab_neutralisation.md.new doc/stab_neutralisation.md

# Record, not CI: the soa bench at tt and ss_2v375_125C and the p1db bench at tt, each at its own
# step and at half of it (benches/halfstep.py, signoff/records/halfstep.toml), as the sign-off's row
# gain_step_error checks the gain bench. Figures land in build/halfstep/; doc/records.md keeps them.
HALFSTEP_JOBS ?= 3
.PHONY: halfstep
halfstep: rtl $(CORE_GDS)
	signoff sim signoff/records/halfstep.toml soa_halfstep p1db_halfstep -j $(HALFSTEP_JOBS) --out build/halfstep

# Record, not CI: the specification's crossings (slow and cold at high supply, fast and hot at low
# supply, passives against transistors, MOS against HBT), the corners of
# signoff/records/crossings.toml. The chain benches gain, soa, noise and wake at every crossing (one
# signoff sim, so that the runs share the workers); pd at the hot ones; stab where the HBTs are fast
# (bcs). The runs land in build/crossings/{chain,pd,stab}; benches/crossings_record.py writes
# doc/crossings.md from them, recording a run that gave no figure before the target fails on it.
# At most CROSSINGS_JOBS one-thread runs at a time.
CROSSINGS_CONFIG := signoff/records/crossings.toml
CROSSINGS_OUT    := build/crossings
CROSSINGS_JOBS   ?= $(shell nproc)
XING_ALL  := xing_ss_2v625_m40C_wcs,xing_ff_2v375_125C_bcs,xing_ff_2v625_m40C_rcwcs,xing_ss_2v375_125C_rcbcs,xing_ssmos_bcshbt_2v625_m40C,xing_ffmos_wcshbt_2v375_125C,xing_ffmos_wcshbt_2v375_125C_rcwcs,xing_ffmos_wcshbt_2v375_125C_rcbcs
XING_HOT  := xing_ff_2v375_125C_bcs,xing_ss_2v375_125C_rcbcs,xing_ffmos_wcshbt_2v375_125C,xing_ffmos_wcshbt_2v375_125C_rcwcs,xing_ffmos_wcshbt_2v375_125C_rcbcs
XING_BCS  := xing_ff_2v375_125C_bcs,xing_ff_2v625_m40C_rcwcs,xing_ssmos_bcshbt_2v625_m40C
XING_PLAN := gain:$(XING_ALL) soa:$(XING_ALL) noise:$(XING_ALL) wake:$(XING_ALL) pd:$(XING_HOT) stab:$(XING_BCS)
.PHONY: crossings
crossings: rtl $(CORE_GDS)
	@rm -rf $(CROSSINGS_OUT); mkdir -p $(CROSSINGS_OUT)
	@start=$$(date +%s); \
	for g in "chain:gain soa noise wake:$(XING_ALL)" "pd:pd:$(XING_HOT)" "stab:stab:$(XING_BCS)"; do \
	  n=$${g%%:*}; r=$${g#*:}; b=$${r%%:*}; c=$${r#*:}; \
	  echo "== crossings: $$b at $$c ($(CROSSINGS_OUT)/$$n)"; \
	  signoff sim $(CROSSINGS_CONFIG) $$b --corner $$c -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/$$n \
	    > $(CROSSINGS_OUT)/$$n.out 2>&1 || echo "crossings: signoff sim $$b: exit status $$?"; \
	done; echo "crossings: the runs took $$(( ($$(date +%s) - start) / 60 )) minutes with CROSSINGS_JOBS=$(CROSSINGS_JOBS)"
	@$(MAKE) --no-print-directory crossings-doc

# doc/crossings.md anew from the run folders as they are (no simulation): the latest run of each
# bench at each crossing counts, a rerun's folder under $(CROSSINGS_OUT) included.
.PHONY: crossings-doc
crossings-doc:
	CROSSINGS_JOBS=$(CROSSINGS_JOBS) $(PYTHON) benches/crossings_record.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) $(XING_PLAN) > doc/crossings.md.new; \
	  rc=$$?; mv doc/crossings.md.new doc/crossings.md; exit $$rc

# The datasheet, doc/datasheet.md and its plots (doc/*.png), from the last sign-off run of both
# configurations (build/signoff/vicringmix/ and build/signoff/core/), or from the folder given
# as SIGNOFF_BUILD. Runs no simulation; a run that lacks a report or a section stops it.
SIGNOFF_BUILD ?= build/signoff
.PHONY: datasheet band
datasheet:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/datasheet.py $(SIGNOFF_BUILD)

# Record, not CI: the gain bench at tt across the band, the LO and the RF moved together (IF
# 100 MHz), at most BAND_JOBS one-thread runs at a time. Each point is LO:RF in GHz; every LO is a
# multiple of 0.2 GHz, so the bench's 5 ns window holds whole LO periods. Writes doc/band.md and
# doc/band.png; a point that gives no figure is recorded and makes the target fail.
BAND_OUT    := build/band
BAND_POINTS := 76.0:76.1 77.0:77.1 78.0:78.1 79.0:79.1 80.0:80.1 80.8:80.9
BAND_JOBS   ?= 2
band: rtl $(CORE_GDS)
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@rm -rf $(BAND_OUT); mkdir -p $(BAND_OUT)
	-printf '%s\n' $(BAND_POINTS) | xargs -P $(BAND_JOBS) -I{} sh -c 'lo=$${1%:*}; rf=$${1#*:}; \
	  signoff sim $(CONFIG) gain --corner tt_2v5_27C --at f_lo=$${lo}G --at f_rf=$${rf}G \
	  --out $(BAND_OUT)/lo$$lo > $(BAND_OUT)/lo$$lo.out 2>&1; echo "band: LO $$lo GHz, RF $$rf GHz: exit $$?"' sh {}
	$(PYTHON) doc/datasheet.py --band $(BAND_OUT)

# The sequencer alone (both are command benches of signoff/vicringmix.toml, run once, no analog
# corner): its self-checking bench around the model in Icarus, and the stock OpenROAD flow on
# ihp-sg13g2 (flow/seq_flow.sh, a few minutes; work folder build/signoff/vicringmix.sim.seq_flow).
.PHONY: seq-tb seq-flow
seq-tb:
	signoff sim $(CONFIG) seq_tb
seq-flow:
	signoff sim $(CONFIG) seq_flow

# The real-number model (model/vicringmix_model.sv, seq.sv inside): the model bench fits it from
# block simulations at one corner, runs it in Icarus and compares it with one chain transient
# (benches/model.py). The fit stays in the run folder:
#   build/signoff/vicringmix.sim.model/spec/model/CORNER/vicringmix_model.params
# make twotone: a record, not CI: the two-tone and 1 dB runs of the model with the fit of the
# last make model at tt (make model first if there is none), or with the fit given as FIT (for
# one of a sign-off run: build/signoff/vicringmix/spec/model/tt_2v5_27C/vicringmix_model.params),
# doc/twotone.md and doc/twotone.png.
MODEL_FIT = build/signoff/vicringmix.sim.model/spec/model/$(1)/vicringmix_model.params
FIT ?= $(call MODEL_FIT,tt_2v5_27C)
.PHONY: model twotone
model: rtl $(CORE_GDS)
	@$(MAKE) --no-print-directory check-args BENCH=model CORNER=$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER)
	@test -s $(call MODEL_FIT,$(CORNER)) && echo "make model: the fit is $(call MODEL_FIT,$(CORNER))"

twotone:
	@test -s $(FIT) || { [ "$(origin FIT)" = file ] && $(MAKE) --no-print-directory model CORNER=tt_2v5_27C; } \
	  || { echo "make twotone: no fit at $(FIT)" >&2; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) model/twotone.py $(FIT)
