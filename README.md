# hubward-rx

hubward-rx is the optical receiver front end of a 650 nm plastic-optical-fibre transceiver on IHP SG13G2. It
takes the photocurrent of a large-area photodiode (0.25 A/W, 4.4 pF) and delivers 150 Mb/s CML into 100 ohm
differential from one 1.08 to 1.32 V supply over -40 to 85 C. A common-source shunt-feedback TIA has a PMOS
device across its feedback resistor, which an AGC loop opens for large photocurrents. An RC low-pass of the TIA
output, returned to a replica TIA, is the limiter's reference. A three-stage limiter with a 6-bit offset DAC
drives a CML buffer, and after reset a successive-approximation search sets the DAC from a StrongARM comparator.

```
 PDA --[TIA core, Rf || Mf]--+ vtia ------------------------------+
          ^ vagc             |                                     |
        [AGC: peak detector, error amplifier]   [reference RC] vref (returns to the replica)
                             |                                     |
 [replica TIA] vrep ---------+        [limiter 1 + offset DAC] <---+
                                        [limiter 2, 3] --+--> [CML predriver, buffer] --> OUTP, OUTN
                                                         +--> [StrongARM] --> calibration logic --> TRIM[5:0]
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |
| PDA | analog input | photodiode anode, the TIA input; the cathode goes to a clean bias |
| IREF | analog input | 20 uA reference current, sunk by the bias block |
| OUTP, OUTN | analog output | CML into 100 ohm differential, 50 ohm back-terminated |
| CLK | digital input | 25 MHz calibration clock |
| RST_N | digital input | asynchronous reset, active low. Its release starts calibration. After power-up it must stay low for at least 1 us after VDD is valid, so that the bias, the TIA and the reference have settled (707 ns at the slowest corner) before the first decision |
| AGC_EN | digital input | high enables the AGC; low holds Mf off for offset, bandwidth and noise measurements |
| TRIM_OVERRIDE, TRIM_IN[5:0] | digital inputs | when high, the DAC takes TRIM_IN and no search runs |
| CAL_DONE | digital output | high once the trim code is final, 0.68 us after the release of RST_N |
| TRIM[5:0] | digital output | the trim code in use |

Calibration runs in the dark. A later reset, with VDD already valid, may be as short as the 100 ns that the offset bench uses.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of b90690b with an empty HOME, on 2026-12-23
(`signoff run signoff/hubward_rx.toml`, SIGNOFF OPEN, with only the rows of the model and the logic open, and
`signoff run signoff/tia_core.toml`, SIGNOFF PASS). The tt column is the typical corner (1.2 V, 27 C), and the next
column the worst of tt, ss_hot, ss_cold and ff_cold. Offsets are the worst of 10 mismatch samples at each corner.
"Extracted core" marks a run in which both TIA cores are the extracted layout and every other block is its
schematic with estimated wire loads; signoff's own table words these rows as "on the schematic". Nothing here is
signed off.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_typical (bit errors at 20 uA) | 0 | 0 | tt only | extracted core | met |
| function (bit errors at 20 uA) | 0 | 0 | 0 at every corner | extracted core | met |
| eye_width | 0.5 UI or more | 0.908 UI | 0.902 UI at ff_cold | extracted core | met |
| eye_height | 200 mV or more | 311 mV | 271 mV at ss_cold | extracted core | met |
| power | 25 mW or less at tt | 18.2 mW | tt only | extracted core | met |
| cal_time (stretch) | 1 us or less | 0.680 us | 0.680 us at ff_cold | extracted core | met |
| pwd (300 uA) | 0.2 UI or less | 0.027 UI | 0.027 UI at tt | extracted core | met |
| bandwidth, AGC off | 100 MHz or more | 126.7 MHz | 103.4 MHz at ss_hot | extracted core | met |
| noise, AGC off | 150 nA or less | 71.0 nA | 75.1 nA at ss_hot | extracted core | met |
| sensitivity (stretch) | -26 dBm or better | -25.4 dBm | -25.4 dBm at tt | extracted core | missed |
| supply_sensitivity, over the Mf range | 50 uA/V or less | 16.4 uA/V | 33.4 uA/V at ss_hot | extracted core | met |
| offset_trimmed | 0.3 uA or less | 0.139 uA | 0.139 uA at tt | extracted core | met |
| offset_untrimmed (stretch) | printed | 2.58 uA | 2.72 uA at ss_hot | extracted core | printed |
| tia_stability | 45 deg or more | 82.9 deg | 80.8 deg at ff_cold | extracted core | met |
| agc_stability | 45 deg or more | 69.4 deg | 65.0 deg at ss_cold | extracted core | met |
| startup | 1000 ns or less | 605 ns | 710 ns at ss_hot | extracted core | met |
| core_noise (tia_core alone) | 150 nA or less | 70.1 nA | 75.2 nA at ss_hot | extracted | met |
| model_agreement | 0.1 UI or less | | | model | not built |
| logic_bench, logic_reset | 0 | | | logic | not built |
| logic_setup, logic_hold, logic_routing | 0 ns or more, 0 ns or more, 0 | | | flow | not built |

The project's own rows keep the cases that the reviews found, from the same run:

| Row | Limit | Figure | Source |
|---|---|---|---|
| cal_strobes, cal_search_error, cal_done_time (logic alone) | 6, 0, 0.66 to 0.74 us | 6, 0, 0.700 us at every corner | logic |
| cal_code_error (final code against the untrimmed offset) | 1 step or less | 0.39 steps, worst of 10 tt samples | extracted core |
| comparator_offset | 2 mV sigma or less | 1.75 mV over 10 tt samples | schematic |
| bias_gm_spread (stage 1 tail) | 2% sigma over mean or less | 0.82% over 10 tt samples | schematic |
| reset_residual (RST_N released 1 us after VDD is valid) | 0.3 uA or less | 0.084 uA, worst of 2 ss_cold samples | extracted core |
| trim_drift_residual (calibrated at -40 C, held at 85 C) | 0.3 uA or less | 0.205 uA, worst of 2 tt samples | extracted core |
| agc_acquire_time (300 uA) | 0.35 us or less | 0.198 us at tt, 0.292 us at ff_cold | extracted core |
| agc_gate_margin | 50 mV or more | 70.5 mV at tt, 54.0 mV at ss_cold | extracted core |
| agc_tail_headroom | 150 mV or more | 360 mV at tt, 323 mV at ss_cold | extracted core |

Outside CI, `make crossings` ran the short benches at four crossings of the specification's ranges, and
doc/crossings.md holds its results. At fast MOS, 85 C, 1.08 V and bcs passives the eye height is 98 mV, because the
AGC's resting gate opens Mf there, and two agc_loop runs gave no figure. These stand in signoff/pending. `make
agc-step` showed the AGC's responses to steps of +-5 and +-10 mV of its reference agreeing within 0.7%
(doc/agc_step.md).

![Eye at tt](doc/eye_tt.png)

The eye at tt above was generated by tools/plot_eye.py from the link run of `make eye` on 2026-12-22.

## Getting started

You need the machine's ngspice 45, Icarus Verilog, Magic, KLayout and Netgen, the IHP SG13G2 kit under
`PDK_ROOT`, and `signoff`, the project's sign-off command. Only its last line SIGNOFF PASS means signed off;
SIGNOFF OPEN means that every failing item stands in signoff/pending.

| command | what it does |
|---|---|
| `make eye` | installs the Python packages, builds the logic, the core layout and the light, runs the whole receiver at tt and writes build/eye_tt.png |
| `make test` | what CI runs: the build, the measurement tests (pytest), `signoff run signoff/tia_core.toml` and `signoff run signoff/hubward_rx.toml` |

`.ci/run` checks the tools, prints the open items and calls `make test`. These targets run outside CI:

| command | what it does |
|---|---|
| `make layout` | draws the TIA core with Magic into build/layout/tia_core.gds |
| `make layout-plot` | redraws doc/tia_core_layout.png from that layout |
| `make crossings` | runs the short benches at four crossings of the specification's ranges and writes doc/crossings.md |
| `make agc-step` | steps the AGC's reference with data running and writes doc/agc_step.md |

## The drawn core

The TIA core (M1, its load and bias diode, Rf, Mf and the two MIM capacitors) is drawn by layout/tia_core.tcl
from Magic's device generators, and both TIA instances of the receiver simulate its extracted netlist. Its own
configuration, signoff/tia_core.toml, holds it to zero DRC errors, an LVS match and the core_noise row at every
corner, and plants a layout fault (a via left off at Rf's feedback end) that LVS must catch.

![TIA core layout](doc/tia_core_layout.png)

## Layout of the sources

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top hubward_rx.spice |
| rtl/ | the calibration logic (cal_sar.sv) and its d_cosim wrapper |
| benches/ | the ngspice benches that signoff runs, the photodiode model and the bench board |
| benches/blocks/ | block benches run by hand while designing |
| layout/ | the Magic script that draws the TIA core, and the EXTBlock step for its GDS |
| measure/ | eye, bit-error, PWD, noise, offset, loop-gain and AGC measurements run by the benches' post scripts |
| tools/ | the PRBS7 light generator, the eye and layout plots, and the tables of the make targets outside CI |
| tests/ | the measurement tests, their cases, and the planted faults |
| doc/ | the design review table, the design failures, and the results of the targets outside CI |

The top hubward_rx closes both feedback loops around hubward_rx_open, which brings them out as ports. The
stability benches open them there with a Tian probe: tia_loop between M1's gate (pda) and the feedback end of Rf
and Mf (tia_fb), with the Mf gates forced from VDD down to 0 V through 1 kOhm, and agc_loop between the Mf gates
(mf_gate) and the error amplifier's output (agc_out), at steady photocurrents of 40, 100, 150 and 300 uA.
measure/loop.py forms the loop gain from the voltage and the current injection and prints the lowest phase margin.
A setting whose loop gain stays below 0.5 at every frequency, as the AGC's at 40 uA before it engages, cannot
oscillate and has no margin to take, and the script reports it as not engaged.

The logic runs in Icarus through ngspice's d_cosim. An Icarus image runs once, so every bench that includes
benches/cal_logic.spice runs exactly one analysis. The small-signal benches hold the logic-side nodes at mid-code
through benches/trim_fixed.spice instead.

## Run times

Each time below is from one run on the 8-core machine. The print step caps ngspice's time step, so each transient
bench has its own: link and overload at 200 ps, the offset runs at 250 ps, start-up and acquisition at 200 ps. On
one run each, 200 ps moved the tt link eye by 0.0003 UI and the tt overload PWD by 0.0002 UI from 100 ps, and 250 ps
moved the offset readings by under 0.001 uA from 200 ps. The offset run reads two triangle periods on each side,
which on the 40 CI samples read both offsets within 0.021 uA of three.

| Run | Time | Budget |
|---|---|---|
| link at tt, one core, the machine otherwise idle | 3.1 core-minutes | 2 core-minutes, over |
| one offset seed at tt, with one other running | 1.75 core-minutes (1.35 us) | 1 core-minute, over |
| the same link run with the schematic core | 1.5 core-minutes | |
| the same offset seed with the schematic core | 0.8 core-minutes | |
| `.ci/run` on a clean clone with an empty HOME | 22.8 minutes, 170 core-minutes | 25 minutes on 8 cores |

The link and offset runs are over their budgets because Magic extracts the TIA core finger by finger, so the two
extracted cores carry 240 devices where the schematic has six, which doubles the cost of every whole-receiver run.
Merging the parallel fingers of the extracted netlist, which signoff accepts as the project's own extraction if it
matches the schematic, is the way back under budget, and it is not done yet. Under a full load
of 8 runs each run takes about twice its time alone, which is why CI's core-minutes are high. On a 2-core machine CI
would take an estimated 70 to 90 minutes, which was not run.

## Review cases at other corners

`make corners-r1`, `corners-r2`, `corners-r3`, `corners-r6` and `corners-r9` run the review cases that need
corners other than tt. They run with the corners and were not run for this first cut.
