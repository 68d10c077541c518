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

## Results

Every figure below is from the schematic (transistors, kit passives, estimated wire loads) at the typical
corner (tt, 1.2 V, 27 C), from the runs named in the last column. Nothing here is extracted or signed off.

RESULTS_TABLE

## Getting started

You need the machine's ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the
project's sign-off command. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every
failing item stands in signoff/pending.

| command | what it does |
|---|---|
| `make eye` | installs the Python packages, builds the logic and the light, runs the whole receiver at tt and writes build/eye_tt.png |
| `make test` | what CI runs: the build, the measurement tests (pytest) and `signoff run signoff/hubward_rx.toml` |

`.ci/run` checks the tools, prints the open items and calls `make test`.

## Layout of the sources

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top hubward_rx.spice |
| rtl/ | the calibration logic (cal_sar.sv) and its d_cosim wrapper |
| benches/ | the ngspice benches that signoff runs, the photodiode model and the bench board |
| benches/blocks/ | block benches run by hand while designing |
| measure/ | eye, bit-error, PWD, noise and offset measurements run by the benches' post scripts |
| tools/ | the PRBS7 light generator and the eye plot |
| doc/ | the design review table and the design failures |

The logic runs in Icarus through ngspice's d_cosim. An Icarus image runs once, so every bench that includes
benches/cal_logic.spice runs exactly one analysis. The small-signal benches hold the logic-side nodes at mid-code
through benches/trim_fixed.spice instead.

## Run times

RUN_TIMES

## Review cases at other corners

`make corners-r1`, `corners-r2`, `corners-r3`, `corners-r6` and `corners-r9` run the review cases that need
corners other than tt. They run with the corners and were not run for this first cut.
