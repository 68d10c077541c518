# Long PRBS runs

These runs hold the receiver model on PRBS7 and PRBS15 for far longer than the 2.5 us sign-off transient, so that baseline wander of the reference RC and rare bit errors can show. They are model runs at tt with the tt parameter file (rtl/model/params_tt.txt), made by `python3 tools/model_long.py` (make prbs-long).

Each run releases RST_N at 0.1 us, calibrates in the dark with the AGC on and noise off, and sends 10100 bits at 150 Mb/s with 1 ns edges from 1.0 us. The figures are taken over every bit after the first 653 ns of light, the settling time that the sign-off eye allows. Eye width, eye height and bit errors follow the definitions of the architecture's Measurements section. The reference wander is the peak-to-peak of vref less its mean over the same span, and it is referred to the input through the transimpedance as the AGC scales it.

| Pattern | Input (uA p-p) | Bits decided | Bit errors | Eye width (UI) | Eye height (mV) | vref wander (mV p-p) | vref wander, input (uA p-p) | Run time (s) | Result |
|---|---|---|---|---|---|---|---|---|---|
| PRBS7 | 20 | 10002 | 0 | 0.902 | 324 | 9.80 | 5.452 | 196 | met |
| PRBS7 | 300 | 10002 | 0 | 0.903 | 325 | 41.75 | 80.790 | 206 | met |
| PRBS15 | 20 | 10002 | 0 | 0.729 | 324 | 19.14 | 10.647 | 213 | met |
| PRBS15 | 300 | 10002 | 0 | 0.739 | 325 | 80.43 | 155.638 | 204 | met |

A row is met when it has no bit error and an eye of at least 0.5 UI and 200 mV, the specification's eye limits at 20 uA, which are held here at 300 uA as well. Run time is the wall-clock time of one Icarus run on one core, with the four runs side by side. You can rerun them with `make prbs-long`, and the tables of every run stay in build/model_long.
