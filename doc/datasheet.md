# hubward-rx datasheet

hubward-rx is the receiver front end of a 650 nm plastic-optical-fibre link at 150 Mb/s, on IHP SG13G2 from one
1.08 to 1.32 V supply. You connect a large-area photodiode (0.25 A/W, 4.4 pF) to PDA, and the block delivers CML
into 100 ohm differential for photocurrents of 4 to 300 uA peak-to-peak (5 to 300 uA at 250 Mb/s). A shunt-feedback TIA with a PMOS device
across its feedback resistor handles the range: an AGC loop opens the PMOS as the signal grows, so that the swing
at the TIA output stays near 170 mV (144 to 204 mV over the five corners and both modes at 300 uA, agc_acquire
bench in the clean-clone CI run of b21f84f). An RC low-pass of the TIA output, returned to a replica TIA, is the decision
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

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) and
ff_hot (1.08 V, 85 C), with the resistors and capacitors at their worst-case corner for ss and their best-case
corner for ff. Offsets are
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
| RATE | digital input | low selects 150 Mb/s, high 250 Mb/s. Followed while RST_N is low and held from its release |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Photocurrent | 4 to 300 uA peak-to-peak with RATE low, 5 to 300 uA with RATE high, infinite extinction assumed |
| Data rate | 150 Mb/s NRZ with RATE low, 250 Mb/s NRZ with RATE high |
| Reference current IREF | 20 uA |
| Calibration clock | 25 MHz |
| Output load | 100 ohm differential, 0.3 pF on each pad |

## Power-up and calibration

Hold RST_N low while VDD ramps, and for at least 1 us after VDD is valid, so that the bias, the TIA and the
reference have settled before the first decision (880 ns at the slowest corner, ss_hot, extracted core, from the startup
row). A later reset with VDD already valid can be as short as 100 ns.

Calibration must run in the dark, with AGC_EN high and TRIM_OVERRIDE low. After the release of RST_N the logic
waits four clocks, then takes six decisions of two clocks each, MSB first, with a half-step cell on so that the
final residual is centred within half a step. CAL_DONE rises 0.68 us after the release (extracted core, link bench,
every corner), the half-step cell turns off and the comparator clock stops. While RST_N is low the AGC holds
its device off with the gate at VDD. After the release the gate comes down to its rest, a fixed distance above
the point where the AGC device starts to conduct, within 0.6 us (within 10 mV of it 0.23 to 0.53 us after the
release at the five corners, agc_acquire runs of the clean-clone CI run of b21f84f), so start the light after CAL_DONE. The DAC step is 0.25 uA at the input and its range is
+-8 uA. You can then send data.

To load a code of your own, for instance one stored from an earlier calibration, set TRIM_IN and raise
TRIM_OVERRIDE before the release of RST_N. TRIM then follows TRIM_IN, no decision is taken, and CAL_DONE rises
within three clocks of the release.

To calibrate again, darken the fibre, wait at least 0.4 us, and pulse RST_N low for at least 100 ns. Light
leaves the TIA load's bias about 1 mV off at the TIA output, and it takes that long to settle. While RST_N is low
the reference filter is shorted to the TIA output, which clears what data left on the reference. The
recalibration_from_light_250 and mode_change rows below run this sequence after 300 uA data.

## The 250 Mb/s mode

With RATE high the TIA switches a second feedback resistor in parallel with Rf in both cores, which halves the
transimpedance and raises the bandwidth. M1 and its load carry segments of half their width that stay on in both
modes, so the switch carries no DC current in the dark and a change of mode leaves the TIA's dark level where it
was (it moved 0.04 mV at the switch in an offset run at tt, extracted core). The DAC's reference current halves, so that its
step referred to the input stays near 0.25 uA. The limiter, the buffer, the reference and the AGC are shared with
the 150 Mb/s mode. The AGC engages at 170 to 190 uA of photocurrent in the fast range instead of 75 to 90 uA (agc_engagement
bench, five corners).

Because the transimpedance halves, the limiter sees half the signal, and the lowest photocurrent is 5 uA instead
of 4 uA. At 4 uA the eye is 200 mV or more at the five sign-off corners (row eye_height_4ua_250), but at slow MOS,
85 C, 1.08 V and bcs passives it falls to 192.2 mV (`make crossings`). At 5 uA it is 218.9 mV there
(`signoff sim benches/extra.toml link --corner ss_bcs --at rate=1 --at ipp=5u`, row eye_height_5ua_250_ss_bcs of
`make crossings`).

The logic follows RATE while RST_N is low and holds it from the release of RST_N, and the analog takes the mode
from that register alone. A change of RATE while data runs has no effect. Set RATE before you release RST_N,
because a RATE edge in the same instant as the release may be taken either way. To change the mode:

1. Darken the fibre.
2. Set RATE, and wait until the fibre has been dark for at least 0.4 us.
3. Pulse RST_N low for at least 100 ns. The range switches while RST_N is low, and calibration runs in the new
   range after the release. CAL_DONE rises 0.68 us after the release, as after any reset.
4. Send data once CAL_DONE is high and the AGC has come to its rest.

The mode_change rows below run this sequence as written, after 300 uA of data in the other mode, with the fibre
dark 0.4 us before RST_N falls, RATE moved 10 ns before it and a 100 ns reset.

The trim does not follow temperature. The limiter's untrimmed offset changes with temperature while the DAC
step stays flat, so a code found cold leaves a larger residual when the die is hot. The trim_drift row in the
results calibrates at -40 C and holds the code at 85 C, across the whole range. A calibration at the operating
temperature still gives the lowest residual, so calibrate again after a large change of temperature if your link
budget needs it.

## Results

The tables are generated from the sign-off run named below them. tt is the value at the typical corner (the worst of
its samples for a row taken over mismatch), and Worst is the worst over every corner and sample. The Status column
is the sign-off tool's own word: it says "on the schematic" for every row of the receiver, because the blocks
other than the TIA core are schematics there.

<!-- results table: generated by tools/results_table.py; edit the tool, not the table -->

| Row | Limit | tt | Worst | Margin | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| function_typical | at most 0 | 0 | 0 |  | tt | extracted core | met on the schematic |
| function | at most 0 | 0 | 0 |  | tt | extracted core | met on the schematic |
| eye_width | at least 0.5 UI | 0.9147 | 0.9003 | 80% | ff_hot | extracted core | met on the schematic |
| eye_height | at least 200 mV | 325.8 | 279.7 | 40% | ss_cold | extracted core | met on the schematic |
| power | at most 25 mW | 22.16 | 22.16 | 11% | tt | extracted core | met on the schematic |
| cal_time (stretch) | at most 1.0 us | 0.6804 | 0.6804 | 32% | ff_cold | extracted core | met on the schematic (stretch) |
| pwd | at most 0.2 UI | 0.02376 | 0.02692 | 87% | ff_hot | extracted core | met on the schematic |
| bandwidth | at least 100 MHz | 138.7 | 117.9 | 18% | ss_hot | extracted core | met on the schematic |
| noise | at most 150 nA | 59.54 | 67.36 | 55% | ff_hot | extracted core | met on the schematic |
| sensitivity (stretch) | at most -26 dBm | -26.1 | -25.57 | -2% | ff_hot | extracted core | missed on the schematic (stretch) |
| supply_sensitivity | at most 50 uA/V | 18.3 | 30.3 | 39% | ff_hot | extracted core | met on the schematic |
| offset_trimmed | at most 0.3 uA | 0.08473 | 0.1181 | 61% | ff_cold sample 7 | extracted core | met on the schematic |
| offset_untrimmed (stretch) | printed | 0.9847 | 1.085 |  | greatest of all runs | extracted core | measured on the schematic (stretch) |
| tia_stability | at least 45 deg | 75.61 | 75.61 | 68% | tt | extracted core | met on the schematic |
| agc_stability | at least 45 deg | 74.12 | 71.26 | 58% | ss_cold | extracted core | met on the schematic |
| startup | at most 1000 ns | 808.6 | 879.7 | 12% | ss_hot | extracted core | met on the schematic |
| model_agreement | at most 0.1 UI | 0.004336 | 0.0084 | 92% | ff_hot | model and extracted core | met on the schematic |
| logic_bench | at most 0 | 0 | 0 |  | tt | logic in Icarus, with the model | met |
| logic_reset | at most 0 | 0 | 0 |  | tt | logic in Icarus, with the model | met |
| logic_setup | at least 0 ns | 8.795 | 8.795 |  | tt | routed logic | met |
| logic_hold | at least 0 ns | 0.1095 | 0.1095 |  | tt | routed logic | met |
| logic_routing | at most 0 | 0 | 0 |  | tt | routed logic | met |
| supply_sensitivity_light | at most 50 uA/V | 155.8 | 163.7 | -227% | ff_cold | extracted core | missed on the schematic |
| supply_sensitivity_light_100 | at most 50 uA/V | 46.89 | 46.98 | 6% | ff_hot | extracted core | met on the schematic |
| cal_strobes | 6 | 6 | 6 |  | tt | logic in d_cosim | met |
| cal_search_error | 0 | 0 | 0 |  | tt | logic in d_cosim | met |
| cal_done_time | 0.66 to 0.74 us | 0.7003 | 0.7004 |  | ff_cold | logic in d_cosim | met |
| cal_code_error | at most 1 | 0.5036 | 0.5036 | 50% | tt sample 4 | extracted core | met on the schematic |
| comparator_offset | at most 2 mV | 1.753 | 1.753 | 12% | tt, sigma of 10 samples | schematic | met on the schematic |
| reset_residual | at most 0.3 uA |  | 0.08023 | 73% | ss_cold sample 2 | extracted core | met on the schematic |
| trim_drift_residual | at most 0.3 uA | 0.0114 | 0.0114 | 96% | tt sample 1 | extracted core | met on the schematic |
| bias_gm_spread | at most 0.02 | 0.01207 | 0.01207 | 40% | tt, sigma/mean of 10 samples | schematic | met on the schematic |
| agc_acquire_time | at most 0.35 us | 0.1048 | 0.2848 | 19% | ff_hot | extracted core | met on the schematic |
| agc_gate_margin | at least 50 mV | 90.05 | 71.88 | 44% | ss_cold | extracted core | met on the schematic |
| agc_tail_headroom | at least 150 mV | 406.4 | 248.3 | 66% | ss_cold | extracted core | met on the schematic |
| agc_acquire_time_ff_hot_high | at most 0.35 us |  | 0.2848 | 19% | ff_cold temp=85 | extracted core | met on the schematic |
| agc_dark_zt | at most 0.5 dB | 0.1411 | 0.2838 | 43% | ff_hot | extracted core | met on the schematic |
| eye_height_4ua | at least 200 mV | 303.9 | 264.4 | 32% | ss_cold ipp=4u | extracted core | met on the schematic |
| eye_height_ff_hot_high | at least 200 mV |  | 359.2 | 80% | ff_cold temp=85 | extracted core | met on the schematic |

Rows of the 250 Mb/s mode, with RATE high:

| Row | Limit | tt | Worst | Margin | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| supply_sensitivity_light_250 | at most 50 uA/V | 202.9 | 206.1 | -312% | ff_cold rate=1 | extracted core | missed on the schematic |
| function_250 | at most 0 | 0 | 0 |  | tt rate=1 | extracted core | met on the schematic |
| eye_width_250 | at least 0.5 UI | 0.9301 | 0.9183 | 84% | ff_cold rate=1 | extracted core | met on the schematic |
| eye_height_250 | at least 200 mV | 326 | 281.1 | 41% | ss_cold rate=1 | extracted core | met on the schematic |
| eye_height_4ua_250 | at least 200 mV | 288.5 | 234.3 | 17% | ff_hot ipp=4u rate=1 | extracted core | met on the schematic |
| power_250 | at most 25 mW | 21.98 | 21.98 | 12% | tt rate=1 | extracted core | met on the schematic |
| pwd_250 | at most 0.2 UI | 0.01129 | 0.018 | 91% | ff_cold rate=1 | extracted core | met on the schematic |
| bandwidth_250 | at least 167 MHz | 208.5 | 184.1 | 10% | ss_hot rate=1 | extracted core | met on the schematic |
| noise_250 | at most 150 nA | 118.1 | 134.2 | 11% | ff_hot rate=1 | extracted core | met on the schematic |
| sensitivity_250 (stretch) | printed | -23.63 | -23.06 |  | greatest of all runs | extracted core | measured on the schematic (stretch) |
| offset_trimmed_250 | at most 0.3 uA | 0.1334 | 0.1334 | 56% | tt rate=1 sample 8 | extracted core | met on the schematic |
| offset_trimmed_250_corners | at most 0.3 uA |  | 0.109 | 64% | ff_hot rate=1 sample 1 | extracted core | met on the schematic |
| supply_sensitivity_250 | at most 50 uA/V | 23.49 | 39.58 | 21% | ff_cold rate=1 | extracted core | met on the schematic |
| tia_stability_250 | at least 45 deg | 73.91 | 72.89 | 62% | ss_cold rate=1 | extracted core | met on the schematic |
| agc_stability_250 | at least 45 deg | 80.11 | 77.33 | 72% | ss_cold rate=1 | extracted core | met on the schematic |
| agc_acquire_time_250 | at most 0.35 us | 0.2675 | 0.2795 | 20% | ss_cold rate=1 | extracted core | met on the schematic |
| trim_drift_250 (stretch) | printed | 0.07597 | 0.07597 |  | greatest of all runs | extracted core | measured on the schematic (stretch) |
| model_agreement_250 | at most 0.1 UI | 0.001365 | 0.001365 | 99% | tt rate=1 | model and extracted core | met on the schematic |

Rows of the recalibration after data, with and without a change of mode:

| Row | Limit | tt | Worst | Margin | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| mode_change_to_250 | at most 0.3 uA | 0.117 | 0.117 | 61% | tt rate=0 rate_change=1 sample 8 | extracted core | met on the schematic |
| mode_change_to_250_corners | at most 0.3 uA |  | 0.1258 | 58% | ss_cold rate=0 rate_change=1 sample 3 | extracted core | met on the schematic |
| mode_change_to_150 | at most 0.3 uA | 0.08659 | 0.08659 | 71% | tt rate=1 rate_change=1 sample 4 | extracted core | met on the schematic |
| mode_change_to_150_corners | at most 0.3 uA |  | 0.08098 | 73% | ss_cold rate=1 rate_change=1 sample 2 | extracted core | met on the schematic |
| recalibration_from_light_250 | at most 0.3 uA | 0.06856 | 0.11 | 63% | ff_hot rate=1 rate_change=0 sample 1 | extracted core | met on the schematic |
| mode_change_link_errors | at most 0 | 0 | 0 |  | tt | extracted core | met on the schematic |
| mode_change_link_eye_width | at least 0.5 UI | 0.9301 | 0.9301 | 86% | tt | extracted core | met on the schematic |
| mode_change_link_eye_height | at least 200 mV | 326 | 326 | 63% | tt | extracted core | met on the schematic |


| Row | Limit | tt | Worst | Margin | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| core_noise | at most 150 nA | 58.85 | 66.58 | 56% | ff_hot | extracted | met |

Rows of the 250 Mb/s mode, with RATE high:

| Row | Limit | tt | Worst | Margin | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| core_noise_250 | at most 150 nA | 116.7 | 132.6 | 12% | ff_hot rate=1 | extracted | met |

<!-- end of results table -->

The tables come from `.ci/run` on a clean clone of b21f84f with an empty HOME on 2026-12-25. Its tia_core
sign-off ended SIGNOFF PASS, and its hubward_rx sign-off SIGNOFF OPEN, because the two rows of supply sensitivity
at 150 and 300 uA of steady light fail and stand on the open list. The second table holds the 250 Mb/s mode's rows, and the third
the recalibration after 300 uA data, with and without a change of mode, and the link across a change of mode. The
Margin column is the room from the worst value to a one-sided limit, as a share of the limit. The sensitivity row
is a stretch goal, printed, and met at tt (-26.10 dBm), ss_hot, ss_cold and ff_cold but missed at ff_hot
(-25.57 dBm) against -26 dBm. The eye_height_4ua row holds the eye at the low end of the input range, and
eye_height_ff_hot_high the crossing of fast MOS, 85 C and 1.32 V. agc_dark_zt is the dark transimpedance lost
with the AGC enabled, with its device's gate on its rest.

Rows with no process corner (the logic and flow rows) show tt. The model_agreement row compares the model's eye
width with the transistors' at 20 uA on the same 2.5 us timeline, at every corner, with parameters that the model
bench took from block runs at that corner.

## Supply sensitivity

Ripple on VDD, referred to the input, worst from 1 to 150 MHz (250 MHz with RATE high), extracted core, from the
same CI run at the five corners and from `make crossings` on the same circuits at 1.32 V with slow MOS at -40 C and
fast MOS at 85 C. In the dark, with Mf's gate held anywhere in the AGC's range, it is 18.3 uA/V at tt and
30.3 uA/V at worst (ff_hot), and 39.6 uA/V at worst with RATE high (ff_cold), within the specification's 50 uA/V.
With the AGC acting on 100 uA of steady light it holds at the five corners, 46.9 uA/V at tt and 47.0 uA/V at worst
(ff_hot), and at fast MOS, 1.32 V and 85 C (43.7 uA/V), and fails at slow MOS, 1.32 V and -40 C (52.0 uA/V). From
150 uA of steady light it fails: at 150 and 300 uA, 155.8 uA/V at tt and 163.7 uA/V at worst over the five corners
(ff_cold, at 150 MHz and 300 uA), 192.9 uA/V at slow MOS, 1.32 V and -40 C, and with RATE high 206.1 uA/V at worst
over the five corners (ff_cold, at 222 MHz) and 234.9 uA/V at that crossing. With RATE high 100 uA gives up to
101.1 uA/V (ss_hot). With light, Mf carries current and the replica's Mf carries none, so the two TIA cores answer
the ripple differently. At ff_cold, 10 mV of ripple at 150 MHz is then 1.6 uA at the input, against 300 uA
peak-to-peak of signal.

## Power

The power drawn from VDD at 20 uA, over the eye window of the link bench, extracted core. The five corners are from
the clean-clone CI run of b21f84f, and the four crossings from the run of `make crossings` on the same circuits
(doc/crossings.md). The specification holds the power at tt and 1.2 V only (the power rows above).

| Corner or crossing | MOS, supply, temperature, passives | 150 Mb/s | 250 Mb/s |
|---|---|---|---|
| tt | typical, 1.2 V, 27 C | 22.16 mW | 21.98 mW |
| ss_hot | slow, 1.08 V, 85 C, wcs | 18.84 mW | 18.68 mW |
| ss_cold | slow, 1.08 V, -40 C, wcs | 17.30 mW | 17.16 mW |
| ff_cold | fast, 1.32 V, -40 C, bcs | 25.53 mW | 25.34 mW |
| ff_hot | fast, 1.08 V, 85 C, bcs | 20.85 mW | 20.65 mW |
| ss_cold_high | slow, 1.32 V, -40 C, wcs | 23.30 mW | 23.15 mW |
| ff_hot_high | fast, 1.32 V, 85 C, bcs | 27.41 mW | 27.19 mW |
| ss_bcs | slow, 1.08 V, 85 C, bcs | 19.30 mW | 19.09 mW |
| ff_wcs | fast, 1.32 V, -40 C, wcs | 24.94 mW | 24.77 mW |

The TIA's segments are on in both modes, so the two modes draw nearly the same. The 250 Mb/s mode adds the AGC's
second tail and halves the DAC's reference, and draws about 0.2 mW less.

## Long runs and input range (model)

The model at tt carried 10,000 bits of PRBS7 and of PRBS15 at 20 and 300 uA in both modes with no bit error
(`make prbs-long`, doc/prbs_long.md). In the 150 Mb/s mode the eye width is 0.91 UI with PRBS7, as in the 2.5 us
runs, and 0.74 UI with PRBS15, because its runs of 15 equal bits let the reference RC wander by 19 mV peak-to-peak
at 20 uA, about 11 uA at the input. The sweep of `make sweep` (doc/sweep.md) gives an eye width of 0.91 UI and a PWD
of 0.002 UI or less from 4 to 300 uA in the 150 Mb/s mode. The eye height is 324 mV from 8 uA up and 320 mV at
4 uA, and 288 mV at 4 uA in the 250 Mb/s mode, where the limiter is not fully switched. These model runs use the tt
parameters that `make model-params` took from the extracted core on the circuits of b21f84f.

The model has no compression asymmetry in the AGC, so its PWD at 300 uA (0.002 UI) is lower than the transistors'
(the pwd row above). It also leaves out the change of the TIA's poles as the AGC device opens and the peak
detector's droop, and its one AGC time constant comes from the 300 uA acquisition.

## Calibration logic

The calibration logic is rtl/cal_sar.sv. Its self-checking testbench runs 38 cases around the model at tt
(offsets across the whole DAC range and beyond it, comparator offsets, noise, the override, and RATE moved in
reset, with data running and at the release) and its reset test releases RST_N at 10 phases of the clock. Both
count into the logic_bench and logic_reset rows above. The range is held in a latch that is open while RST_N is
low. The kit's stock OpenROAD flow places and routes the logic in 157 cells on a 100 um by 100 um core at the slow and fast corners
with a 5% derate, and the logic_setup, logic_hold and logic_routing rows above come from that run.

## Curves

![Eye at tt and at ss_cold](eye.png)

The eye at 20 uA peak-to-peak, extracted core, at tt and at ss_cold, where the eye height is lowest. `make plots`
made it from its own runs of the link bench, on the circuits of f7725a1.

![Transimpedance](transimpedance.png)

Transimpedance from the photocurrent to OUTP minus OUTN with the AGC off, extracted core, at tt and at ss_hot,
where the bandwidth is lowest. The fall below 1 MHz is the reference RC, which follows the mean of the TIA output.
`make plots` made it from its own runs of the noise bench, on the circuits of f7725a1.

![Eye at 250 Mb/s](eye_250.png)

The eye at 20 uA peak-to-peak in the 250 Mb/s mode, extracted core, at tt and at ss_hot, from runs of the link
bench with RATE high that `make plots-250` ran on the circuits of f7725a1.

![Transimpedance in the fast range](transimpedance_250.png)

Transimpedance with the AGC off in the fast range, extracted core, at tt and at ss_hot, where the bandwidth is
lowest, from runs of the noise bench with RATE high by `make plots-250` on the circuits of f7725a1.

![Input noise density](noise_density.png)

Input-referred noise density at the TIA output with the AGC off, extracted core, from the same runs. The 1/f noise
of the input device sets it below 1 MHz, and the input capacitance above 30 MHz.

![Eye against input](sweep.png)

Eye width, eye height and pulse-width distortion against the peak-to-peak photocurrent, model at tt, from `make
sweep`.

![TIA core layout](tia_core_layout.png)

The TIA core as drawn by layout/tia_core.tcl, from `make layout-plot`.
