hubward-rx TIA loop gain over the AGC range
.param vdd=1.2 vpd=2.5
.include board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=0

vlight light 0 0

* Tian probe between M1's gate (pda) and the feedback end of Rf and Mf (tia_fb)
vprobe pda tia_fb dc 0 ac 0
iprobe 0 pda dc 0 ac 0

* Mf gates of both cores forced through 1 kOhm; the AGC output is left unconnected
vmf mf_src 0 {vdd}
rmf mf_src mf_gate 1k

xdut pda tia_fb agc_out mf_gate outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic
+ comp rate_reg vdd 0 hubward_rx_open

* Start the comparator's tail near its inputs. Held in reset, it floats on femtoamperes, and at slow MOS, -40 C
* and 1.32 V it kept gmin stepping from reaching the operating point.
.nodeset v(xdut.xcmp.tail)={vdd-0.2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)

* Mf off at VDD, then opened past the 300 uA setting
foreach gate $&supply 0.6 0.5 0.4 0.3 0.2 0.1 0
  alter vmf dc = $gate
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100k 20g
  wrdata tian_v_{$gate}.dat v(pda) v(tia_fb) i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100k 20g
  wrdata tian_i_{$gate}.dat v(pda) v(tia_fb) i(vprobe)
end
.endc
.end
