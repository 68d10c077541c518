# Supply sensitivity with light, attempt 1: a mirror of its own for the assist and the rest clamp

Rows: supply_sensitivity_light and supply_sensitivity_light_250 (at most 50 uA/V). Before this attempt the
psr_agc bench read 372.7 uA/V at ss_cold and 159.9 uA/V at tt in the 150 Mb/s mode, and 375.6 uA/V in the fast
range.

Change, in the AGC: the step mirror (xmsk, xmsp, xmst) feeds the step alone. The assist tail xmtb and the rest
clamp's sources xmrs and xmri take a second mirror, xmak and xmap (aux_bias). xcsb, 0.6 pF from the step mirror's
gate to VDD, holds that mirror's Vsg against the ripple. The step sink xmsk was not yet cascoded.

Run: `signoff sim signoff/hubward_rx.toml psr_agc --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at rate=0,1`,
worst of 150 and 300 uA of steady light at each corner, in uA/V:

| Corner | 150 Mb/s | 250 Mb/s |
|---|---|---|
| tt | 160.0 | 219.0 |
| ss_hot | 84.8 | 105.7 |
| ss_cold | 244.1 | 232.0 |
| ff_cold | 271.4 | 242.0 |
| ff_hot | 141.3 | 202.4 |

Result: 271.4 uA/V at worst (ff_cold) and 242.0 uA/V in the fast range, against 50 uA/V. Kept, and attempt 3
builds on it. The cause that remains at ss_cold is the step sink's drain, which follows VDD.
