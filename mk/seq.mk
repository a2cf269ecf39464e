#------------------------------------------------------------------------------
# seq.mk  the sequencer: d_cosim build, Icarus bench, checks
#------------------------------------------------------------------------------

# Keep the including Makefile's default goal.
_seq_default_goal := $(.DEFAULT_GOAL)

BUILD    ?= build
SEQ_DIR   = $(BUILD)/seq
SEQ_ROOT := $(abspath .)
IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
YOSYS    ?= yosys
SEQ_HD    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB   = $(SEQ_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: seq seq-cosim seq-gl seq-bench

seq: $(SEQ_DIR)/santos_seq_cosim

$(SEQ_DIR)/.spiceinit:
	@mkdir -p $(SEQ_DIR)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $@

# The wrapper comes first: its `timescale (1ps/1ps) then covers santos_seq too.
$(SEQ_DIR)/santos_seq_cosim: rtl/santos_seq_cosim.sv rtl/santos_seq.sv
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s santos_seq_cosim -o $@ $^

$(SEQ_DIR)/seq_tb.vvp: tests/seq/santos_seq_tb.sv rtl/santos_seq.sv
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s santos_seq_tb -o $@ $^

# signoff's bench `seq` (rows seq_bench, seq_reset): the same testbench, printing
# failures = N and unknown_outputs = N. A failing check is a figure, not a crash: the
# target fails only if the bench did not print both figures.
seq-bench: $(SEQ_DIR)/seq_tb.vvp
	cd $(SEQ_DIR) && { $(VVP) -n seq_tb.vvp > seq_bench.log 2>&1 || true; }; cat $(SEQ_DIR)/seq_bench.log; \
	  grep -q '^failures = [0-9]' $(SEQ_DIR)/seq_bench.log && grep -q '^unknown_outputs = [0-9]' $(SEQ_DIR)/seq_bench.log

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
