# Calibration logic constraints

set clk_period 40

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Comparator clock
# cclk is clk passed by the AND gate, so it is declared as a clock forwarded to
# its port. The comparator's data comes back on comp, which is timed from clk.
# Note that the gate's enable is not timed, because OpenSTA infers no gating
# check on a gate that drives only a port.
create_generated_clock -name cclk -combinational -source [get_ports clk] [get_ports cclk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The analog neighbours drive and load the ports through unit inverters and short wires.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {rst_n comp trim_override trim_in[*] rate}]
set_load 0.01 [all_outputs]

# Comparator decision
# The StrongARM resolves and its latch holds q within the high half of cclk,
# and the decision is taken one clock after the strobe. The minimum takes no
# credit for the gate and comparator delays.
set_input_delay -clock clk -max 20 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]

# Static controls
# The override, the forced code and RATE come from on-die configuration
# registers clocked by clk, a fifth of the period away.
set_input_delay -clock clk -max 8 [get_ports {trim_override trim_in[*] rate}]
set_input_delay -clock clk -min 0 [get_ports {trim_override trim_in[*] rate}]

# Reset pin
# rst_n asserts asynchronously and its release is synchronised by two flops, so
# only a bound on its wiring is kept and no hold or removal is checked.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DAC code and half step
# The offset DAC and the comparator input must settle before the next strobe,
# so the code leaves the logic within the first quarter of the period.
set_output_delay -clock clk -max 30 [get_ports {trim[*] half}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] half}]

# Calibration status
# CAL_DONE is read by the receiver's control logic on clk, half a period away.
set_output_delay -clock clk -max 20 [get_ports cal_done]
set_output_delay -clock clk -min 0 [get_ports cal_done]

# Range select
# RATE_Q drives the range switches of the TIA and the bias block, which move
# only while reset is held and settle within a few ns, so it is given half a
# period like CAL_DONE. The same bound covers RATE passing straight through to
# RATE_Q during reset.
set_output_delay -clock clk -max 20 [get_ports rate_q]
set_output_delay -clock clk -min 0 [get_ports rate_q]
