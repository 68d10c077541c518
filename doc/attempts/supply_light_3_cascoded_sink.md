# Supply sensitivity with light, attempt 3: the step mirror's input sink cascoded

Rows: supply_sensitivity_light and supply_sensitivity_light_250 (at most 50 uA/V). Builds on attempt 1.

Change, in the AGC: xmskc (2u/0.5u, gate on vrep) cascodes the step sink xmsk, so that its drain no longer
follows VDD. xmst went from 1.15 um to 1.3 um: at 1.15 um the regulated swing fell 13% and the fast range's
acquisition took 0.61 us at ff_cold, because the cascode took away the current that the sink's drain conductance
had added.

Runs: `signoff sim signoff/hubward_rx.toml psr_agc --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at rate=0,1`, and
the clean-clone CI run of 5a3735c, whose figures are below (worst of 150 and 300 uA of steady light at each
corner, in uA/V). The signoff sim run gave the same within 0.02 uA/V.

| Corner | 150 Mb/s | 250 Mb/s |
|---|---|---|
| tt | 160.4 | 222.9 |
| ss_hot | 84.8 | 106.0 |
| ss_cold | 97.4 | 115.6 |
| ff_cold | 172.0 (150 MHz, 300 uA) | 229.2 (222 MHz, 300 uA) |
| ff_hot | 141.2 | 202.2 |

Result: kept, with every AGC row held. The light rows still miss.

Why the rest is out of reach with a dark replica: with light, Mf carries the ones' current near saturation, and
the replica's Mf carries none, so above the AGC's crossover the two cores answer supply ripple differently and
the reference returns the replica's answer. Hand runs on copies of the deck with the AGC loop opened at its
setting and the Mf gates driven by an ideal source that follows PDA exactly still left 55 to 72 uA/V at 150 MHz
at the five corners in the 150 Mb/s mode and 110 to 180 uA/V in the fast range. 300 uA injected into the
replica's input left 11.7 uA/V at ss_cold, but a replica that carries the photocurrent cannot also be the AGC's
dark reference.
