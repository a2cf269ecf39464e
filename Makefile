# santos: 20 MHz one-pin Santos crystal oscillator macro for SKY130.
#
#   make            build everything from source, then the main job: the whole circuit
#                   (sequencer co-simulated) at tt in both speeds, with its figures
#   make test       what CI runs: unit tests, logic checks, then `signoff run` whole
#   make gmid       regenerate the gm/ID tables (docs/gmid/gmid_tt.csv)
#   make BENCH      one bench at one corner (CORNER=tt by default): negres run idd pd
#                   wake dead endelay reenable reg_detect buf_qual buf_duty
#
# Needs: ngspice 45 with d_cosim (ivlng), Icarus Verilog, Python 3 with numpy and pytest,
# the process kit under $PDK_ROOT ($PDK, default sky130A), and the sign-off tool `signoff`.

SHELL    := bash
PDK      ?= sky130A
export PDK
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/santos.toml
CORNER   ?= tt
BUILD    ?= build
BENCHES  := negres run idd pd wake dead endelay reenable reg_detect buf_qual buf_duty

.PHONY: all test kit gmid pytest pending $(BENCHES)

all: kit seq
	$(SIGNOFF) sim $(CONFIG) run --corner tt

# A missing kit stops every target that simulates, with the name of what is missing.
kit:
	@if [ -z "$(PDK_ROOT)" ]; then echo "error: PDK_ROOT is not set; point it at the folder that holds the kit $(PDK)" >&2; exit 1; fi
	@if [ ! -d "$(PDK_ROOT)/$(PDK)" ]; then echo "error: kit $(PDK) not found under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; fi
	@if [ ! -f "$(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice" ]; then echo "error: kit $(PDK) has no ngspice models (libs.tech/combined/sky130.lib.spice)" >&2; exit 1; fi

gmid: kit
	$(PYTHON) tools/gmid.py docs/gmid/gmid_tt.csv

pytest:
	$(PYTHON) -m pytest -q tests

$(BENCHES): kit seq
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: kit seq pytest seq-cosim
	@$(SIGNOFF) run $(CONFIG); rc=$$?; \
	  echo "== the specification table of this run (the figures that README.md and docs/ cite)"; \
	  cat build/signoff/santos/spec/table.md || rc=1; \
	  echo "== wall time of each bench (review R13)"; $(PYTHON) tools/bench_times.py build/signoff/santos; \
	  $(MAKE) --no-print-directory pending; exit $$rc

-include mk/*.mk
