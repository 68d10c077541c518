Design review
=============

The plan was reviewed before design work by reading and arithmetic, without circuit simulation. The table
keeps each fault that held, its failing case, its severity, the fix and the run that covers it. Runs marked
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
     - psr bench at the dark point; the sweep over forced vagc settings is not written yet and is listed open.
   * - S2
     - The AGC loop is open at any DC operating point, so an AC phase margin cannot be taken as defined.
     - high
     - Measure in transient with data running, from the averaged vagc response to an injected step or tone.
       The revised plan instead compares the ones level plus a step with the replica's dark level, which
       closes the loop at DC, so that the AC method applies.
     - The agc_loop bench (Tian's method at the Mf gate, steady photocurrents of 40 to 300 uA) shows the case
       at tt: Mf stays off and the loop gain is 5e-4 at most. The fix is not built yet and is listed open.
   * - S3
     - With no minimum reset length, calibration can start while vtia still moves, and a wrong MSB stays.
     - medium
     - RST_N must stay low for at least 1 us after VDD is valid, checked by a ramp-then-calibrate run.
     - The run is not written yet and is listed open. The startup bench shows settling within 1 us at tt.
   * - S4
     - The DAC current is constant while the stage 1 gm falls as 1/T in weak inversion, so a trim made cold
       grows by 1.5 times when hot.
     - medium
     - Stage 1's tail comes from a constant-gm reference in the bias block.
     - The cold-calibrate hot-measure bench is not written yet and is listed open.
   * - S5
     - Subtracting the step from the mean put both error-amplifier inputs 150 mV below dark at 300 uA, leaving
       its tail 70 mV at ss_cold.
     - medium
     - The step is added on the detector side (1 uA of decay current through 75 kOhm of rppd), so both inputs
       regulate near the mean.
     - Not yet simulated at ss_cold with 300 uA; listed open.
