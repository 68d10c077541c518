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

Every figure below is from the schematic (transistors, kit passives, estimated wire loads), from one run of
`.ci/run` on a clean clone on 2026-12-22 (`signoff run signoff/hubward_rx.toml`, SIGNOFF OPEN, 9 of 19 rows met).
The tt column is the typical corner (1.2 V, 27 C), and the next column the worst of tt, ss_hot, ss_cold and
ff_cold. Offsets are the worst of 10 mismatch samples at each corner. Nothing here is extracted or signed off,
and every row that is missed stands in signoff/pending.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_typical (bit errors at 20 uA) | 0 | 0 | tt only | schematic | met |
| function (bit errors at 20 uA) | 0 | 0 | 0 at every corner | schematic | met |
| eye_width | 0.5 UI or more | 0.765 UI | 0.705 UI at ss_cold | schematic | met |
| eye_height | 200 mV or more | 286 mV | 251 mV at ss_cold | schematic | met |
| power | 25 mW or less at tt | 18.2 mW | tt only | schematic | met |
| cal_time (stretch) | 1 us or less | 0.320 us | 0.320 us at ff_cold | schematic | met |
| pwd (300 uA) | 0.2 UI or less | 0.020 UI | 0.408 UI at ss_cold | schematic | missed |
| bandwidth, AGC off | 100 MHz or more | 148.6 MHz | 121.0 MHz at ss_hot | schematic | met |
| noise, AGC off | 150 nA or less | 70.1 nA | 73.9 nA at ss_hot | schematic | met |
| sensitivity (stretch) | -26 dBm or better | -25.1 dBm | -25.0 dBm at ff_cold | schematic | missed |
| supply_sensitivity | 50 uA/V or less | 42.2 uA/V | 60.5 uA/V at ss_cold | schematic | missed |
| offset_trimmed | 0.3 uA or less | 3.86 uA | 4.78 uA at ss_cold | schematic | missed |
| offset_untrimmed (stretch) | printed | 3.06 uA | 3.50 uA at ss_hot | schematic | printed |
| tia_stability | 45 deg or more | 78.0 deg | 72.6 deg at ff_cold | schematic | met |
| agc_stability | 45 deg or more | no figure | no figure | schematic | not measured |
| startup | 1000 ns or less | 602 ns | 707 ns at ss_hot | schematic | met |
| model_agreement | 0.1 UI or less | | | model | not built |
| logic_bench, logic_reset | 0 | | | logic | not built |
| logic_setup, logic_hold, logic_routing | 0 ns or more, 0 ns or more, 0 | | | flow | not built |

The AGC row has no figure because the first-cut AGC is open at every steady photocurrent. Its error amplifier
compares the held ones level plus 75 mV with a low-pass of vtia, so with no swing it holds Mf shut. The agc_loop
bench found a loop gain of 5e-4 at most at every corner, with no unity-gain crossing. At 300 uA the same AGC
leaves 8 bit errors at tt in the overload run. Calibration leaves the offset near its untrimmed value, and the
supply sensitivity misses at ss_hot (59.3 uA/V) and ss_cold. These are the repairs that come next.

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

Each time below is from one run on the 8-core machine. The transient benches step at 100 ps (the print step caps
the time step), which moved no figure by more than 0.0012 UI or 0.05% from 20 ps at tt (link, overload and two
offset seeds) in a quarter of the time.

| Run | Time | Budget |
|---|---|---|
| link at tt, one core (`make eye`) | 2.2 core-minutes (135 s) | 3 core-minutes |
| one offset seed at tt, one core | 1.45 core-minutes (175 s for two seeds in turn) | 1 core-minute, over |
| `.ci/run` on a clean clone with an empty HOME | 13.7 minutes, 103 core-minutes | near 15 minutes on 8 cores |

The offset seed is over its budget. Its 1.5 us transient carries the whole receiver with the logic in Icarus, and
0.8 us of it is the calibration between the untrimmed and the trimmed triangle. The 40 offset runs take an estimated 58
of the 103 core-minutes of CI. On a 2-core machine CI would take about 52 minutes, which was estimated and not run.

## Review cases at other corners

`make corners-r1`, `corners-r2`, `corners-r3`, `corners-r6` and `corners-r9` run the review cases that need
corners other than tt. They run with the corners and were not run for this first cut.
