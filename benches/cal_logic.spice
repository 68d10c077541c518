* Calibration logic in Icarus, with its bench clock and inputs
* ngspice runs a d_cosim image once, so a deck that includes this file runs exactly one analysis.
.param ovr=0 ovr_until=10u trim_in_bit5=1 trim_in_bit4=0 trim_in_bit3=0 trim_in_bit2=0 trim_in_bit1=0 trim_in_bit0=0

* 25 MHz clock and override through 50 ohm with real edges
vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rclk clk_src clk 50
vovr ovr_src 0 pwl(0 {ovr*vdd} {ovr_until} {ovr*vdd} {ovr_until+200p} 0)
rovr ovr_src trim_override 50
* trim_in, mid-code unless the deck sets its bits
vtrim_in5 trim_in5 0 {trim_in_bit5*vdd}
vtrim_in4 trim_in4 0 {trim_in_bit4*vdd}
vtrim_in3 trim_in3 0 {trim_in_bit3*vdd}
vtrim_in2 trim_in2 0 {trim_in_bit2*vdd}
vtrim_in1 trim_in1 0 {trim_in_bit1*vdd}
vtrim_in0 trim_in0 0 {trim_in_bit0*vdd}

* bridges and the logic; the first node of each list is the vector's MSB
acal_in [rate trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 trim_override comp rst_n clk]
+ [drate dtrim_in5 dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0 doverride dcomp drst_n dclk] cal_adc
acal [drate dtrim_in5 dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0 doverride dcomp drst_n dclk]
+ [drate_reg dcal_done dcclk dhalf dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] cal_logic
acal_out [drate_reg dcal_done dcclk dhalf dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [rate_reg cal_done cclk_logic half trim5 trim4 trim3 trim2 trim1 trim0] cal_dac
* Switch the bridges at one threshold. Between two thresholds they output an unknown state, and Icarus takes
* 0 to x and x to 1 each as a rising edge, which clocks the logic twice on every edge.
.model cal_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
* Keep the output delay above the longest time step. d_cosim cannot undo a step, and with a shorter delay it cuts
* the step back to each logic output, which at 100 to 200 ps steps can land behind the time Icarus has reached.
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar_cosim.vvp"] delay=300p
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p
