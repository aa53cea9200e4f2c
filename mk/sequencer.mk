# ---------------------------------------------------------------------------
# sequencer.mk  sequencer image for d_cosim, its benches and its flow
# ---------------------------------------------------------------------------

RTL_DIR      := $(BUILD)/rtl
SEQUENCER_SV := rtl/sequencer.sv

.PHONY: rtl sequencer-test sequencer-flow

rtl: $(RTL_DIR)/sequencer

# ngspice's ivlng loads this vvp image by path (benches/lib/sequencer.spice)
$(RTL_DIR)/sequencer: $(SEQUENCER_SV)
	mkdir -p $(RTL_DIR)
	iverilog -g2012 -Wall -o $@ $<

sequencer-test:
	python3 -m readout.sequencer_bench $(RTL_DIR)/bench

# Runs in build/flow on two cores
sequencer-flow:
	bash flow/run_flow.sh
