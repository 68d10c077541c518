# Design failures

Each failure met while building the first cut, with its cause and its fix.

## Limiter stage 1 and 2 in one subcircuit
A `.if` on a subcircuit parameter selected the stage 1 pair. ngspice expanded both branches, and the run
stopped with "device already exists". Stage 1 is now its own cell, limiter_first, since the sign-off also
carries only the named subcircuit out of each cell's file.

## Helper subcircuits inside a cell file
Inverters defined as small subcircuits inside logic_io.spice were not found ("unknown subckt"), because only the
cell's own subcircuit is taken from its file. The inverters are written out as transistors.

## Calibration logic in a second analysis
An Icarus image loaded by d_cosim runs once. A second analysis in the same ngspice run warned of mismatched
co-simulator port counts and left the logic outputs at 0. Every deck that includes the logic now runs exactly one
analysis. The offset bench takes its untrimmed and trimmed readings in one transient, with a second reset that
starts the calibration, and the small-signal benches hold the logic-side nodes at fixed levels.

## Noise grid short of the band
`.noise` with decade steps ending at 150 MHz stopped at 149.6 MHz, and the integration refused a band that its
grid did not cover. The input-noise run now ends at 160 MHz and the integration is cut at 150 MHz.

## AGC loop open at every steady photocurrent
The agc_loop bench found no phase margin to take. At tt with steady photocurrents of 40 to 300 uA the Mf gate
stayed at 1.18 to 1.19 V, vtia fell to 0.11 V at 300 uA, and the loop gain was 5e-4 at most. The error amplifier
compares the held ones level plus 75 mV with a 150 ns low-pass of vtia. With no swing both follow vtia, so the
amplifier sits 75 mV off balance and holds Mf shut. The fix is to compare the held ones level plus a step with the
replica's output vrep, the dark level, so that a steady photocurrent opens Mf as a peak does and the loop closes at
DC. Until then the agc_stability row has no figure.

## Co-simulation time reversal at 100 ps steps
With the transient benches stepped at 100 ps, 2 of the 40 offset runs stopped with "time reversal in Icarus Shim
VPI" at 0.4 us, where the override and the second reset fall together. d_cosim cannot undo a time step. When a
logic output comes more than its output delay (10 ps) before the end of a step, it cuts the step back to the
output, and ngspice then stepped back behind the time that Icarus had already reached. The logic's output delay
is now 200 ps, above the longest step, so an output is always sent within the step that made it. The five tt
samples that include both failing ones then ran clean, and their readings moved by less than 0.1%.

## Calibration clocked on both edges
CAL_DONE came 0.32 us after release in every whole-circuit run, against 0.68 us in Icarus alone, and at tt with
no mismatch the search ended at code 48. The adc_bridge between the clock pin and the logic had an unknown band
from 0.3 to 0.7 VDD, and Icarus took 0 to x and x to 1 each as a rising edge. The bridges now switch at VDD/2.
The cal_sequence bench runs the logic alone and counts its six strobes, its final code and its CAL_DONE time.

## Comparator hysteresis from its output latch
The StrongARM flipped at +9.7 mV on a rising input and -9.7 mV on a falling one with no mismatch. The NAND latch
that held q loaded o1 and o2 unequally, by the state that it held, directly on the regenerating nodes. An inverter
on each output now drives a NOR latch, so the load is the same every cycle, and the hysteresis is under the
0.5 mV resolution of the comparator_offset bench.

## Comparator offset of 4 to 5 mV
Over 10 samples at tt the comparator's offset had a sigma of 3.8 to 5.5 mV against the 2 mV budgeted. A strong
clocked tail put the pair at 0.6 V of overdrive, and the small latch and precharge devices added their own. The
tail is now weak (0.5u/1u), and the latch (32u/1u) and precharge (4u/0.5u) devices are larger. The sigma is 1.58
mV, from 10 samples at tt, ss_cold and ff_cold.

## Buffer offset outside the calibration loop
With the comparator fixed, one of 10 tt samples still ended 0.36 uA from zero. The search had nulled the limiter
output to 0.1 mV, but the predriver and output stage added 11 mV there. A buffer bench gave 4.0 mV sigma at its
input, against the 0.03 uA (about 0.5 mV) budgeted. The comparator now reads OUTP and OUTN, so the buffer's
offset is inside the loop, and the 10 tt samples end within 0.17 uA.

## Supply ripple injected into vref
With Mf forced open the supply sensitivity grew as the transimpedance fell, to 54 uA/V at 0.38 kOhm. vtia and
vrep differed by under 1 mV/V, but vref took 19 mV/V more than vrep. The 50 fF of gate-drain capacitance of the
limiter's input pair carried its loads' ripple into vref, which the 3 pF reference capacitor held only weakly. The
reference is now 12 kOhm and 12 pF (the same 150 ns), and the worst figure over the gate settings is 17 to 30 uA/V
over the four corners.

## AGC limit cycle on the peak detector's release
A peak detector's held level can rise only at its droop rate. An error amplifier fast enough to slew the Mf gate
within the acquisition time overshot while the held level lagged, collapsed the swing and relaxed with a period of
about 0.28 us. The AGC now has an acquisition assist, which pulls the gate down and stops the detector only while
the ones lie more than about 50 mV below the regulated level, a droop of 0.74 mV/ns, and a gate that rests near
where Mf starts to conduct instead of at VDD.

## AGC mirrors at an eighth of their current
Mirror outputs of 0.4 and 0.8 um at l = 1 um, against an 8 um diode, carried about an eighth of the intended
current, and the threshold step came out near 18 mV. Every AGC mirror is now built from 1 um fingers at l = 2 um.

## Assist pair with its well on VDD
The PMOS pair of the acquisition assist had its n-well on VDD. The back bias raised its threshold and its tail
carried 2.4 uA instead of 20 uA. The well is now on the pair's common source.

## Assist dead zone too narrow
With a 6 uA dead zone the assist sat at its threshold at the 300 uA operating point and added a high-gain path,
and the AGC phase margin fell to 26 deg at 16 MHz. The dead zone is now 10 uA.

## Mf width against bandwidth
The five-transistor error amplifier cannot pull the Mf gate below its tail, which sits at the dark level less the
pair's Vgs. At ss_cold the 300 uA setting then needed Mf at 760 um or more, while a bandwidth of 100 MHz at ss_hot
allowed 620 um at most, and at 1200 um the extracted core gave 75 MHz at ss_hot. The error amplifier is now a
symmetrical OTA, whose output sink can pull the gate well below the pair's tail, and Mf is 320 um. The AGC reaches
the 300 uA setting 54 mV above its floor at ss_cold, and the extracted core gives 103 MHz at ss_hot.

## Constant-gm core at minimum length
The constant-gm core at the limiter pair's inversion level was first drawn at l = 0.13 um (M1 15 um wide). Its
output current then spread by 7.5% (sigma over mean, 10 samples), and so did the trim step referred to the input,
which put one tt sample's final code 1.5 steps from its untrimmed offset. The core now runs at l = 1 um with the same
W/L, and its spread is 0.8%. In deep weak inversion its current rose faster with temperature, so the rsil share
of its degeneration resistor went from 0.22 to 0.9 kOhm to keep the trim step within 3% from -40 to 85 C.

## Cascodes of the constant-gm core squeezed at 1.08 V
With long cascodes and a resistor lifting the cascode gates, M2's cascode kept 0.10 V of Vds at 1.08 V and the
output moved 7 to 9 %/V with supply. The cascodes are now stacked diodes on M1, scaled so that M2 keeps its
saturation at ss_cold and ss_hot, and the supply sensitivity of the stage 1 tail is 2.5 to 3.5 %/V.

## Layout: MIM generator clamped to 30 um
Magic's cap_cmim generator quietly clamps w and l to 30 um, so Cb and Co would have been drawn 30 by 30 um. The
layout script passes the kit's larger maximum, which the MIM.g rule allows.

## Layout: resistor without its EXTBlock
Magic writes rppd without the EXTBlock layer, and a first cover of the heads alone was refused as a resistor
without it. layout/add_extblock.py now covers the poly and the resistor body together, grown by 0.2 um.

## Layout: Mf wiring across Rf
The first Mf wiring put 0.36 fF of drain-to-source capacitance per um of width across Rf, which cost 5 MHz at tt
with Mf at 80 um. Mf's contacts now cover the middle 40% of each strip and its second-metal straps overlap only
their own half, about 0.09 fF/um.

## Layout: Magic's exit code
Magic exits with 0 when its script fails. The make rule deletes the old GDS first, so that the next step fails on
its absence.

## Mf open in the dark at fast MOS, 85 C and 1.08 V
At that crossing the link's eye height was 98 mV. With the AGC enabled in the dark the transimpedance was 11 dB
below its AGC-off value, because the rest clamp (an NMOS diode at 2 uA) holds the gate about 0.25 V below the dark
level, and there that opens Mf. Without the clamp the dark transimpedance held, but the AGC then took longer than
0.35 us to acquire at ss_hot and ss_cold. The rest level has to follow Mf's own threshold, and the item is open.

## Extracted core: merged fingers with ng
Magic extracts the TIA core as one device a finger, 121 in each core, which doubled the time of every
whole-receiver run. A first merge into one device with ng fingers and the summed junction geometry gave 132.0 MHz
of bandwidth at tt against 126.7 MHz finger by finger. The kit divides a MOS's outer fringe capacitance by ng, so
the merged M1 lost 31% of its Cgd (a single-device run at 0.75 V of gate). tools/merge_fingers.py now writes each
group of equal fingers as one finger times m, with the mean junction geometry, and the ac, noise and tia_loop
benches at tt then gave the same figures as the finger-by-finger netlist to the last printed digit.

## Model: string case in Icarus
A `case` on the parameter name took the wrong branch in Icarus 13 ("VVP ERROR: %cmp/u operand width mismatch").
The parameter loader compares names with an if/else chain.

## Model bench: buffer pole outside the sweep
The first .ac sweep ended at 3 GHz, below the buffer's pole near 4.6 GHz, so no -3 dB point was found. The sweep
now runs to 10 GHz.

## Model bench: AGC law from PRBS transients
Four 1 us PRBS runs took 47 s each with the finger-by-finger core, and at 100 uA the loop had not settled by
0.35 us, so they gave a law that was too steep. The law now comes from a .dc sweep of steady light, scaled to the
settled swing of one 300 uA PRBS run. The steady swing is 145.5 mV and the swing with data 154.4 mV at tt, because
the detector droops and holds the ones level higher.

## Model bench: AGC time constant
An exponential fitted through the swing of each one gave 4.7 ns, because the acquisition assist opens Mf within
80 ns and the swing undershoots to about 105 mV. The time constant now comes from the time to settle within 10%,
as the acquisition row defines it, counted from the first one of the pattern, which starts with six zeros.

## Model: start-up races
A testbench that set the offset raced the parameter file, which set the same variable at time 0. The file now
carries the systematic offset under its own name. The link testbench's first row raced the loader too, and a #0
puts it after both.

## Logic bench: empty message in Icarus
A $sformatf inside a conditional string expression came out empty in Icarus, which hid code misses from the case
log. With the planted logic fault the bench counted 26 failures instead of 30. The message is now built with
if/else.

## Flow: false shorts after extraction
check_drc after the flow's final report found 548 violations (203 shorts, 314 minimum-area) on a clean layout,
because the report's parasitic extraction rewrites the routed wires. A session on 6_final.odb alone found none.
The layout check now runs before the final report and the timing after it.

## Trim held from -40 C to 85 C
After the extracted core's fingers were merged, the mismatch samples were drawn afresh, and the trim_drift row
missed: sample 1 calibrated at code 40 at -40 C and read 0.465 uA at 85 C. With the trim forced, its untrimmed
offset went from -2.02 uA to -2.54 uA while the DAC step held at 0.254 to 0.260 uA, and an op run at each
temperature put 0.45 uA of the change in limiter stage 1, whose input-referred offset rose from -3.1 to -3.9 mV
with its gain at 3.35 and 3.22. Wider stage 1 loads (4 um by 11.4 um, 0.2% matching against 1.2%) left the miss at
0.454 uA, so load mismatch is not the cause. Thirty diode-connected copies of the pair device at 250 uA then
gave a Vgs spread of 1.81 mV at -40 C and 2.18 mV at 85 C, with the same order. The kit draws an absolute 2 nm of
length mismatch for each instance, 1.5% at 0.13 um, and in weak inversion a current mismatch gives an offset of
n Ut times it, which rises with absolute temperature while the trim does not. The pair is now 320 um by 0.26 um (same W/L),
which halves both the length share and the threshold share of its offset. That raised the stage 1 gain from 3.4
to 3.9, so the DAC reference diode went from 18.4 to 15.8 units to keep the step near 0.25 uA, and the pair's gm
then fell 13% from -40 to 85 C (trim step +11% on benches/blocks/gm_temperature.sp at tt). Part of the rsil in
the constant-gm core's degeneration went back to rppd (0.7 kOhm rppd and 0.2 kOhm rsil for 0.9 kOhm rsil), which
gave -0.2, +3.5 and -0.5% at tt, ss and ff. The trim_drift bench then gave 0.237 uA at worst over 10 tt samples.

## Logic bench: comparator share at 20 mV
With the new stage 1 gain, one case with a comparator offset of -20 mV left a residual of 0.4157 uA against a
bound of 0.4142 uA. The bound took the comparator's offset back to the input through the small-signal gain, but
at 20 mV the model's stages compress. The testbench now takes it back through each stage's tanh.

## AGC rest from a replica of Mf: first acquisition runs
The rest clamp now servoes a copy of Mf (same kind and length, its source lifted above vrep by rppd) to a fixed
current, so that the gate rests a set distance above where Mf conducts. With the lift at 0.18 V the dark
transimpedance held within 0.15 dB everywhere, but agc_acquire ran out of the run at ff_hot (0.99 us, a swing of
103 mV). The gate now had 0.28 V to travel there, the first clipped ones dragged the peak detector low, and the
detector's discharge switch leaked more than its 1 uA droop, so the held level took about 300 ns to return and the
amplifier pulled the gate 60 mV past its setting meanwhile. The switch's gate is the comparator output, whose low
level is the comparator's tail, near 0.3 V at fast MOS and 85 C.

## Peak detector: leak-free variants
Four ways to stop the discharge switch leaking at ff_hot each cured ff_hot and broke acquisition elsewhere, on the
measurement's last 16-bit window, which holds the run of seven ones and must stay within 10% of the final swing.
Two inverters after the comparator made the switch bang-bang, and its overshoot below the ones gave 23 mV of gate
ripple at ss_cold (a last window 19% above the final swing). A stack of two switches, a symmetrical OTA output, and a
follower holding the switch's source at the comparator's tail each gave 27 to 43 mV of ripple, against 14 mV for
the first detector. A switch 0.26 um or 1 um long leaked more, not less, at ff_hot, because the kit's threshold
falls with length there, and it opened Mf fully in the dark (37.6 dB lower transimpedance). The detector keeps its
first form with the switch narrowed from 2 to 1 um, which halves the leak.

## AGC: ripple against overshoot
With the narrow switch, ff_hot still failed on the last window (+11.8%). A 3.3 pF compensation capacitor passed
that window but took 0.385 us at ff_hot, and 4.3 pF with a 1.3 uA droop gave 0.45 us at ss_hot, because the slower
loop drifted past its setting while the held level recovered. A 0.4 uA sink on the held level, a detector floor
200 mV below vrep and an 8 uA attack limit each made acquisition worse. The AGC keeps 3.7 pF with a 1.15 uA step
and droop current (the step resistor scaled to keep the step), which gave 0.17 to 0.34 us at the five corners.

## TIA load: bandwidth at ss_hot
Scaling M1 and the load together (1.25 and 2 times the current, same dark level) gave 103.0 and 100.5 MHz at
ss_hot, because the overdamped TIA's bandwidth follows M1's gm over the output conductance, which scaling keeps,
while M1's gate-drain capacitance across Rf grows. A longer M1 (0.15 to 0.5 um at the same dark level) gave 80 to
99 MHz, since the kit's threshold falls with length and W/L had to drop. A 400u/0.7u load gained only 3%. The load
was at the edge of triode at ss_hot (0.435 V across it against 0.37 V needed), and an 800u/1.5u load brought the
bandwidth to 113 MHz there, but its 9.6 pF of gate behind 31 kOhm took the start-up to 1066 ns against 1000 ns.
The load is now 640u/1.2u, its bias diode runs at 40 uA instead of 20 uA and Rb is 10 kOhm, which gave 111 MHz and
820 ns at ss_hot on the extracted core.

## TIA layout: wide straps and the load diode
The first draw of the wider load failed the rules M3.f and M4.f, which want 0.6 um beside lines over 5 um wide;
the strap gap in layout/tia_core.tcl now doubles there. With 20 um fingers a 6.5 um diode gave 12% less load
current than the schematic's ratio, from narrow-width effects, so the diode was resized. Removing Cb and relying
on the load's gate alone lost 2% of bandwidth, because the gate then follows the output through the load's Cgd.

## Sensitivity at the fifth corner
Halving the load's bias noise cut the bias path from 35 to 12 nA at tt, but that path was only about 2% of the
output noise power, so the sensitivity moved by 0.1 dB. A 2.3 pF output capacitor reached -26.09 dBm at tt but
slowed acquisition to 0.34 us at ff_cold and 0.36 us at ff_hot. Two replica cores in parallel (doubled current
and input network) gave -26.29 dBm at tt and -26.36 at ff_cold, but -25.51 dBm at ff_hot and 39 uA/V of supply
sensitivity against 38 before, for 3 mW, so the replica stays single. ff_hot's noise is the hot, fast device's.

## Limiter gain for 4 uA
The first chain gave a small-signal gain of 36 at tt but 18 at ff_hot, where stages 2 and 3 each sag about 20%
on constant-current tails, so the 4 uA eye there was 78 mV with the AGC off. A three times wider output pair
alone reached only 28 at ff_hot and cost chain bandwidth, a 500 um output pair or a 3 mA predriver pulled the
stage 3 pole to 0.8 to 1.3 GHz, stage 1 at twice the current with its old loads dropped 0.49 V at ff_hot, and at
three times the current its input capacitance on vtia cost receiver bandwidth. Stronger cross-coupled pairs traded
bandwidth one for one, and cascodes without a temperature-rising tail current stopped at a gain of 64 at ff_hot.
The stages now carry cascodes and a Widlar tail current that rises with temperature and falls with rppd.

## Limiter: stage 1 cascode gate on VDD
With the stage 1 cascode's gate tied to VDD, the supply sensitivity rose to 46 to 67 uA/V over the five corners
against 50, because the pair's drains followed VDD and coupled through its output conductance and Cgs onto vref.
The gate now takes VDD through a 0.4 us RC low-pass with a PMOS diode that charges it at power-up. Without the
diode the gate was still 120 mV low at the release of RST_N and one reset_offset sample at ss_hot read 0.293 uA.
A DAC reference sized from the AC gm gave a step 3.5% low, which benches/blocks/gm_temperature.sp showed.

## AGC loop bench: operating points by the transient fallback
With the redrawn core, two of agc_loop's operating points at ss_cold converged only by ngspice's transient
fallback after gmin and source stepping failed. The deck raises the iteration limit (itl1 = 1000), after which
every point converges by gmin stepping and the figures are unchanged.

## Model bench: AGC light right after release
The model bench started its 300 uA light 0.1 us after the run's release. With the new rest clamp the gate needs
0.3 to 0.7 us to come down from VDD, so the swing had not settled in the bench's short run at ss_hot and ss_cold.
The light now starts 0.9 us after release, as on the link timeline.

## Calibration sequence bench: vectors after RATE
After RATE was added, cal_sequence gave no value at all. Its deck still wired 10 inputs and 9 outputs to d_cosim,
and ngspice reported "mismatched XSPICE/co-simulator input counts: 10/11". The deck now ties RATE low through 1 kOhm
and brings RATE_Q out to a 10 fF wire load, in the order of benches/cal_logic.spice.

## Flow: RATE passing straight through to RATE_Q
With RATE_Q given the DAC code's output delay of 30 ns, the worst setup slack fell from 8.8 to 0.72 ns. The
path was RATE to RATE_Q through the reset multiplexer, which leaves only 2 ns after the 8 ns input delay, and the
hold repair had put a 0.61 ns delay cell on RATE for the register's hold check. RATE_Q moves the range switches
only while reset is held, so it now has half a period like CAL_DONE, and the worst setup slack is 8.81 ns.

## Logic bench: RATE alternated by case index
The first cut gave every odd case RATE high. The four parts take every fourth case, so each part ran in one
state only and RATE never moved between two of its cases. A scratch copy with RATE_Q tied to the pin failed only
the two RATE sequences. Every case now takes the other state from the case before it, and the same copy fails
31 cases.

## Fast range: Rf halved alone
A second branch in parallel with Rf and nothing else changed gave the fast range 178 MHz at ss_hot on the
schematic, with the extraction still to take about 5%, and 153 nA of noise at ff_hot over 1 kHz to 250 MHz
against 150. The noise above 50 MHz is the channel noise of M1 and the load seen through the input capacitance,
and the thermal noise of the parallel resistance. A longer gate filter on the load (Rb at 20, 40 and 80 kOhm)
moved the noise by under 0.5 nA, because the load's bias path had been quieted already. Raising the load diode's
current by half lifted M1's current but pushed the load into triode at ss_hot, where the core's bandwidth fell
from 214 to 174 MHz. A wider M1 in both ranges cut the noise by 6 to 10% but lowered the dark level by 50 to 80 mV,
which the AGC's gate margin at ss_cold cannot give. The fast range now switches in half of M1 and half of the load
more at the same overdrive, which keeps the dark level within 2 mV, and the branch has 7 squares (ac and noise
benches on the schematic, five corners: 195 MHz at ss_hot and 134 nA at ff_hot).

## Light selection: brace expressions in a B source
The first light file selected the pattern with `v = {1 - rate} * v(prbs_slow) + {rate} * v(prbs_fast)`, and the
node prbs sat at 1 V for the whole run in both modes, so the 150 Mb/s link saw no edges and the 250 Mb/s link 33
errors. ngspice read the braced parameter products wrongly in the B source, and the same source without braces,
`(1-rate)*v(prbs_slow)+rate*v(prbs_fast)`, follows the pattern. tools/prbs_pwl.py writes that form.

## AGC acquisition in the fast range
With the AGC as in the 150 Mb/s mode, acquisition at 300 uA in the fast range took 0.352 us at ff_hot against
0.35 (agc_acquire bench with rate=1, schematic). The fast range's transimpedance is only about 45% above the
regulated swing there, so Mf opens little, the loop gain is low and the gate's last 25 mV took 0.15 us, with a
phase margin of 78 to 82 deg. A second 2 uA tail in the error amplifier, switched in by fast, doubles its gm and
slew in the fast range only. Acquisition is now 0.236 to 0.276 us over the five corners and the phase margin 72
to 78 deg, and the 150 Mb/s figures do not move.

## Logic bench: expected codes in the fast range
When the model gained its fast range, the logic bench's cases with RATE high failed six times (code one below the
expected, residuals of 0.21 to 0.42 uA). The testbench planted its offsets and worked out the expected codes from
the slow range's DAC step, half step and systematic offset, while the model searched with the fast range's. The
testbench now takes the figures of the range that each case's RATE selects, and reports no failures.

## 150 Mb/s bandwidth with the fast range in place
The fast range's devices stay on the TIA's nodes in the 150 Mb/s mode. The extracted core's bandwidth at ss_hot
fell from 112.9 to 106.7 MHz, 6% under its schematic. On the extracted netlist, removing the 30 fF of fb to out
wiring gave back 3.3 MHz and the switch's 9.7 fF of fb to fsw wiring 1.1 MHz. A smaller output capacitor (25 um
against 31 um) gave 0.6 MHz, and zeroing the junctions of the new devices on out nothing. The row holds with 6.7%
of margin, and the cause of the rest was not found.

## Trim held from -40 C to 85 C, with the fast range in place
With the fast range's devices added, the mismatch draws of each seed fell on a changed circuit, and the
trim_drift_residual row missed: tt sample 2 calibrated at code 34 with 0.018 uA left at -40 C and read 0.339 uA
at 85 C. A probe of the trim_drift bench (the same decks with the code forced and the limiter's stage outputs
saved, read at the output crossings) split the drift at mid-code into stage 1 and the stages after it: of the
0.61 mV at the limiter input, 0.42 mV was stage 1's own, and the typical sample without mismatch drifted 0.09 mV.
Since the previous repair of this row the pair is 640 um by 0.26 um, so its length and threshold shares are small,
and 40 draws of a 1 um by 2 um rppd gave 1.4% sigma. That mismatch times the load current over gm rises with the
constant-gm tail from cold to hot while the trim step stays flat. The stage 1 loads are now 4 um by 8.75 um, the
same value at 16 times the area (0.23% sigma over 40 draws). Ten tt samples of the bench, run on the old and the
new loads, gave 0.339 and 0.266 uA at worst and 0.208 and 0.136 uA rms; the two samples of the row give
0.101 uA, and the fast range's printed drift fell from 0.523 to 0.215 uA. Of what is left, stage 1 and the stages
after it each drift about 0.15 mV rms at the limiter input over the ten samples.

## Change of range: the load segment's gate
The fast range switched M1b in through its drain switch and the load segment through a transmission gate from pg,
with the segment's gate held at VDD in the 150 Mb/s mode. At the switch the segment's gate shared its charge with
pg, and the weak 8u/2u gate then settled pg over about 1 us: on the offset bench at tt vtia fell from 620 to
555 mV within 5 ns of the switch and was 576 mV at 0.1 us. The replica moved too, but not alike, and a calibration
100 ns after a change of range left up to 0.566 uA over fresh seeds. Switching the segment in its source or drain
instead would draw its channel charge through pg as well. Both segments now stay on in both ranges, so the range
switch is the second feedback branch alone, which carries no DC current in the dark. On the same bench vtia moved
0.06 mV at the switch on the schematic core (620.11 to 620.05 mV), and the untrimmed window's fit of vtia against the test current at
ss_hot reads 964.7 Ohm against 964.5 Ohm in the trimmed window, where it read 1.40 against 0.97 kOhm before. The
150 Mb/s mode draws 3 mW more (22.1 mW at tt on the schematic), and its bandwidth at ss_hot rose from 106.7 to
120.2 MHz on the extracted core. The start-up at ss_hot rose from 814 to 951 ns with pg carrying the segment's
3 pF of gate, so Rb went from 10 to 7.8 kOhm, which gave 874 ns (schematic runs of the startup bench).

## Recalibration after light: the reference switch
After 300 uA of data vref sits about 80 mV below the dark level, and the 4u/0.13u PMOS reset switch cleared it
only to 11 mV by the end of a 100 ns reset at ss_hot. vtia less vref was still 0.4 mV at the last decision, and
the first runs of the mode_change bench at ss_hot left 0.28 to 1.21 uA, the most where calibration ran in the fast
range. The switch is now 16u/0.13u with an 8u NMOS. The same runs left 0.06 to 0.19 uA.

## Recalibration after light: the load's gate
With the stronger switch, a seed that CI does not use (4409, sample 3) was left at 0.336 uA at ss_cold after a
change from 150 to 250 Mb/s. vtia rose about 1 mV over 0.5 us after the light went off, while vref lagged it by
0.33 mV at the first decisions and 0.13 mV at the last. The light's mean pulls vtia 75 mV down, and the load's Cgd
carries that step into pg when the light stops, where the diode and Rb take it back over about 150 ns. The replica
sees no light, so vrep and vref stay. Sharing pg between the two cores moved vtia and vref alike and left the same
seed at 0.059 uA on the schematic, but it raised the 150 Mb/s bandwidth by a tenth with 4 degrees less phase margin,
and it moved the AGC's settled ripple at ff_hot, where the acquisition row's last window read 10.0% above the final
swing against 9.2% before (0.99 us against 0.29 us). It was not kept. The datasheet instead gives 0.4 us of
darkness before RST_N falls, and the same seed is then left at 0.094 uA.

## Range register: RATE after the release
rate_q followed the RATE pin until the synchronised reset rose, two clocks after the release of RST_N, while
logic_io freed the reference switch and the AGC at the pin's own release. A host that wrote RATE and RST_N
together switched the range after the reference was free. Three new cases of the logic testbench, which move RATE
at the release and one and two clocks after it, fail on that logic. The range is now a latch that is open while
RST_N is low and closes at its release, and the analog takes the range from it alone.

## Mode-change bench: run time
The mode_change bench first ran 1.75 us with 0.6 us of 300 uA data and the AGC on, and took 73 s a run at ss_hot
with six runs side by side at a 250 ps print step, twice the offset bench. A 1 ns print step moved two seeds'
residuals by under 0.002 uA and took 59 s. Alone at tt a run took 62 s, and 34 s with the light off, so the data
is half of it. The 0.4 us of darkness then added 0.4 us to each run, and the clean-clone CI run of ec13708 took
29.8 minutes on 8 cores and 218 core-minutes, of which the bench's 54 runs took 71.5 core-minutes. The data now
lasts 0.35 us, until the AGC has acquired, when vref sits 88 mV below the dark level at ss_hot against 80 to
99 mV over the rest of 0.6 us of data. That left the six ss_hot and ss_cold residuals of the fresh seeds within
0.001 uA. The offset bench's print step went from 250 to 500 ps
(40.6 to 31.0 s a run at ss_hot, readings moved by 0.002 uA), and the link and overload benches' from 200 to
400 ps (eye widths moved by 0.0004 UI at most, a fifth to a quarter less time).

## Five-transistor error amplifier: acquisition over corners
The first PMOS-input five-transistor amplifier, with the OTA's detector and assist kept, met every AGC row, but the
acquisition reached 0.345 us at ff_hot and 0.3155 us in the fast range at ff_cold (agc_acquire bench). At ff_hot
the assist's second burst took the gate 17 mV below its setting, the swing fell to 62% of its final value and came
back over 0.2 us. The assist's output mirror at l=0.5u also leaked 0.37 uA onto the gate there, which held the
threshold 19 mV off vrep. These trials were run at the worst cases of both modes (about ten runs each) and were
not kept:
- Cc from 3.7 to 2.7 pF: the faster loop's pattern ripple passed 10% at ff_hot and in the fast range at ff_cold,
  ss_cold_high and ff_wcs, so the row read 0.61 to 0.99 us.
- A droop of 2.15 uA in both modes: the ripple failed the row in the 150 Mb/s mode at each corner run (tt,
  ss_hot, ss_cold, ff_hot and fast MOS at 85 C and 1.32 V).
- Half the assist's current: 0.352 us at tt and 0.412 us at ss_hot in the fast range.
- A 6 uA tail in the fast range: ripple failures at ff_cold and ss_cold_high.
- A pair in strong inversion (2u/1u on a 6 uA tail, 12 uA in the fast range): the tail's headroom fell to 96 mV
  at ss_hot.
- The assist 230 mV below vrep in the 150 Mb/s mode: 0.352 us at ss_hot.
- The assist 185 mV below vrep in the fast range: the assist joined the loop at its settled level, and the phase
  margin fell to 48 deg at ff_wcs.
- The assist 190 mV below vrep in the fast range: 0.296 us at worst over the five corners and four crossings,
  but `make agc-step-250` found the step responses at ff_cold 38.7% apart, because the assist joined the settled
  loop there. With the reference at 200 mV they agree within 4.2%.
- 1.5 uA of droop in the fast range: 0.296 us at slow MOS, 85 C, 1.08 V and bcs passives, but ripple failures at
  ss_cold, ff_cold and slow MOS at -40 C and 1.32 V (0.61 to 0.68 us).
The kept design shortens the assist's mirror to l=0.13u and adds a hold boost from the amplifier's mirror and 1 uA
of droop in the fast range. It acquires within 0.292 us in the 150 Mb/s mode at the five corners and four
crossings, and within 0.312 us in the fast range at the five corners. The fast range reads 0.3155 us at slow MOS,
85 C, 1.08 V and bcs passives, 9.9% inside the 0.35 us limit (schematic AGC, extracted core).

## Small-signal benches: comparator tail at slow MOS, -40 C and 1.32 V
The psr bench in the 150 Mb/s mode and the tia_loop bench in the fast range lost their operating point at that
crossing: gmin stepping stalled at 4 pS and every fallback ended in NaN. The StrongARM, held in reset, leaves its
tail on about 0.3 pA of leakage. A 1 pS shunt at the tail alone made all of 80 operating points converge, and one
at the AGC's clamp node did not. The netlist before the TIA's segments stayed on failed 2 of the same 80 points.
Each small-signal bench (ac, noise, psr, tia_loop, agc_loop and agc_dark) now nodesets the tail at VDD less 0.2 V.
The operating point moved by 26 nV at the tail, and the figures at tt and ss_cold did not move.

## 4 uA eye in the fast range at ff_hot
The eye at 4 uA in the fast range was 151.5 mV at ff_hot with no bit errors (link bench, rate=1, ipp=4u). Three
losses stack there while the chain runs linear: the bcs Rf gives 0.79 kOhm of transimpedance (0.98 at ss_hot), and
the chain's gain is 67 against 84 at ss_hot, lost mostly in the predriver, whose current is fixed while its loads
are bcs (1.47), and in stages 2 and 3 (3.2 each). The AGC's rest (0.1 dB), the trimmed offset (0.05 mV at stage 1)
and vref were ruled out. Predriver loads of 320 ohm and a Widlar resistor of 3.6 kOhm for stages 2 and 3 raise the
gain to 119 and the eye to 234 mV. The same change takes slow MOS, 85 C, 1.08 V and bcs passives in the 150 Mb/s
mode from 187.6 to 246.1 mV, where the output stage's gain of 0.77 had left only 128 mV of each output's swing.

## Predriver gain alone
Predriver loads 1.5 and 1.9 times the old 197 ohm gave 194 and 215 mV at ff_hot in the fast range. At 1.9 times
the output tail kept only 48 mV above saturation at ss_hot, and the balanced output current fell 7% through the
short tail's output conductance. A 5u cross-coupled pair in stages 2 and 3 gave 2.5% more gain a stage for 0.7 MHz
of bandwidth. More Widlar current gave gain without bandwidth, for 0.06 mW at tt, and is kept with 320 ohm loads.

## CI time: trtol in the decks with the logic
ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices. Setting it back to 7 at the mode_change bench's
1 ns print step moved the tt seed 2 residual from 0.1389 to 0.1343 uA, 0.0065 uA from a 250 ps run, because the
steps through the data and the reset were no longer held by the 1 ns cap. A 500 ps print step brings it to
0.0021 uA from the 250 ps run with 18% fewer iterations. A 200 ps print step in the link bench at trtol 7 left
steps under 10 fs after a light edge, which wrdata printed as equal times, and measure.eye refused the table, so
the link bench keeps 400 ps. Driving CLK from a d_source clock instead of the analog pulse saved 7.7% of time
points and raised time-reversal errors in the Icarus shim, and was not kept.

## CI time: trtol 7 broke two runs
The clean-clone CI run of f39162e, with xtrtol set to 7 in the decks that run the logic through d_cosim, took
24:58 on 8 cores and 181 core-minutes (10734 s user, 124 s system), but two runs stopped with "Timestep too small":
the offset bench at ff_hot sample 6 (at 1.072 us) and the mode_change bench at tt, 150 to 250 Mb/s, sample 4 (at
1.589 us). The offset run at ff_hot sample 6 fails again with trtol 7 and passes with trtol 1 (0.172 uA at worst of
six samples), so the trtol change was reverted. The cause inside the step control was not analysed.

## Supply sensitivity with the AGC acting
With the AGC loop closed on 150 and 300 uA of steady light (psr_agc bench, five corners, both modes) the supply
sensitivity reached 372.7 uA/V at ss_cold and 159.9 uA/V at tt in the 150 Mb/s mode and 375.6 uA/V in the fast
range, where the dark psr bench gives 17 to 40 uA/V. Two paths add. Below the AGC's crossover, near 3 MHz, the
loop turns supply ripple inside the AGC into ripple at vtia, and the loop also compresses the transimpedance that
refers it, so the figure peaks at 1 MHz. Most of it came from the step mirror: its input sink's drain followed
VDD, and the assist tail's 20 um gate, in triode at the regulated level, hung on the mirror's gate. Above the
crossover, Mf carries the ones' current near saturation, so ripple between its source (the TIA input) and its gate
becomes a current at vtia, and its small-signal conductance is a fraction of the replica's, whose Mf carries none.

Attempts, each run with `signoff sim ... psr_agc --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at rate=0,1` and the
AGC rows' benches:
1. The assist tail and the rest clamp on a mirror of their own, and 0.6 pF from the step mirror's gate to VDD:
   271.4 uA/V at worst (ff_cold) and 242.0 uA/V in the fast range. Kept.
2. With attempt 3 in place, the AGC's 3.7 pF returned to an NMOS follower of PDA (20u/2u, about 50 uA), so that
   the Mf gate takes the input's ripple: 180.6 uA/V at worst, 112.1 at tt. The follower's gate capacitance carried
   its own ripple into the TIA input, so the dark psr bench read 162 to 265 uA/V at every gate setting, noise_250
   rose to 137.3 nA at ff_hot, and the acquisition took 0.99 us at ss_cold. Not kept.
3. The step mirror's input sink cascoded, with its gate on vrep: 172.0 uA/V at worst (ff_cold, 150 MHz) and
   229.2 uA/V in the fast range, and ss_cold from 244.1 to 97.4 uA/V. With xmst kept at 1.15 um the regulated
   swing fell 13% and the fast range's acquisition took 0.61 us at ff_cold, because the uncascoded sink's drain
   conductance had added that much current. At 1.3 um every AGC row holds. Kept.
A resistor of 50 kOhm in each core's Mf gate, so that above 7 MHz the gate follows its source through Mf's own
gate capacitance, gave 101 uA/V at worst, but the assist's 60 uA could no longer pull the gate (acquisition 0.99 us
at every corner), the AGC's phase margin fell to 44 deg at ss_cold, and the floating gate added feedback
capacitance (bandwidth 110.9 MHz at ss_hot). Not kept.

What remains is out of reach with a dark replica. Hand runs on copies of the deck, with the AGC loop opened at its
setting and the Mf gates driven by an ideal source, gave 100.6 uA/V at tt and 150 uA with the gate held still. A
gate that follows PDA exactly left 55 to 72 uA/V at 150 MHz at the five corners in the 150 Mb/s mode, and 110 to
180 uA/V in the fast range. 300 uA injected into the replica's input, so that the replica carries the signal core's
current, left 11.7 uA/V at ss_cold. A replica that carries the photocurrent cannot also be the AGC's dark
reference, so the rows supply_sensitivity_light and supply_sensitivity_light_250 stay open.

## Reset residual after a supply ramp: the stage 1 cascode gate
The clean-clone CI run of bad97e3 missed reset_residual at ss_cold sample 1 (0.311 uA), because the AGC's new devices
redrew the mismatch of every instance after them. Without mismatch the same bench already ended a step off at
ss_cold (code 31, 0.238 uA). After the supply ramp the gate of limiter stage 1's cascode, on VDD through 130 kOhm
and 3 pF, still rose 46 mV during the search, and the input pair's gate-drain capacitance carried that into vref:
vtia less vref stood near -0.3 mV from the release to 1.4 us. A PMOS switch now holds the gate at VDD while RST_N
is low. Without mismatch the search ends at code 32 with 0.041 uA, and 12 samples at ss_cold, tt and ss_hot
(`signoff sim ... reset_offset --samples 4 --seed 1`) left 0.111 uA at worst.

## Model bench: AGC law in the fast range
The same run's model bench stopped at ss_hot in the fast range. The AGC law's line, fitted over steady light from
150 uA, took in lights below the fast range's engagement (near 170 uA there), and its slope of 104 ohm failed the
bench's own check against a tenth of Zt. The fit now keeps only the lights where the swing is under 0.8 of the
unregulated one: 19.6 ohm at ss_hot, and the tt fast-range slope went from 58.0 to 16.7 ohm.

## Supply sensitivity at 100 uA of steady light: the AGC's step at 1.32 V
With 100 uA of steady light the psr_agc bench read 57.7 uA/V at ff_cold and 54.0 uA/V at fast MOS, 1.32 V, 85 C
on the circuits of 92d82cf, where 08e02f5 had given 46.2 and 49.2. The AGC regulates vtia's swing to its step,
xmst's copy of IREF through xrstep. On 08e02f5 the uncascoded step sink's drain followed VDD, so the step grew with
VDD; the cascode (Supply sensitivity with the AGC acting, attempt 3) removed that growth, and xmst at 1.3 um brought the step back at 1.08 V only.
At 1.32 V the step was 124.7 mV at ff_cold against 138.1 mV on 08e02f5, the loop opened Mf at lower light, and the
photocurrent that Mf carried at 100 uA raised the figure. CI had no case at 100 uA, and make crossings did not run
psr_agc. The bench now runs 100 uA as the row supply_sensitivity_light_100, and make crossings runs psr_agc at
1.32 V with slow MOS at -40 C and fast MOS at 85 C. On the circuits of 92d82cf the new row read 58.1 uA/V at ff_cold
and 59.2 uA/V at tt (`signoff sim signoff/hubward_rx.toml psr_agc --corner tt,ff_cold`).

The step is now larger at every supply and still independent of VDD. Each trial ran `signoff sim` with the AGC's
benches and psr_agc at the five corners and the crossings, no mismatch; the step is threshold less hold in the dark
(a probe deck outside the repository):
1. xmst at 1.45 um: 137.0 mV at ff_cold, short of 138.1 mV. Not run further.
2. xmst at 1.5 um: 141.1 mV at ff_cold, and 43.9 (ff_cold), 41.9 (fast MOS, 1.32 V, 85 C) and 49.2 uA/V (slow MOS,
   1.32 V, -40 C) at 100 uA, but agc_acquire_time read 0.3515 us at ss_hot, against 0.2848 us. After the first
   assist the amplifier drove the gate the wrong way while the held level caught up with the ones, a larger step
   made that excursion larger, the assist engaged again and the gate overshot its setting, and the swing dipped to
   0.86 of its final value at 0.3 us. Not kept.
3. xrstep from 221 to 247 um with xmst at 1.3 um, so that the droop stays 1.2 uA: 0.338 us at ss_hot and ss_cold.
   Moving the assist's reference down with the step (xrsh 206 and 221 um) stopped the assist sooner, and the fast
   range then took 0.41 to 0.51 us at ss_hot. A 3 uA amplifier tail in the 150 Mb/s range took 0.418 us at ss_hot.
   Not kept.
4. xrstep at 247 um with xcc from 3.7 to 3.3 pF: the faster loop recovers from the overshoot before the swing
   leaves the 10% band. Kept. At 2.6 and 2.4 pF, with xrstep at 250 um, the fast range's swing never settled within 10% at ss_cold and
   ff_cold (0.66 and 0.61 us). With xrstep at 250 um ss_cold took 0.338 us again, because the dip after the
   overshoot crossed the band, so the acquisition at ss_cold lies about 1% of step from that edge.

With attempt 4 the step is 139.3 mV at ff_cold, 150.5 at fast MOS, 1.32 V, 85 C, 162.4 at slow MOS, 1.32 V, -40 C
and 169.7 at fast MOS, 1.32 V, -40 C, wcs (138.1, 142.1, 155.9 and 168.5 on 08e02f5), and 155.6, 168.6, 155.5 and
147.2 mV at tt, ss_hot, ss_cold and ff_hot. In the clean-clone CI run of b21f84f and `make crossings` on the same
circuits, at 100 uA the bench read 45.4 uA/V at ff_cold, 43.7 at fast MOS,
1.32 V, 85 C and 47.0 at worst over the five corners (ff_hot); slow MOS, 1.32 V, -40 C still reads 52.0 uA/V. The
larger step raised the 100 uA figure at the slow corners (ss_hot 27.7 to 43.3, ss_cold 18.2 to 36.2 uA/V) and
lowered it at tt and the fast ones; why the two move apart was not analysed. The 150 and 300 uA figures fell at
every sign-off corner (ff_cold 172.0 to 163.7 uA/V, fast range 229.2 to 206.1) but ss_hot in the fast range (106.0
to 106.5 uA/V). The AGC now engages at 75 to 90 uA, and at 170 to 190 uA in the fast range (agc_engagement
bench), so the AGC loop bench's fast-range lights moved from 220 and 260 uA to 240 and 270 uA, above 1.25 times
the engagement. `make model-params` refitted the model's AGC law:
engagement 84.1 to 93.6 uA, and 179.3 to 198.1 uA in the fast range.
