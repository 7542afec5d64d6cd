# Verilog-A model of narrowgm against temperature and supply

Written by `make model-sweep` (model/sweep.py). The model is fitted by the model bench at tt
(27 C, 1.2 V, 20 uA) and then run alone at each temperature and supply with iref at 20 uA.
The trimmed code is the highest code at which the model's sense output is still negative.
Away from tt the temperature acts through the fitted mobility and threshold coefficients and
the rppd and sensor load coefficients, and every other element follows the overdrive by its tt fit.

| Temperature (C) | Supply (V) | Trimmed code | S21 trimmed (dB) | S21 at code 20 (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|
| -40 | 1.08 | 21 | 14.35 | 14.23 | 0.83 |
| -40 | 1.20 | 18 | 14.30 | 14.55 | 0.72 |
| -40 | 1.32 | 16 | 14.32 | 14.83 | 0.77 |
| 27 | 1.08 | 23 | 14.29 | 13.92 | 0.64 |
| 27 | 1.20 | 20 | 14.26 | 14.26 | 0.56 |
| 27 | 1.32 | 18 | 14.29 | 14.54 | 0.63 |
| 125 | 1.08 | 26 | 14.31 | 13.56 | 0.34 |
| 125 | 1.20 | 23 | 14.28 | 13.91 | 0.29 |
| 125 | 1.32 | 21 | 14.33 | 14.20 | 0.39 |

The model bench at the locked corners, each fitted at its own corner, gives:

| Corner | Code, transistors | Code, model | S21 model (dB) | S21 transistors (dB) | Error (dB) | NF model / transistors (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 20 | 20 | 14.26 | 14.10 | 0.15 | 1.71 / 1.85 | 0.56 |
| ss_hot_rlow | 43 | 42 | 14.58 | 14.55 | 0.03 | 2.13 / 2.27 | 10.45 |
| ss_cold_rlow | 33 | 33 | 14.37 | 14.27 | 0.10 | 1.37 / 1.47 | 8.47 |
| ff_cold_rhigh | 9 | 9 | 13.51 | 13.58 | 0.07 | 1.41 / 1.53 | -2.53 |
| ff_hot_rhigh | 16 | 17 | 13.90 | 13.83 | 0.07 | 2.16 / 2.32 | 2.37 |
