# vicringmix: make targets as the chip team types them.
#   make tb BENCH=gain CORNER=tt_2v5_27C   one bench at one corner (signoff sim)
#   make wake                              the enable-to-ready bench with seq.sv in d_cosim, typical
#   make signoff                           signoff run on every configuration in signoff/
#   make test                              what CI runs: the make tests, then make signoff, then the pending list
#   make stab-neutralisation               stab bench at every corner, neutralisation -30 %, +30 %, none (record)
CONFIG  := signoff/vicringmix.toml
BENCH   ?= gain
CORNER  ?= tt_2v5_27C
PYTHON  ?= python3

# Bench and corner names, read from the configuration and its locked limits.
BENCHES := $(shell $(PYTHON) -c "import tomllib;print(' '.join(b['name'] for b in tomllib.load(open('$(CONFIG)','rb')).get('bench',[])))")
CORNERS := $(shell $(PYTHON) -c "import tomllib;print(' '.join(c['name'] for c in tomllib.load(open('signoff/vicringmix.limits.toml','rb'))['corner']))")

SEQ_VVP := build/seq/seq.vvp

.PHONY: tb wake signoff test rtl check-args times stab-neutralisation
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

tb: check-args rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

wake:
	$(MAKE) tb BENCH=wake CORNER=$(CORNER)

signoff: rtl
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; \
	done; exit $$rc

test: rtl
	bash tests/make_tb_args.sh
	@rc=0; $(MAKE) --no-print-directory signoff || rc=$$?; \
	$(MAKE) --no-print-directory times; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; exit $$rc

# Wall time of every bench run of the last sign-off, slowest first (from its run folders).
times:
	@echo "== bench run times of the last sign-off, seconds, slowest first"
	@for cmd in build/signoff/*/spec/*/*/*.log.cmd; do \
	  [ -f "$$cmd" ] || continue; log=$${cmd%.cmd}; [ -f "$$log" ] || continue; \
	  d=$$(dirname $$cmd); echo "$$(( $$(stat -c %Y $$log) - $$(stat -c %Y $$cmd) )) $${d#build/signoff/}"; \
	done | sort -rn

# Record, not CI: the stab bench at every corner with lobuf's neutralisation capacitors at -30 % and
# +30 % (review V3), and with none (must fail), written to doc/stab_neutralisation.md. A failing run is recorded too; a run
# that gives no value makes the target fail.
STAB_OUT := build/stab_neutralisation
STAB_JOBS ?= 2
comma := ,
CORNER_LIST = $(subst $(eval) ,$(comma),$(CORNERS))
stab-neutralisation: rtl
	-signoff sim $(CONFIG) stab --corner $(CORNER_LIST) --at kneut=0.01,0.7,1.3 -j $(STAB_JOBS) --out $(STAB_OUT)
	$(PYTHON) benches/stab_record.py $(STAB_OUT) $(CORNER_LIST) > doc/stab_neutralisation.md.new
	mv doc/stab_neutralisation.md.new doc/stab_neutralisation.md
