#------------------------------------------------------------------------------
# seq.mk  the sequencer: d_cosim build, Icarus bench, checks
#------------------------------------------------------------------------------

# Keep the including Makefile's default goal.
_seq_default_goal := $(.DEFAULT_GOAL)

BUILD    ?= build
SEQ_DIR   = $(BUILD)/seq
SEQ_ROOT := $(abspath .)
NGSPICE  ?= ngspice
# ngspice's d_cosim bridge carries its own Icarus runtime (libvvp.so beside the code
# models): the sequencer is compiled by the Icarus of that version, whichever comes
# first on PATH (a distribution's older Icarus may stand before it).
SEQ_BRIDGE := $(firstword $(wildcard $(dir $(realpath $(shell command -v $(NGSPICE))))../lib/ngspice/libvvp.so))
SEQ_IVL    := $(shell grep -a -o -m1 -E '[0-9]+\.[0-9]+ \(stable\)' $(SEQ_BRIDGE) 2>/dev/null | head -1 | cut -d' ' -f1)
ifndef IVERILOG
IVERILOG := $(shell for iv in $$(which -a iverilog); do $$iv -V 2>&1 | grep -q "version $(SEQ_IVL) " && { echo $$iv; break; }; done)
endif
ifndef VVP
VVP := $(dir $(IVERILOG))vvp
endif
YOSYS    ?= yosys
SEQ_HD    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB   = $(SEQ_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: seq seq-icarus seq-cosim seq-gl seq-bench

seq: $(SEQ_DIR)/santos_seq_cosim

seq-icarus:
	@test -n "$(SEQ_IVL)" || { echo "error: no Icarus runtime version in ngspice's d_cosim bridge ($(or $(SEQ_BRIDGE),libvvp.so not found))" >&2; exit 1; }
	@test -n "$(IVERILOG)" || { echo "error: no iverilog of version $(SEQ_IVL) (the d_cosim bridge's) on PATH" >&2; exit 1; }

$(SEQ_DIR)/.spiceinit:
	@mkdir -p $(SEQ_DIR)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $@

# The wrapper comes first: its `timescale (1ps/1ps) then covers santos_seq too.
$(SEQ_DIR)/santos_seq_cosim: rtl/santos_seq_cosim.sv rtl/santos_seq.sv | seq-icarus
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s santos_seq_cosim -o $@ $^

$(SEQ_DIR)/seq_tb.vvp: tests/seq/santos_seq_tb.sv rtl/santos_seq.sv | seq-icarus
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s santos_seq_tb -o $@ $^

# signoff's bench `seq` (rows seq_bench, seq_reset): the same testbench, printing
# failures = N and unknown_outputs = N. A failing check is a figure, not a crash: the
# target fails only if the bench did not print both figures.
seq-bench: $(SEQ_DIR)/seq_tb.vvp
	cd $(SEQ_DIR) && { $(VVP) -n seq_tb.vvp > seq_bench.log 2>&1 || true; }; cat seq_bench.log; \
	  grep -q '^failures = [0-9]' seq_bench.log && grep -q '^unknown_outputs = [0-9]' seq_bench.log

# Like signoff: $ROOT becomes the project's root in the deck and in the included block
# (the Icarus file and the block's copy are this build's, for a BUILD other than build).
seq-cosim: $(SEQ_DIR)/santos_seq_cosim $(SEQ_DIR)/.spiceinit tests/seq/cosim.sp benches/seq_ams.spice
	sed -e 's|\$$ROOT/build/seq/santos_seq_cosim|$(abspath $(SEQ_DIR))/santos_seq_cosim|' \
	    -e 's|\$$ROOT|$(SEQ_ROOT)|g' benches/seq_ams.spice > $(SEQ_DIR)/seq_ams.spice
	sed -e 's|\$$ROOT/benches/seq_ams.spice|$(abspath $(SEQ_DIR))/seq_ams.spice|' \
	    -e 's|\$$ROOT|$(SEQ_ROOT)|g' tests/seq/cosim.sp > $(SEQ_DIR)/cosim.sp
	cd $(SEQ_DIR) && $(NGSPICE) -b cosim.sp > cosim.log 2>&1; rc=$$?; cat cosim.log; \
	  test $$rc -eq 0 && grep -q '^seq_cosim: PASS' cosim.log \
	  && ! grep -q -i -E '^(error|.*fatal)' cosim.log

$(SEQ_DIR)/seq_syn.v: rtl/santos_seq.sv
	@mkdir -p $(SEQ_DIR)
	$(YOSYS) -q -l $(SEQ_DIR)/seq_syn.log -p "read_slang $<; synth -top santos_seq -flatten; \
	  dfflibmap -liberty $(SEQ_LIB); abc -liberty $(SEQ_LIB); opt_clean; \
	  tee -o $(SEQ_DIR)/seq_syn_stat.txt stat -liberty $(SEQ_LIB); write_verilog -noattr $@"

$(SEQ_DIR)/seq_gl.vvp: tests/seq/santos_seq_tb.sv $(SEQ_DIR)/seq_syn.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -Wno-timescale -s santos_seq_tb -o $@ $^ \
	  $(SEQ_HD)/verilog/primitives.v $(SEQ_HD)/verilog/sky130_fd_sc_hd.v 2> $(SEQ_DIR)/seq_gl_build.log

seq-gl: $(SEQ_DIR)/seq_gl.vvp
	cd $(SEQ_DIR) && $(VVP) -n seq_gl.vvp > seq_gl.log 2>&1; rc=$$?; cat seq_gl.log; \
	  test $$rc -eq 0 && grep -q '^SEQ_TB PASS$$' seq_gl.log

.DEFAULT_GOAL := $(_seq_default_goal)
