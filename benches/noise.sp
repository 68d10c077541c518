hubward-rx input noise and sensitivity, AGC off
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=0

* Start the comparator's tail near its inputs. Held in reset, it floats on femtoamperes, and at slow MOS, -40 C
* and 1.32 V it kept gmin stepping from reaching the operating point.
.nodeset v(xdut.xcore.xcmp.tail)={vdd-0.2}

.options sparse
* the band ends at 150 MHz, or at 250 MHz in the fast range; band.txt tells measure.noise which
.csparam rate={rate}

* 4 mW of light per volt of ac is 1 mA of photocurrent
vlight light 0 dc 0 ac 4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if rate > 0.5
  let band_high_hz = 250e6
  set top = 260meg
else
  let band_high_hz = 150e6
  set top = 160meg
end
echo $&band_high_hz > band.txt

* transimpedance to the output
ac dec 40 1k 10g
let zt_ohm = mag(v(outp,outn)) / 1m
wrdata zt.dat zt_ohm

* noise at vtia referred to the photocurrent, 0.25 mA per volt of light
noise v(xdut.xcore.vtia) vlight dec 40 1k $top
setplot previous
let inoise_a = inoise_spectrum * 0.25m
wrdata noise_in.dat inoise_a

* noise at the output over the whole band
noise v(outp,outn) vlight dec 40 1k 10g
setplot previous
wrdata noise_out.dat onoise_spectrum
.endc
.end
