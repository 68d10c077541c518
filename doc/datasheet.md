# hubward-rx datasheet

hubward-rx is the receiver front end of a 650 nm plastic-optical-fibre link at 150 Mb/s, on IHP SG13G2 from one
1.08 to 1.32 V supply. You connect a large-area photodiode (0.25 A/W, 4.4 pF) to PDA, and the block delivers CML
into 100 ohm differential for photocurrents of 4 to 300 uA peak-to-peak. A shunt-feedback TIA with a PMOS device
across its feedback resistor handles the range: an AGC loop opens the PMOS as the signal grows, so that the swing
at the TIA output stays near 150 mV. An RC low-pass of the TIA output, returned to a replica TIA, is the decision
threshold. A three-stage limiter drives a CML buffer, and a 6-bit offset DAC on the first stage is set after reset
by a successive-approximation search with a StrongARM comparator on the output.

## Figures and their sources

Each figure below is tagged with the netlist that made it:

| Tag | Meaning |
|---|---|
| extracted | the TIA core's layout, extracted by Magic |
| extracted core | both TIA cores (signal and replica) as the extracted layout, every other block as its schematic with estimated wire loads, the calibration logic in Icarus through ngspice's d_cosim |
| schematic | the block's schematic with estimated wire loads |
| model | the real-number SystemVerilog model in Icarus, with parameters that the model bench took from block runs at the same corner |
| logic | the calibration logic's RTL, or its routed netlist for the flow's figures |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with
the resistors and capacitors at their worst-case corner for ss and their best-case corner for ff. Offsets are
taken over 10 fixed mismatch seeds at each corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |
| PDA | analog input | photodiode anode. Bias the cathode from a clean supply near 2.5 V, never from VDD |
| IREF | analog input | 20 uA reference current, sunk by the block |
| OUTP, OUTN | analog output | CML, 50 ohm back-terminated, into 100 ohm differential |
| CLK | digital input | 25 MHz calibration clock |
| RST_N | digital input | asynchronous reset, active low. Its release starts calibration |
| AGC_EN | digital input | high enables the AGC. Low holds the AGC device off |
| TRIM_OVERRIDE | digital input | high loads TRIM_IN into the DAC, and no search runs |
| TRIM_IN[5:0] | digital input | trim code used while TRIM_OVERRIDE is high |
| CAL_DONE | digital output | high once the trim code is final |
| TRIM[5:0] | digital output | the trim code in use |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Photocurrent | 4 to 300 uA peak-to-peak, infinite extinction assumed |
| Data rate | 150 Mb/s NRZ |
| Reference current IREF | 20 uA |
| Calibration clock | 25 MHz |
| Output load | 100 ohm differential, 0.3 pF on each pad |

## Power-up and calibration

Hold RST_N low while VDD ramps, and for at least 1 us after VDD is valid, so that the bias, the TIA and the
reference have settled before the first decision (710 ns at the slowest corner, extracted core, from the startup
row). A later reset with VDD already valid can be as short as 100 ns.

Calibration must run in the dark, with AGC_EN high and TRIM_OVERRIDE low. After the release of RST_N the logic
waits four clocks, then takes six decisions of two clocks each, MSB first, with a half-step cell on so that the
final residual is centred within half a step. CAL_DONE rises 0.68 us after the release (extracted core, link bench,
every corner), the half-step cell turns off and the comparator clock stops. The DAC step is 0.25 uA at the input and its range is
+-8 uA. You can then send data.

To load a code of your own, for instance one stored from an earlier calibration, set TRIM_IN and raise
TRIM_OVERRIDE before the release of RST_N. TRIM then follows TRIM_IN, no decision is taken, and CAL_DONE rises
within three clocks of the release. To calibrate again, pulse RST_N low with the fibre dark.

The trim does not follow temperature. The limiter's untrimmed offset grows by about a quarter from -40 C to 85 C
while the DAC step stays flat, so a code found cold leaves a residual near a quarter of the offset it corrects
when the die is hot. In the trim_drift run (two tt samples, calibrated at -40 C and held at 85 C) the residuals
were 0.164 uA and 0.465 uA, the second above the 0.3 uA that calibration reaches at any one temperature, and the
project lists it as open. Calibrate again after the die temperature has moved by more than about 30 C, which
keeps the drift of a 3 uA offset under 0.2 uA on the same figures.

## Results

The table is generated from the sign-off run named below it. tt is the value at the typical corner (the worst of
its samples for a row taken over mismatch), and Worst is the worst over every corner and sample. The Status column
is the sign-off tool's own word: it says "on the schematic" for every row of the receiver, because the blocks
other than the TIA core are schematics there.

<!-- results table: generated by tools/results_table.py; edit the tool, not the table -->
<!-- end of results table -->

Rows with no process corner (the logic and flow rows) show tt. The model_agreement row compares the model's eye
width with the transistors' at 20 uA on the same 2.5 us timeline, at every corner, with parameters that the model
bench took from block runs at that corner.

## Long runs and input range (model)

The model at tt carried 10,000 bits of PRBS7 and of PRBS15 at 20 and 300 uA with no bit error (`make prbs-long`,
doc/prbs_long.md). With PRBS7 the eye width is 0.90 UI, as in the 2.5 us runs. With PRBS15 it is 0.73 UI, because
its runs of 15 equal bits let the reference RC wander by 19 mV peak-to-peak at 20 uA, about 11 uA at the input.
The sweep of `make sweep` (doc/sweep.md) gives an eye width of 0.90 UI and a PWD of 0.002 UI or less from 4 to
300 uA. The eye height is 310 mV or more from 20 uA up, 252 mV at 8 uA and 162 mV at 4 uA, where the limiter is
no longer fully switched. The specification holds the eye height at 20 uA, so the 4 uA figure is printed as a
miss in that table and binds nothing.

The model has no compression asymmetry in the AGC, so its PWD at 300 uA (0.001 UI) is lower than the transistors'
(the pwd row above). It also leaves out the change of the TIA's poles as the AGC device opens and the peak
detector's droop, and its one AGC time constant comes from the 300 uA acquisition.

## Calibration logic

The calibration logic is rtl/cal_sar.sv. Its self-checking testbench runs 33 calibrations around the model at tt
(offsets across the whole DAC range and beyond it, comparator offsets, noise and the override) and its reset test
releases RST_N at 10 phases of the clock. Both count into the logic_bench and logic_reset rows above. The kit's
stock OpenROAD flow places and routes it in 153 cells on a 100 um by 100 um core at the slow and fast corners
with a 5% derate, and the logic_setup, logic_hold and logic_routing rows above come from that run.

## Curves

![Eye at tt and at ss_cold](eye.png)

The eye at 20 uA peak-to-peak, extracted core, at tt and at ss_cold, where the eye height is lowest. `make plots`
made it from its own runs of the link bench.

![Transimpedance](transimpedance.png)

Transimpedance from the photocurrent to OUTP minus OUTN with the AGC off, extracted core, at tt and at ss_hot,
where the bandwidth is lowest. The fall below 1 MHz is the reference RC, which follows the mean of the TIA output.
`make plots` made it from its own runs of the noise bench.

![Input noise density](noise_density.png)

Input-referred noise density at the TIA output with the AGC off, extracted core, from the same runs. The 1/f noise
of the input device sets it below 1 MHz, and the input capacitance above 30 MHz.

![Eye against input](sweep.png)

Eye width, eye height and pulse-width distortion against the peak-to-peak photocurrent, model at tt, from `make
sweep`.

![TIA core layout](tia_core_layout.png)

The TIA core as drawn by layout/tia_core.tcl, from `make layout-plot`.
