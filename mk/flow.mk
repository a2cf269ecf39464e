#------------------------------------------------------------------------------
# flow.mk  the sequencer through the stock OpenROAD flow
#------------------------------------------------------------------------------

.PHONY: flow

# signoff's bench `flow` runs the same script in its own folder.
flow:
	flow/run.sh $(BUILD)/flow
