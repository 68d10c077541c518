Calibration logic alone, through d_cosim
.param vdd=1.2 planted=45
.csparam vdd={vdd} planted={planted}

vsupply vdd 0 {vdd}

* Clock and reset
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 19.9n 40n)
rclock clock_source clk 50
cw_clk clk 0 20f
vreset reset_source 0 pwl(0 0 100n 0 100.1n {vdd})
rreset reset_source rst_n 1k
cw_rst_n rst_n 0 20f

* Override off, trim_in at 17, RATE low
vlow low 0 0
rrate low rate 1k
rtrim_override low trim_override 1k
rtrim_in5 low trim_in5 1k
rtrim_in4 vdd trim_in4 1k
rtrim_in3 low trim_in3 1k
rtrim_in2 low trim_in2 1k
rtrim_in1 low trim_in1 1k
rtrim_in0 vdd trim_in0 1k

* Logic through d_cosim
aenter [rate trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 trim_override comp rst_n clk]
+ [d_rate d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_trim_override d_comp d_rst_n d_clk]
+ to_digital
alogic [d_rate d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_trim_override d_comp d_rst_n
+ d_clk] [d_rate_q d_cal_done d_cclk d_half d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
aleave [d_rate_q d_cal_done d_cclk d_half d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [rate_q cal_done cclk half trim5 trim4 trim3 trim2 trim1 trim0] to_analog

.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar_cosim.vvp"] delay=200p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

cw_rate_q rate_q 0 10f
cw_cal_done cal_done 0 10f
cw_cclk cclk 0 50f
cw_half half 0 10f
cw_trim5 trim5 0 10f
cw_trim4 trim4 0 10f
cw_trim3 trim3 0 10f
cw_trim2 trim2 0 10f
cw_trim1 trim1 0 10f
cw_trim0 trim0 0 10f

* Comparator model
* The trial code is rebuilt from the trim outputs and compared with the
* planted code. A flip-flop on the analog cclk holds the answer, so a missing
* or late strobe shows up as a wrong code.
bcode code 0 v = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}
babove above 0 v = {vdd} * u(v(code) - {planted} - 0.5)
asense [above cclk] [d_above d_strobe] to_digital
alatch d_above d_strobe null null d_q d_qb latch_model
.model latch_model d_dff clk_delay=3n rise_delay=100p fall_delay=100p ic=0
aq [d_q] [q] to_analog
rcomp q comp 1k
cw_comp comp 0 10f

.control
set num_threads=1
save v(clk) v(rst_n) v(cclk) v(cal_done) v(half) v(code) v(comp)
tran 50p 1.2u

* Count the comparator strobes
* A failed measure keeps its old value, so each one starts from -1.
let strobes = 0
let last_strobe = 0
foreach edge 1 2 3 4 5 6 7 8
  let strobe_at = -1
  meas tran strobe_at when v(cclk)=$&vdd/2 rise=$edge
  if strobe_at > 0
    let strobes = strobes + 1
    let last_strobe = strobe_at
  end
end

* Measure the search
meas tran t_done when v(cal_done)=$&vdd/2 rise=1
meas tran code_reset find v(code) at=90n
meas tran code_final find v(code) at=1.15u
meas tran half_search find v(half) at=0.5u
meas tran half_after find v(half) at=1.15u

* Print figures
let cal_time_us = (t_done - 100n) / 1u
let last_strobe_us = (last_strobe - 100n) / 1u
let search_error = code_final - planted
print cal_time_us strobes last_strobe_us code_reset code_final search_error half_search half_after
.endc
.end
