# Sequencer: co-simulation image, logic bench and the stock OpenROAD flow

PYTHON ?= python3
SEQUENCER_RTL := rtl/waksar_sequencer.sv
COSIM_RTL := rtl/waksar_sequencer_cosim.sv

.PHONY: rtl logic flow

rtl: build/rtl/waksar_sequencer_cosim.vvp

# The wrapper goes first, so that its timescale covers the sequencer too
build/rtl/waksar_sequencer_cosim.vvp: $(COSIM_RTL) $(SEQUENCER_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(COSIM_RTL) $(SEQUENCER_RTL)

logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py
