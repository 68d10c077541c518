# Supply sensitivity with light, attempt 2: the AGC capacitor returned to a follower of PDA

Rows: supply_sensitivity_light and supply_sensitivity_light_250 (at most 50 uA/V). Tried with attempt 3's
cascoded step sink in place.

Change, in the AGC: the 3.7 pF xcc went from vagc to an NMOS source follower of PDA (20u/2u, about 50 uA) instead
of VSS, so that above the AGC's crossover the Mf gate takes the TIA input's ripple and Mf's source-gate voltage
stays still.

Runs: `signoff sim signoff/hubward_rx.toml psr_agc --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at rate=0,1` and
the psr, noise and agc_acquire benches at the same corners. The per-corner figures of this run were not kept; its
worst and tt figures were written down when it ran:

- psr_agc: 180.6 uA/V at worst in the 150 Mb/s mode, 112.1 uA/V at tt.
- psr (dark): 162 to 265 uA/V at every gate setting, against 50 uA/V. The follower's gate capacitance carried its
  own supply ripple into the TIA input.
- noise_250: 137.3 nA at ff_hot.
- agc_acquire: 0.99 us at ss_cold.

Result: not kept. It broke the dark supply_sensitivity row and the acquisition, and the light rows still missed.
