#------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for santos_seq
#------------------------------------------------------------------------------

FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = santos_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_SRC)/../rtl/santos_seq.sv
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ----
# The kit's hd views nearest to 1.62 and 1.98 V (it has none above 1.95 V or
# 100 C). At 1.60 V the cells are slower cold than hot, so the slow corner is
# ss at -40 C.
FLOW_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(FLOW_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(FLOW_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan ----
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# ---- run ----
# At most 4 threads: ngspice benches share the machine in CI.
export OR_SEED   = 1
export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
