Design review
=============

The plan was reviewed before design work by reading and arithmetic, without circuit simulation, and again after
the first cut, whose simulated figures were reviewed as well. The tables keep each fault that held, its failing
case, its severity, the fix and the run that covers it. Runs marked
"with the corners" are make targets that run outside CI at corners other than tt, and their results are
recorded in the README once run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bleed resistor across the input lifted vtia by Vgs times Rf over Rb, so opening Mf lowered the dark
       level below a fixed threshold at ss_cold and the AGC held itself on in the dark. Between about 70 and
       110 uA the loop had the wrong sign.
     - high
     - No bleed resistor. The AGC senses swing (ones level from a negative peak detector against the mean less
       a step of IREF times rppd). The detector is precharged and Mf held off while RST_N is low.
     - agc_loop bench at every corner in CI; ``make corners-r1`` (overload and agc_loop at ss_cold and
       ff_cold), with the corners.
   * - R2
     - At 300 uA the mean photocurrent pulled mean vtia below Vgs(M1), leaving limiter stage 1 and the error
       amplifier 0 to 0.13 V of tail at ss_cold.
     - high
     - No DC current in Rf in the dark, M1 at Vov near 0.2 V, stage 1 and error amplifier pairs near weak
       inversion, headroom budgeted at the dark level less 75 mV.
     - overload bench at every corner in CI; ``make corners-r2``, with the corners.
   * - R3
     - Load drop, the DAC's standing current and the buffer's input load left stages 2 and 3 about 0.12 V of
       tail at ss_cold and put the stage 3 pole near 460 MHz.
     - medium
     - Load drop of 0.2 V or less at wcs, constant total DAC current, a 2 mA predriver before the output stage.
     - ac bench at every corner in CI; the limiter chain block benches (operating point at codes 0 and 63,
       stage 3 into the predriver); ``make corners-r3``, with the corners.
   * - R4
     - Six decisions on a plain binary DAC leave a residual anywhere in one whole step, and the buffer offset
       was in no budget line.
     - high
     - A half-step cell on during the search centres the residual. The predriver and buffer offset is
       budgeted.
     - offset bench, 10 seeds at each corner, in CI.
   * - R5
     - A slow triangle is followed by the reference RC, so the offset never crosses and cannot be read.
     - high
     - A triangle of +-12 uA with a 100 ns period, read as (vtia - vref)/Zt at each output crossing and
       averaged over rising and falling crossings.
     - offset bench in CI; the measurement tests in tests/test_offset.py.
   * - R6
     - After power-up vref charges from 0 V and is still 1.1 uA low at the MSB decision.
     - medium
     - A MOS switch shorts the reference resistor while RST_N is low.
     - startup bench in CI; ``make corners-r6`` (ss_hot and ff_cold), with the corners.
   * - R7
     - Supply coupling through the TIA load gives 100 to 133 uA/V against 50 uA/V, and vref was quiet above
       the RC corner.
     - high
     - The reference capacitor returns to a replica TIA core, so the ripple reaches both limiter inputs.
     - psr bench at every corner in CI.
   * - R8
     - 52 runs at 5 core-minutes did not fit the CI time.
     - high
     - Whole-circuit runs of 3 core-minutes or less and offset runs of 1.5 us. Run times are measured and
       recorded, never gated.
     - Run times in the README.
   * - R9
     - With the passives at their corners tau runs from 81 to 183 ns, costing eye width at the short end and
       PWD at the long end.
     - medium
     - Tau near 150 ns nominal, with wander and settling carried in the budgets.
     - link and overload benches at ff_cold and ss_hot in CI; ``make corners-r9``, with the corners.

Second review
-------------

A second review read the plan and the specification without simulation. Its five cases were checked against the
first cut as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The replica's Mf was always off, so with Mf open at 300 uA the two cores' output impedances differ and
       supply ripple reaches the limiter as about 200 uA/V, while the AC run at the dark point sees Mf off in both.
     - high
     - The replica's Mf gate is on vagc too, so its output impedance tracks the signal core's.
     - psr bench at every corner in CI, now over forced Mf gate settings from VDD down past the 300 uA setting
       (row C5).
   * - S2
     - The AGC loop is open at any DC operating point, so an AC phase margin cannot be taken as defined.
     - high
     - Measure in transient with data running, from the averaged vagc response to an injected step or tone.
       The revised plan instead compares the ones level plus a step with the replica's dark level, which
       closes the loop at DC, so that the AC method applies.
     - agc_loop bench at every corner in CI (row C3 and R13); ``make agc-step`` for the transient cross-check.
   * - S3
     - With no minimum reset length, calibration can start while vtia still moves, and a wrong MSB stays.
     - medium
     - RST_N must stay low for at least 1 us after VDD is valid, checked by a ramp-then-calibrate run.
     - reset_offset bench in CI: VDD ramped from 0 V, RST_N released 1 us after VDD is valid, residual offset on
       two samples at ss_cold. The minimum is in the README's port table.
   * - S4
     - The DAC current is constant while the stage 1 gm falls as 1/T in weak inversion, so a trim made cold
       grows by 1.5 times when hot.
     - medium
     - Stage 1's tail comes from a constant-gm reference in the bias block.
     - trim_drift bench in CI: calibration at -40 C, the code held through TRIM_OVERRIDE at 85 C, two samples
       (row R14).
   * - S5
     - Subtracting the step from the mean put both error-amplifier inputs 150 mV below dark at 300 uA, leaving
       its tail 70 mV at ss_cold.
     - medium
     - The step is added on the detector side (1 uA of decay current through 75 kOhm of rppd), so both inputs
       regulate near the mean.
     - agc_acquire bench at every corner in CI, row agc_tail_headroom (the error amplifier's tail during the
       ones of a 300 uA input).

Review of the first cut
-----------------------

The first cut ran at all four corners in CI, and its figures were reviewed. Each repair below was measured first
and is covered by a run in CI unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The logic ran on both edges of its clock. The bridges' unknown band between 0.3 and 0.7 VDD made each
       edge go 0, x, 1, and Icarus took both steps as rising edges. CAL_DONE came 0.32 us after release, and at
       tt with no mismatch the search ended at code 48.
     - high
     - The bridges switch at VDD/2. The tt link run then gave code 32, CAL_DONE at 0.680 us, 0.926 UI and 311 mV.
     - cal_sequence bench (the logic alone through d_cosim: six strobes, the planted code found, CAL_DONE at
       0.70 us) at every corner, rows cal_strobes, cal_search_error and cal_done_time; link bench.
   * - C2
     - Calibration did not lower the offset. With C1 mended, one tt seed still ended 0.33 uA off. Three causes were
       measured: the comparator's output latch loaded its regenerating nodes by the state it held (10 mV of
       hysteresis); the comparator's offset was 3.8 to 5.5 mV sigma, from a strong clocked tail and small latch
       devices; and the buffer's 4 mV sigma lay outside the loop.
     - high
     - Inverters between the comparator and a NOR latch, a weak clocked tail with larger latch and precharge
       devices (1.58 mV sigma), and the comparator on OUTP and OUTN. The constant-gm core's spread, which scaled
       the trim step by 7.5% sigma, is now 0.8%.
     - offset bench with 10 seeds at every corner (offset_trimmed); rows cal_code_error (final code against the
       untrimmed offset, 10 seeds at tt), comparator_offset (10 samples at tt) and bias_gm_spread.
   * - C3
     - The AGC neither acquired nor reached its range: vtia clipped for 0.5 us while the gate slewed at 2 V/us
       from 1.17 V, and then the swing stayed at 295 mV with Mf near its threshold.
     - high
     - The error amplifier compares the held ones level plus a step with vrep (R12). It is a symmetrical OTA,
       whose output can go well below its pair's tail (R11), Mf is 320 um, an acquisition assist pulls the gate
       down only while the ones lie far below their regulated level, and the gate rests near Mf's threshold.
     - agc_acquire bench at every corner, rows agc_acquire_time and agc_tail_headroom; agc_loop bench, rows
       agc_gate_margin and agc_stability; overload bench. The planted fault agc_inputs_swapped aims at
       agc_acquire_time.
   * - C4
     - The loop benches did not exist, and the AGC loop could not be measured in AC as built.
     - medium
     - tia_loop (Tian's method between M1's gate and the feedback end of Rf and Mf, eight gate settings) and
       agc_loop (at the Mf gate, steady light at the peaks of 40 to 300 uA). A setting whose loop gain stays below
       0.5 at every frequency is reported as not engaged and has no margin to take, as the AGC at 40 uA.
     - tia_loop and agc_loop at every corner; ``make agc-step`` (steps of +-5 and +-10 mV into the AGC's
       reference with data running), outside CI, with its result in doc/agc_step.md.
   * - C5
     - Supply sensitivity was 59 and 60.5 uA/V at ss_hot and ss_cold with the AGC off, and was never taken with
       Mf open.
     - medium
     - A 50 ohm rppd in series with the replica's input capacitor (R10). The psr bench opens Mf step by step until
       the transimpedance is 10% below the 300 uA value. That sweep found 19 mV/V of ripple injected into vref by
       the limiter pair's gate-drain capacitance, so the reference capacitor went from 3 to 12 pF at the same tau.
     - psr bench at every corner.
   * - C6
     - The print step capped the time step, so runs took four times what they needed.
     - medium
     - Link and overload step at 200 ps and the offset runs at 250 ps. On one run each, 200 ps moved the tt eye
       by 0.0003 UI from 100 ps and 250 ps moved the offset readings by under 0.001 uA from 200 ps.
     - Run times in the README.

Review of the revised plan
--------------------------

The plan revised after the first cut was reviewed once more, by reading and arithmetic. Its five faults were folded
into the repairs above.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Putting the replica's Mf on vagc leaves the AGC-off supply sensitivity untouched. The signal core's input
       sees 50 ohm in series with 4.4 pF and the replica's a bare capacitor, so their output impedances differ by
       37 to 46% at 150 MHz.
     - high
     - A 50 ohm rppd in series with the replica's input capacitor.
     - psr bench at every corner (C5).
   * - R11
     - Widening Mf cannot meet the 50 mV floor margin alone, because a five-transistor amplifier cannot pull the
       gate below its tail, which sits near the dark level less the pair's Vgs.
     - high
     - The amplifier's output can reach well below the pair's tail (a symmetrical OTA), Mf is 320 um, and the
       margin from the gate at the 300 uA setting to the AGC's lowest gate is printed at every corner.
     - agc_loop bench, row agc_gate_margin (C3).
   * - R12
     - Comparing the ones level plus a step with a 150 ns low-pass of vtia makes a closed-loop mode of twice that
       time constant, so the swing settles in 0.44 to 0.62 us.
     - medium
     - The comparison is with vrep, the dark level, so the slow mode goes and the loop closes at DC.
     - agc_acquire and overload benches (C3).
   * - R13
     - A transient step read as damping takes the slow mode for a well-damped loop, and a hunting loop has no
       settled state to step from.
     - high
     - With the loop closed at DC, agc_loop takes the loop gain by Tian's method. The step stays as a cross-check
       outside CI, with a settling check and steps of two sizes and both signs.
     - agc_loop bench; ``make agc-step`` (C4).
   * - R14
     - A beta multiplier holds gm constant only at its own inversion level, so the stage 1 pair's gm still rose
       8 to 13% from -40 to 85 C.
     - low
     - The constant-gm core keeps the pair's W/L, at 1 um for matching, and an rsil share of its degeneration
       resistor holds the rest. The first version gave a change of the trim step referred to the stage 1 input
       of -1.1, +2.4 and -2.2% from -40 to 85 C at tt, ss and ff, against -25 to -28% for the first cut. Redrawn
       mismatch samples later showed the pair's own offset rising with temperature through the kit's per-device
       length mismatch, so the pair went to 0.26 um. With 0.2 kOhm of rsil in the 0.9 kOhm share the block bench
       gives -0.2, +3.5 and -0.5%.
     - trim_drift bench; benches/blocks/gm_temperature.sp, run by hand.

Review after sign-off
---------------------

The signed-off design was reviewed once more, with its crossings run, before the 250 Mb/s mode. Fast MOS at 85 C
and 1.08 V became the fifth sign-off corner, ff_hot. Each repair below names the run that covers it. The figures
are from ``signoff sim`` runs of the benches named, on the extracted core, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At fast MOS, 85 C and 1.08 V the link's eye was 110 mV, and 146 mV at 1.32 V. The NMOS rest clamp held the
       Mf gate 0.23 V below the dark level there, where Mf conducts, and the dark transimpedance with the AGC
       enabled was 11.2 dB below its AGC-off value (agc_dark bench at ff_hot on the first design).
     - high
     - The rest clamp is a servo around a copy of Mf (same kind and length, 60 um) whose source sits 0.09 V above
       vrep. It pulls the gate down only while the copy carries less than 1 uA, so the gate rests a fixed
       distance above Mf's conduction. The rest Vsg is 160, 165, 313, 171 and 29 mV at tt, ss_hot, ss_cold, ff_cold
       and ff_hot, and the dark transimpedance falls by 0.14 dB at most at the first four and 0.30 dB at ff_hot.
       The peak detector's discharge switch leaked there as well and is now 1 um wide, and the loop's capacitor
       and droop were retuned for acquisition (doc/failures.md). The link's eye is 252 mV at ff_hot and 310 mV at
       fast MOS, 85 C and 1.32 V.
     - Rows agc_dark_zt (every corner), eye_height at ff_hot, eye_height_ff_hot_high, agc_acquire_time; the
       startup bench shows the gate settling on its rest without undershoot.
   * - D2
     - agc_loop gave no figure at fast MOS, 85 C and 1.08 V: at 100 uA the loop gain peaked at 0.64, because Mf
       conducted at rest and the detector's leak held the regulated swing near 95 mV.
     - medium
     - Mended by D1. agc_loop gives 75.2 deg at ff_hot. At 40 uA, the one setting reported as not engaged, the
       loop gain is 39 dB or more below unity at every corner, and the gate sits within 10 mV of the dark rest
       (Vsg 166, 172, 316, 175 and 39 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot).
     - agc_loop bench at every corner (row agc_stability); agc_dark bench for the rest.
   * - D3
     - At ss_cold two of agc_loop's operating points converged only by the transient fallback, so the loop gain
       was taken around a point that may not have settled.
     - medium
     - The deck raises the operating point's iteration limit (itl1 = 1000). Every operating point of agc_loop,
       tia_loop and psr then converges by gmin stepping at all five corners, and the ss_cold figures did not move
       (71.1 deg, 53.6 mV). ``make agc-step`` ran at all five corners: the four steps agree within 2.6% and the
       loop had settled before each step (doc/agc_step.md).
     - agc_loop run logs; ``make agc-step``.
   * - D4
     - The bandwidth kept 3% of margin, 103.3 MHz at ss_hot.
     - medium
     - The TIA load was near triode at ss_hot (0.435 V across it against 0.37 V needed), so its 0.7 mS of output
       conductance held the loop gain near 11. It is now 640 um by 1.2 um. The bias diode went to 9.1 um by
       1.2 um at 40 uA and Rb to 10 kOhm, so that the load's larger gate still settles at power-up (start-up
       819 ns at ss_hot, against 1066 ns with an 800 um by 1.5 um load, 20 uA and 31 kOhm). The core was redrawn.
     - ac bench, row bandwidth: 112.9 MHz at ss_hot in the CI run; startup row; tia_core sign-off (DRC, LVS,
       core_noise at five corners, the layout fault).
   * - D5
     - Rows kept less than 10% of margin: gate margin 54.0 mV at ss_cold (limit 50), acquisition 0.345 us at fast
       MOS, 85 C and 1.08 V (limit 0.35), and eye height 217 mV at slow MOS, 85 C, 1.08 V and bcs passives.
     - medium
     - D1, D4 and D6 moved most rows (the README's results table gives each row's margin). Three rows stay under
       10%: acquisition 0.338 us at ff_hot (3%), gate margin 53.6 mV at ss_cold (7%) and the trim held from
       -40 to 85 C, 0.272 uA on one tt sample (9%). At the crossings the eye height at slow MOS, 85 C and bcs
       passives is 277 mV. The acquisition at ff_hot is set by the same ripple against overshoot as the crossing
       below, and the gate margin by Mf's width, which the drawn core keeps.
     - README results table (Margin column); ``make crossings`` (doc/crossings.md).
   * - D6
     - The datasheet gives operation from 4 uA, but the model sweep gave 182 mV of eye there and the transistors
       163 mV at tt, with a chain gain of about 36 from vtia to the output at tt and 18 at ff_hot.
     - medium
     - Stage 1 runs at twice the current with a 640 um pair and a cascode whose gate takes VDD through a 0.4 us
       low-pass. Stages 2 and 3 gained cascodes and a Widlar tail current that rises with temperature and falls
       with rppd, so their gain holds at ff_hot, and the output pair is 300 um. The chain gain is 67 to 127 over
       the five corners, the DAC reference went from 15.8 to 9 units to keep the 0.25 uA step, and power at tt
       rose 0.8 mW.
     - Row eye_height_4ua at every corner (228.8 mV at ff_hot in the CI run); ``make sweep`` (297 mV at 4 uA on
       the model). At slow MOS, 85 C, 1.08 V and bcs passives the 4 uA eye is 185 mV, which stands in
       signoff/pending.
   * - D7
     - The stretch sensitivity was missed at tt (-25.73 dBm) and ff_cold (-25.79 dBm), because both cores' noise
       reaches the limiter input.
     - low
     - The load's bias-path noise fell from 35 to 12 nA at tt (D4), which moved the tt figure to -25.83 dBm, and
       the limiter of D6 moved it to -26.01 dBm. The noise bench gives -26.01, -26.23, -26.89 and -26.06 dBm at
       tt, ss_hot, ss_cold and ff_cold in the CI run, and -25.44 dBm at ff_hot, the new corner. A 2.3 pF output capacitor and a doubled replica
       were tried and rejected (doc/failures.md), so the row stays missed at ff_hot with that figure.
     - noise bench, row sensitivity (stretch), at every corner.

Review of the 250 Mb/s mode
---------------------------

The plan for the 250 Mb/s mode was reviewed once before design, by reading and arithmetic, and its five faults
were fixed in the plan. Each row below names the run that covers it. The figures are from the clean-clone CI run
of c3fad9d on the extracted core, unless the row says otherwise. F1 to F3 are faults found while the mode was
built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The fast range's transimpedance of about 0.86 kOhm refers every voltage share of the offset budget to the
       input 2.16 times larger, so the comparator's share alone would leave the worst of 40 samples above 0.3 uA
       in about one seed set of ten.
     - high
     - The DAC reference is two halves in the bias block, and fast turns one off, so the step referred to the
       input is 0.265 uA at tt in the fast range (model bench, tt, rate 1) against 0.252 uA. The chain gain
       ahead of the comparator is 67 to 127 since the 4 uA eye of the previous review. The fast range's trim
       drift is printed as a stretch row.
     - Rows offset_trimmed_250 (10 seeds at tt) and offset_trimmed_250_corners (3 seeds at each other corner):
       0.149 uA at worst. Row trim_drift_250 (printed): 0.215 uA.
   * - R16
     - The fast range's noise over 1 kHz to 250 MHz was estimated at 155 nA at tt against 150.
     - high
     - The load's bias noise had been cut to a third in the previous review, and a longer gate filter moved the
       fast range's noise by under 0.5 nA on the schematic. What remained was the channel noise of M1 and the
       load seen through the input capacitance. In the fast range M1 and the load each gain a segment of half
       their width at the same overdrive, which raises M1's gm by half, keeps the dark level within 2 mV and
       cut the noise at ff_hot from 153 to 134 nA on the schematic. The second branch has 7 squares, for about
       0.8 kOhm at tt.
     - Row noise_250 at every corner: 134.1 nA at ff_hot. Row core_noise_250 in the core's own sign-off.
   * - R17
     - The psr bench with its band extended to 250 MHz gave 61.4 uA/V at ss_cold on the design before the
       previous review.
     - high
     - The load and AGC repairs of the previous review had already moved it. The psr bench in the fast mode, 1 to
       250 MHz, gives 30.2 uA/V at worst, so no further repair was made. The 150 Mb/s mode with its band extended
       to 250 MHz was not run again.
     - Row supply_sensitivity_250 at every corner, forced Mf gate settings: 30.2 uA/V at ff_hot.
   * - R18
     - The AGC loop bench's lights put three points below the fast range's engagement.
     - medium
     - benches/agc_engagement.sp steps steady light until the Mf gate falls faster than 0.5 V/mW. The fast range
       engages at 135 uA (ff_hot) to 170 uA (ff_cold) on the schematic, so the loop bench takes 50, 220, 260 and
       300 uA in the fast range, below 0.6 or above 1.25 times the engagement at every corner.
     - Row agc_stability_250 at every corner: 71.7 deg at worst (ss_cold).
   * - R19
     - Every fast row at every corner, with the fifth corner and the 4 uA row, was estimated to bring CI to 28 to
       32 minutes on the slower machine.
     - medium
     - The fast offset takes 10 seeds at tt and 3 elsewhere, the fast model agreement runs at tt and ss_hot. One
       light source serves both rates, because a second PWL source doubled the time steps of every link run.
     - The clean-clone CI run of c3fad9d: 22.6 minutes on 8 cores and 162 core-minutes (README, Run times).
       An earlier clean-clone run, of 584dd98 on another machine, took 42.5 minutes.
   * - F1
     - The core's own noise bench fed 20 uA into the load diode, while the bias block has given it 40 uA since the
       previous review. The core then ran at a lower current and a dark level of 0.55 V against 0.62 V, and read
       73.4 nA at tt against 64.2 nA at 40 uA (both on the schematic of the redrawn core).
     - medium
     - The bench feeds 40 uA.
     - Rows core_noise and core_noise_250 in the core's own sign-off.
   * - F2
     - The fast range's devices stay in place in the 150 Mb/s mode. The extracted core's bandwidth at ss_hot fell
       from 112.9 to 106.7 MHz, against 113.6 MHz for the schematic. Removing the fb to out wiring (30 fF, most of
       it Mf's own straps) gave back 3.3 MHz, the switch's fb to fsw wiring 1.1 MHz, and a 0.5 pF smaller output
       capacitor 0.6 MHz.
     - low
     - Not repaired. The locked 100 MHz holds with 6.7% of margin, below the 10% design target of the whole-range
       review.
     - Row bandwidth at every corner: 106.7 MHz at ss_hot.
   * - F3
     - With the fast range's devices added, the mismatch draws of each seed fell on a changed circuit, and
       trim_drift_residual missed: tt sample 2 read 0.339 uA at 85 C with the code found at -40 C. A probe of the
       bench put 0.42 mV of the 0.61 mV drift at the limiter input in stage 1. Its 1 um by 2 um rppd loads
       (1.4% sigma) give an offset of their mismatch times the load current over gm, which rises with the
       constant-gm tail from cold to hot while the trim step stays flat.
     - high
     - The stage 1 loads are 4 um by 8.75 um, the same value at 16 times the area (0.23% sigma). Ten tt samples
       of the bench gave 0.266 uA at worst against 0.339, and 0.136 against 0.208 uA rms (doc/failures.md).
     - Row trim_drift_residual: 0.101 uA at tt sample 1. Row trim_drift_250 (printed): 0.215 uA against 0.523.

Review after the 250 Mb/s mode
------------------------------

The design with the 250 Mb/s mode was reviewed once more, with cases run on fresh mismatch seeds and on copies of
the offset bench, and the plan was reviewed by reading and arithmetic. The calibration failed in two kinds of case:
a change of range and a recalibration right after light. Each repair below names the run that covers it. R20 to
R24 are the plan review's faults. Figures are from ``signoff sim`` runs on the extracted core unless the row says
otherwise, and the rows' worst figures are from the sign-off run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1, R20
     - Switching the fast range in moved the dark level. M1's segment conducted as soon as its drain switch
       closed, while the load segment's gate reached pg through an 8u/2u transmission gate from VDD. On the offset
       bench at tt vtia fell from 620 to 555 mV and came back over about 1 us. With RATE raised 10 ns before a
       100 ns reset, 20 of 40 fresh seeds were left above 0.3 uA. Switching the segment in its source or drain
       alone would draw its channel charge through pg (R20).
     - high
     - Both segments stay on in both ranges, and M1b keeps its cascode with the gate on VDD, so the range switch
       is the second feedback branch alone, which carries no DC current in the dark. Rb went from 10 to 7.8 kOhm
       to hold the start-up with the segment's gate on pg. The 150 Mb/s mode draws 3 mW more, and its
       bandwidth at ss_hot rose from 106.7 to 120.2 MHz (F2 of the previous review). The core was redrawn.
     - An offset run in the fast range at tt on the schematic core: vtia 620.11 mV before the switch and
       620.05 mV from 20 ns after it. On the extracted core (seed 7919, sample 1) 621.97 and 621.93 mV. The
       mode_change rows.
   * - M2
     - No row ran the mode change as a user makes it.
     - high
     - The mode_change bench runs 300 uA PRBS7 in one mode from 0.15 us, darkens the fibre at 0.5 us, moves RATE
       10 ns before a 100 ns reset at 0.9 us, and reads the residual with the offset bench's triangle after
       CAL_DONE. The link_mode_change bench runs 150 Mb/s data at 20 uA, the same change, and 250 Mb/s data from
       3 us, and measures the eye over the last PRBS period.
     - Rows mode_change_to_250 and mode_change_to_150 (10 seeds at tt), their _corners rows (3 seeds at each
       other corner), and mode_change_link_errors, _eye_width and _eye_height at tt. In the CI run of ede0747:
       0.139, 0.120, 0.079 and 0.102 uA, and 0 errors, 0.931 UI and 324.5 mV. Seed 4409 outside CI, 3 samples at
       each corner in both directions: 0.127 uA at worst.
   * - M3
     - The offset bench's operating point sees the logic's outputs low, so every fast-range run switched the
       range at t = 0, and its untrimmed window lay in the switch's tail. At ss_hot the fit of vtia against the
       test current read 1.40 kOhm there against 0.97 kOhm in the trimmed window.
     - medium
     - With M1 the switch, 0.3 ns into the first reset, moves the dark level by under 0.1 mV, so each run is in
       its range from the first reset on. The mode change itself is measured by the mode_change rows.
     - The fast-range offset runs of M4: at ss_hot the fit reads 964.7 Ohm in the untrimmed window and 964.5 Ohm
       in the trimmed one, and the dark level at 20 ns is within 0.04 mV of its value at 99 ns.
   * - M4
     - The fast range's offset rows take 3 seeds at each corner other than tt. Eight fresh seeds at each corner
       reached 0.266 uA at ss_hot and 0.248 uA at ff_hot, against 0.149 uA at worst on the seeds of CI.
     - medium
     - Repaired by M1.
     - ``signoff sim signoff/hubward_rx.toml offset --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at rate=1
       --samples 8 --seed 7919``: 0.140 uA at worst (ff_cold), 53% of margin, and 0.119, 0.113, 0.099 and
       0.083 uA at worst at ff_hot, tt, ss_hot and ss_cold.
   * - M5, R21
     - rate_q followed the RATE pin until the synchronised reset rose, two clocks after the release, while
       logic_io freed the reference and the AGC at the pin's release. A host that wrote RATE and RST_N together
       switched the range 0.2 us before the first strobe.
     - medium
     - The range is a latch that is open while RST_N is low and closes at its release, and the analog takes the
       range from it alone.
     - Three cases of the logic testbench move RATE in the same time step as the release and one and two clocks
       after it. All three failed on the earlier logic and pass. Rows logic_bench and logic_reset, and the flow's
       rows with the latch.
   * - M6, R22
     - A recalibration starts from what the reference holds. After 300 uA data vref sat about 80 mV below the
       dark level, and the 4u/0.13u PMOS reset switch cleared it to 11 mV by the end of a 100 ns reset at ss_hot.
       The first mode_change runs at ss_hot left 0.28 to 1.21 uA. With a stronger switch, one fresh seed at
       ss_cold was still left at 0.336 uA: the light's mean had kicked the load's gate through its Cgd, and vtia
       came back about 1 mV over 0.5 us while the replica, and so vref, stayed.
     - high
     - The reset switch is a 16u/0.13u PMOS with an 8u NMOS, and the datasheet prescribes 0.4 us of darkness
       before RST_N falls after light. Sharing the load's gate between the two cores removed the drift too, but
       moved the AGC's settled ripple at ff_hot to the acquisition row's edge, and was not kept.
     - Row recalibration_from_light_250 (2 seeds at each corner, the fast range with RATE held): 0.139 uA at
       worst in the CI run of ede0747. The mode_change rows. The fresh seed at ss_cold is left at 0.094 uA with
       the darkness.
   * - M7
     - The README's review targets at other corners were described as not run, while CI runs every corner. The
       datasheet gave the power at tt only.
     - low
     - The targets and their section are removed. The datasheet gives the power at the five corners and the four
       crossings in both modes: 17.1 to 25.5 mW at the corners and up to 27.3 mW at fast MOS, 85 C and 1.32 V.
     - The link runs at every corner in the CI run of ede0747 and the link runs of ``make crossings``.
   * - R23
     - The fast range halves the signal at the limiter, and no row held the eye at 4 uA in the fast mode outside
       tt (234 mV measured there).
     - medium
     - Not repaired here. ``signoff sim signoff/hubward_rx.toml link --at ipp=4u --at rate=1`` at the five
       corners gave 235.1, 222.6, 231.6 and 247.3 mV at tt, ss_hot, ss_cold and ff_cold, and 151.5 mV at ff_hot.
       It stands in signoff/pending.
     - None yet.
   * - R24
     - The mode-change rows at ten seeds a corner in both directions would bring CI near 28 minutes.
     - low
     - Ten seeds at tt and three elsewhere in each direction, two seeds a corner for the recalibration from light,
       a 1 ns print step and 0.35 us of data in the mode_change bench, and coarser print steps in the link,
       overload and offset benches. The new rows took about 57 core-minutes against the 40 planned.
     - The clean-clone CI run of ede0747: 28.7 minutes on 8 cores and 209 core-minutes, 9 over the 200 of the
       budget (README, Run times).
   * - A1
     - The specification names a peak detector and a five-transistor error amplifier, and the AGC used a
       symmetrical OTA, because an NMOS-input five-transistor amplifier cannot pull the Mf gate below its tail.
     - medium
     - The error amplifier is five transistors with a PMOS pair (n-well on VDD) on a 2 uA tail, 4 uA in the
       fast range, and an NMOS mirror. Two matched NMOS followers at 2 uA move vrep and the threshold down by
       0.17 to 0.35 V into the pair's input range. In the dark the pair is switched and the output reaches the
       rest clamp at every corner (the clamp carries 1.4 uA of the amplifier's 1.9 uA at ff_hot). The assist's
       mirror went from l=0.5u to l=0.13u, because at l=0.5u it leaked 0.37 uA onto the gate at ff_hot. A hold
       boost from the amplifier's mirror and 1 uA more droop in the fast range bring the acquisition within the
       margin (doc/failures.md, Five-transistor error amplifier).
     - ``signoff sim benches/extra.toml agc_acquire agc_loop agc_dark`` at the five corners and the four
       crossings in both modes: acquisition 0.292 us and 0.316 us at worst, phase margin 71.8 deg, gate margin
       71.4 mV, tail headroom 228.6 mV, dark transimpedance 0.30 dB. Rows agc_stability, agc_acquire_time,
       agc_gate_margin, agc_tail_headroom, agc_dark_zt and their 250 rows. The planted fault
       agc_inputs_swapped now swaps the followers' inputs and is caught by agc_acquire_time (0.99 us at tt).
   * - A2
     - At fast MOS, 85 C, 1.32 V and bcs passives the AGC overshot: the swing fell to half its final value and
       settled near 0.43 us, and the row read 0.99 us.
     - medium
     - Repaired by A1. The overshoot came from the assist's second burst and from the leak of its mirror onto
       the gate.
     - Row agc_acquire_time_ff_hot_high (ff_cold at 85 C): 0.285 us, with the swing's lowest 16-bit window at
       75% of its final value and the settled ripple within 6.2% (``signoff sim signoff/hubward_rx.toml
       agc_acquire --corner ff_cold --at temp=85``).
   * - A3
     - Bandwidth at ss_hot, acquisition at ff_hot and gate margin at ss_cold kept less than 10% of margin.
     - medium
     - The bandwidth and the gate margin were repaired by M1 (120.2 MHz and 71.5 mV; 118.0 MHz and 71.4 mV after A4 in the CI run of 06153b9). The acquisition at ff_hot
       is repaired by A1. The fast range's acquisition at slow MOS, 85 C, 1.08 V and bcs passives reads
       0.3155 us, 9.9% inside the limit, and noise_250 reads 135.2 nA there, 9.9% inside. Both are named in the
       README with their attempts.
     - Rows bandwidth, agc_acquire_time and agc_gate_margin, and doc/crossings.md.
   * - A4
     - At slow MOS, 85 C, 1.08 V and bcs passives the eye at 4 uA was 187.6 mV. The output stage's gain fell to
       0.77 there.
     - medium
     - The predriver's loads went from 197 to 320 ohm and the Widlar resistor of stages 2 and 3 from 4.3 to
       3.6 kOhm. Stages 2 and 3 now drop 0.22 V at ss_hot and the predriver 0.31 V, beyond the plan's 0.2 V at
       wcs (R3). The output tail keeps 80 mV above saturation at ss_hot with the stage balanced and stage 2's
       tail 16 mV at slow MOS, 85 C, 1.08 V and bcs passives, and the fast range's bandwidth at ss_hot fell from
       187.6 to 184.8 MHz. signoff's ``at`` cannot set the passives (it refuses ``--at res=bcs``).
     - Row eye_height_4ua_ss_bcs of benches/extra.toml, run by ``make crossings``: 246.1 mV.
   * - A5
     - agc_loop in the fast range, then psr in the 150 Mb/s mode and tia_loop in the fast range, gave no figure
       at slow MOS, -40 C, 1.32 V and wcs passives: the operating point did not converge.
     - low
     - The StrongARM's tail, held in reset, floats on about 0.3 pA, and gmin stepping stalled at 4 pS. Each
       small-signal bench nodesets the tail at VDD less 0.2 V. The operating point moved by 26 nV at the tail,
       and no figure at tt or ss_cold moved.
     - ``make crossings``: every run gave its figures, with supply_sensitivity 16.4 uA/V and tia_stability_250
       69.6 deg at that crossing.
   * - A6
     - The fast range halves the signal at the limiter, and the eye at 4 uA was 151.5 mV at ff_hot.
     - medium
     - The change of A4 raises the chain's gain at ff_hot from 67 to 119. The fast range still gives 192.1 mV at
       4 uA at slow MOS, 85 C, 1.08 V and bcs passives, so the datasheet gives the 250 Mb/s mode 5 uA as its
       lowest photocurrent.
     - Row eye_height_4ua_250 at the five corners: 234.0 mV at worst (ff_hot) in ``signoff sim`` runs. Row
       eye_height_5ua_250_ss_bcs of ``make crossings``: 218.9 mV.
   * - A7
     - ``make crossings`` ran no overload bench.
     - low
     - The overload bench runs at the four crossings in both modes.
     - doc/crossings.md: 0 bit errors and a PWD of 0.033 UI at most (slow MOS, 85 C, 1.08 V and bcs passives in
       the 150 Mb/s mode).
   * - A8
     - With 300 uA of steady light the AGC's ripple and Mf's reached vtia: 373 uA/V at ss_cold.
     - high
     - Step mirror split and cascoded (172 uA/V). The rest needs a replica carrying light.
     - Rows supply_sensitivity_light and _250, open.
   * - A9
     - A8's cascode shrank the AGC's step at 1.32 V: 57.7 uA/V at 100 uA, ff_cold.
     - medium
     - Step resistor 128 kOhm, AGC capacitor 3.3 pF.
     - CI of b21f84f: 45.4 uA/V at ff_cold; crossings: 43.7 at fast MOS, 85 C.
