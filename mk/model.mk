#------------------------------------------------------------------------------
# model.mk  the Verilog-A model and the sequencer for its benches
#------------------------------------------------------------------------------

_model_default_goal := $(.DEFAULT_GOAL)

MODEL_DIR  = $(BUILD)/model
OPENVAF   ?= openvaf

.PHONY: model

model: $(MODEL_DIR)/santos_xo.osdi $(MODEL_DIR)/santos_seq_cosim.so

$(MODEL_DIR)/santos_xo.osdi: model/santos_xo.va
	@mkdir -p $(MODEL_DIR)
	$(OPENVAF) $< -o $@

# The model benches co-simulate the sequencer through Verilator: with the model's fast
# CLK_RAW edges, Icarus's d_cosim shim reported time reversals and ran twice as long.
# vlnggen names its output after the first file ending in .v: with .sv files only it
# writes .so.
$(MODEL_DIR)/santos_seq_cosim.so: rtl/santos_seq_cosim.sv rtl/santos_seq.sv
	@rm -rf $(MODEL_DIR)/vlnggen; mkdir -p $(MODEL_DIR)/vlnggen
	cd $(MODEL_DIR)/vlnggen && $(NGSPICE) vlnggen $(abspath $^) > vlnggen.log 2>&1; \
	  test -s .so || { tail -20 vlnggen.log; echo "error: vlnggen built no library" >&2; exit 1; }
	mv $(MODEL_DIR)/vlnggen/.so $@

.DEFAULT_GOAL := $(_model_default_goal)
