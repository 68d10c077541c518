* hubward-rx receiver top
.subckt hubward_rx pda outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic comp
+ rate_reg vdd vss

* both loops closed
xcore pda pda vagc vagc outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic comp
+ rate_reg vdd vss hubward_rx_open
.ends hubward_rx

* Receiver with its two feedback loops brought out. The TIA loop opens between M1's gate (pda) and the
* feedback end of Rf and Mf (tia_fb); the AGC loop opens between the error amplifier's output (agc_out) and
* the Mf gates of both cores (mf_gate). Only the stability benches use it open.
.subckt hubward_rx_open pda tia_fb agc_out mf_gate outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4
+ trim5 half cclk_logic comp rate_reg vdd vss

* bias
xbias iref ibp_tia ibp_rep ib_agc ib_lim1 ib_lim2 ib_lim3 ib_dac ib_cml fast vdd vss bias

* signal TIA, replica and AGC
xtia pda tia_fb vtia mf_gate ibp_tia fastb vdd vss tia_core
xrep rep_in rep_in vrep mf_gate ibp_rep fastb vdd vss tia_core
* the replica input carries the photodiode's 4.4 pF and 50 ohm, so both cores see the same input impedance
xrrep rep_in rep_pd vss rppd w=10u l=1.65u b=0                    $ 50 ohm, the photodiode's series resistance
xcrep rep_pd vss cap_cmim w=54.2u l=54.2u                          $ 4.4 pF, the photodiode's capacitance
xagc vtia vrep agc_out run runb ib_agc fast vdd vss agc

* reference
xref vtia vref vrep rst rstb vdd vss ref_filter

* limiter with the offset DAC on stage 1
xlim1 vref vtia lim1p lim1n ib_lim1 rstb vdd vss limiter_first
xdac lim1p lim1n d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b hs hsb ib_dac vdd vss offset_dac
xlim2 lim1p lim1n lim2p lim2n ib_lim2 vdd vss limiter_stage
xlim3 lim2p lim2n lim3p lim3n ib_lim3 vdd vss limiter_stage

* output buffer, and the comparator on its output
* The comparator reads OUTP and OUTN, so that calibration nulls the buffer's own offset as well. On the
* limiter output it left the buffer's 4 mV sigma outside the loop, up to 0.36 uA at the input.
xbuf lim3p lim3n outp outn ib_cml vdd vss cml_buffer
xcmp outp outn cclk compq compqb vdd vss strongarm

* interface between the logic and the analog blocks
xio rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic compq rate_reg d0 d0b d1 d1b d2 d2b d3 d3b
+ d4 d4b d5 d5b hs hsb cclk rst rstb run runb comp fast fastb vdd vss logic_io

* wire
cw_vtia vtia vss 20f
cw_vref vref vss 10f
cw_vrep vrep vss 10f
cw_agc_out agc_out vss 5f
cw_mf_gate mf_gate vss 10f
cw_rep_in rep_in vss 10f
cw_rep_pd rep_pd vss 5f
cw_lim1p lim1p vss 8f
cw_lim1n lim1n vss 8f
cw_lim2p lim2p vss 5f
cw_lim2n lim2n vss 5f
cw_lim3p lim3p vss 10f
cw_lim3n lim3n vss 10f
cw_cclk cclk vss 10f
cw_compq compq vss 3f
cw_ibias ib_cml vss 5f
cw_fastb fastb vss 20f
cw_fast fast vss 5f
.ends hubward_rx_open
