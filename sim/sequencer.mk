# sequencer testbench around the column model, and the sequencer's OpenROAD flow

SEQUENCER_BENCH := build/sim/sequencer_tb.vvp
SEQUENCER_SOURCES := sim/sequencer_tb.sv model/caplux_column.sv model/caplux_pixel.sv \
	model/caplux_calibration_source.sv model/caplux_readout.sv rtl/sequencer.sv

.PHONY: sequencer-compile sequencer-bench sequencer-bench-count sequencer-flow

# Compiled on every run, so a patched copy of the RTL is never tested through an old build.
# The RTL has no timescale of its own and takes the bench's, which -Wall would report.
sequencer-compile:
	@mkdir -p $(dir $(SEQUENCER_BENCH))
	iverilog -g2012 -Wall -Wno-timescale -s sequencer_tb -o $(SEQUENCER_BENCH) $(SEQUENCER_SOURCES)

sequencer-bench: sequencer-compile
	vvp -n $(SEQUENCER_BENCH)

# For signoff, which reads the printed count itself and takes a fatal end as a run without a value
sequencer-bench-count: sequencer-compile
	vvp -n $(SEQUENCER_BENCH) +count_only

sequencer-flow:
	scripts/sequencer_flow.sh
