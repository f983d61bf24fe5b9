# ------------------------------------------------------------------------------
# Makefile  Build, simulation and sign-off targets
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/redac.toml
COSIM   := build/cosim/redac_cosim.so
RTL     := rtl/redac_seq.sv rtl/redac_word.sv
HOST    := benches/cosim/redac_host.sv

.PHONY: all cosim typ test pytest logic-quick layout signoff corners core model inl-sweep any-network stress clean

all: cosim

# ---- Sequencer for co-simulation ----------------------------------------------
# vlnggen names its library after the first .v file, and these sources are .sv,
# so the library it writes as .so is renamed.
$(COSIM): $(RTL) $(HOST)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --timing -Wno-fatal --top-module redac_host \
	    ../../$(HOST) $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $(COSIM)

cosim: $(COSIM)

# ---- Typical conversion -------------------------------------------------------
typ: $(COSIM) layout
	signoff sim $(CONFIG) conv --corner tt --samples 0 --out build/signoff/typ | tee build/typ.log
	@grep -E '^conv tt:' build/typ.log | sed 's/^conv tt: //' | tr ',' '\n' \
	    | grep -E 'word_found|out_(16|511|512|1008)_mv' | sed 's/^ *//; s/=/ = /' | grep . \
	    || { echo "make typ: the conversion printed no outputs"; exit 1; }

# ---- Tests and sign-off -------------------------------------------------------
test: pytest logic-quick signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic-quick:
	rm -rf build/logic && mkdir -p build/logic
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module seq_quick_tb \
	    --Mdir build/logic -o seq_quick_tb tests/logic/seq_quick_tb.sv $(RTL) > build/logic/build.log 2>&1 \
	    || { tail -20 build/logic/build.log; exit 1; }
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module word_tb \
	    --Mdir build/logic/word -o word_tb tests/logic/word_tb.sv rtl/redac_word.sv > build/logic/word.log 2>&1 \
	    || { tail -20 build/logic/word.log; exit 1; }
	build/logic/seq_quick_tb | tee build/logic/run.log
	build/logic/seq_quick_tb +tau=22360 | tee -a build/logic/run.log
	build/logic/word/word_tb | tee -a build/logic/run.log
	@test "$$(grep -c '^PASS' build/logic/run.log)" = 3

# The configurations run side by side, so that the short one fills the cores
# that the long one leaves idle at its end. Each log is printed once both end.
signoff: $(COSIM) layout
	@mkdir -p build/logs; rm -f build/logs/signoff-*.log; pids=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|signoff/scratch*) continue;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config > build/logs/signoff-$$name.log"; \
	    ( start=$$(date +%s); signoff run $$config; status=$$?; \
	      echo "signoff run $$config: $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status ) \
	        > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/logs/signoff-*.log; exit $$status

# ---- Drawn core ---------------------------------------------------------------
layout:
	layout/build.sh redac_rcnet
	layout/build.sh redac_driver

core: layout
	signoff run signoff/redac_core.toml

# ---- Corners with mismatch ----------------------------------------------------
corners: $(COSIM) layout
	$(PYTHON) scripts/corners.py

# ---- Model ----------------------------------------------------------------------
model: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model | tee build/model.log
	@grep -E '^model tt:' build/model.log | sed 's/^model tt: //' | tr ',' '\n' \
	    | grep -E 'word_found|inl_max|dnl_max|inl_nodelay|dnl_nodelay|sndr_db|match_mid' | sed 's/^ *//; s/=/ = /' | grep . \
	    || { echo "make model: the model bench printed no figures"; exit 1; }

inl-sweep: layout
	$(PYTHON) scripts/inl_sweep.py

# Device voltages at ff_hot, outside sign-off
stress: $(COSIM) layout
	signoff sim benches/stress.toml stress --corner ff_hot --out build/stress

# A network from tests/cases/networks.toml, or any given by ARGS
CASE ?= redac_tt
any-network:
	$(PYTHON) scripts/any_network.py --case $(CASE) $(ARGS)

clean:
	rm -rf build spec
