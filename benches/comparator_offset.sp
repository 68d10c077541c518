StrongARM input offset
.param vdd=1.2 vpd=2.5 span=12m
.csparam vdd={vdd}

* inputs from the output common mode through the buffer's 33 ohm, ramped up and down across the span
vcm cm 0 {vdd-0.15}
vramp ramp 0 pwl(0 {-span} 2u {span} 4u {-span})
ep inp_src cm ramp 0 0.5
en inn_src cm ramp 0 -0.5
rp inp_src inp 33
rn inn_src inn 33

* 25 MHz clock through 50 ohm with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
rclk clk_src clk 50

vsupply vdd 0 {vdd}
xcmp inp inn clk q qb vdd 0 strongarm
cq q 0 3f
cqb qb 0 3f

* read q at the falling clock edge, as the logic does a clock later
aread [q clk] [dq dclk] read_bridge
aturn dclk dclkb clock_inverter
asample dq dclkb null null dsampled null sample_flop
adecision [dsampled] [decision] decision_bridge
.model read_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model clock_inverter d_inverter rise_delay=10p fall_delay=10p
.model sample_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model decision_bridge dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.control
set num_threads=1
save v(decision) v(ramp)
tran 200p 4u

* input at the first decision that flips each way; the ramp moves 0.48 mV a clock
let vin = v(ramp)
meas tran up_at when v(decision)=0.5 rise=1 from=60n
meas tran down_at when v(decision)=0.5 fall=1 from=2u
meas tran up_mv find vin at=$&up_at
meas tran down_mv find vin at=$&down_at
let offset_mv = 1000 * (up_mv + down_mv) / 2
let hysteresis_mv = 1000 * (up_mv - down_mv)
print offset_mv hysteresis_mv
.endc
.end
