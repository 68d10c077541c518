# Input sweep

The receiver model runs the sign-off timeline at each peak-to-peak input from 4 to 300 uA: RST_N released at 0.1 us, calibration in the dark, then PRBS7 at 150 Mb/s with 1 ns edges from 1.0 us to 2.5 us, with the AGC on. The eye is measured over the last PRBS period by measure/eye.py. These are model runs at tt with the tt parameter file (rtl/model/params_tt.txt), made by `python3 tools/model_sweep.py` (make sweep).

## Noise off

| Input (uA p-p) | Eye width (UI) | Eye height (mV) | PWD (UI) | Bit errors | Result |
|---|---|---|---|---|---|
| 4 | 0.904 | 297 | 0.001 | 0 | met |
| 8 | 0.904 | 322 | 0.001 | 0 | met |
| 20 | 0.904 | 324 | 0.002 | 0 | met |
| 50 | 0.905 | 325 | 0.002 | 0 | met |
| 100 | 0.905 | 325 | 0.002 | 0 | met |
| 200 | 0.905 | 325 | 0.001 | 0 | met |
| 300 | 0.904 | 325 | 0.001 | 0 | met |

## Noise on

The model's input noise is on, with seed 1.

| Input (uA p-p) | Eye width (UI) | Eye height (mV) | PWD (UI) | Bit errors | Result |
|---|---|---|---|---|---|
| 4 | 0.904 | 294 | 0.002 | 0 | met |
| 8 | 0.906 | 321 | 0.001 | 0 | met |
| 20 | 0.905 | 324 | 0.001 | 0 | met |
| 50 | 0.905 | 325 | 0.002 | 0 | met |
| 100 | 0.905 | 325 | 0.002 | 0 | met |
| 200 | 0.905 | 325 | 0.001 | 0 | met |
| 300 | 0.904 | 325 | 0.001 | 0 | met |

A row is met when it has no bit error, an eye of at least 0.5 UI and 200 mV and a PWD of at most 0.2 UI. The specification sets the eye limits at 20 uA and the PWD limit at 300 uA only, and they are held at every input here.

![Eye width, eye height and PWD against input](sweep.png)

You can rerun the sweep with `make sweep`. Each run took 9 to 14 s of one core, with 7 runs side by side.
