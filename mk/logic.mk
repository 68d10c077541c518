# Calibration logic build

LOGIC_SOURCES := rtl/cal_sar_cosim.sv rtl/cal_sar.sv
LOGIC_COSIM := build/rtl/cal_sar_cosim.vvp

.PHONY: logic
logic: $(LOGIC_COSIM)

# Compile the d_cosim image
# d_cosim loads this file through sim_args of its model card, with the path
# taken from the directory that ngspice runs in.
$(LOGIC_COSIM): $(LOGIC_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s cal_sar_cosim -o $@ $(LOGIC_SOURCES)
