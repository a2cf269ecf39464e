# buf.mk: the clock buffer santos_buf (ip/santos_buf.spice) and its benches.
# Included by the top Makefile (-include mk/*.mk); also runs alone: make -f mk/buf.mk buf-check
#
#   make buf-check    buf_qual at the five corners of the limits file, then at tt with
#                     -40 and 125 C (qualification swing, runts, edges below, duty at
#                     1.1 x, wake settling, current, load on XG); about 3 min on 2 cores
#   make buf-duty     buf_duty (duty at 0.2 to 0.8 Vpp, slow ramp through the gate opening)
#                     at the same corners; about 5 min on 2 cores. Needs the bench entry
#                     [[bench]] name = "buf_duty", deck = "benches/buf_duty.sp" in
#                     signoff/santos.toml.
# Figures land in build/buf/signoff*/ (spec/table.md, spec/values.csv and each run's log).
# signoff prints the figures; the tolerances are in each deck's header until rows exist.

_buf_default_goal := $(.DEFAULT_GOAL)

SIGNOFF     ?= signoff
CONFIG      ?= signoff/santos.toml
BUILD       ?= build
BUF_DIR      = $(BUILD)/buf
BUF_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
BUF_JOBS    ?= 2

.PHONY: buf-check buf-duty

buf-check:
	$(SIGNOFF) sim $(CONFIG) buf_qual --corner $(BUF_CORNERS) -j $(BUF_JOBS) --out $(BUF_DIR)/signoff
	$(SIGNOFF) sim $(CONFIG) buf_qual --corner tt --at temp=-40,125 -j $(BUF_JOBS) --out $(BUF_DIR)/signoff_temp

buf-duty:
	@grep -q 'benches/buf_duty.sp' $(CONFIG) || { echo "error: $(CONFIG) has no bench buf_duty (deck benches/buf_duty.sp)" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) buf_duty --corner $(BUF_CORNERS) -j $(BUF_JOBS) --out $(BUF_DIR)/signoff_duty
	$(SIGNOFF) sim $(CONFIG) buf_duty --corner tt --at temp=-40,125 -j $(BUF_JOBS) --out $(BUF_DIR)/signoff_duty_temp

.DEFAULT_GOAL := $(_buf_default_goal)
