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
