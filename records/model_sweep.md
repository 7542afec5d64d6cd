# Verilog-A model of narrowgm against temperature and supply

Written by `make model-sweep` (model/sweep.py). The model is fitted by the model bench at tt
(27 C, 1.2 V, 20 uA) and then run alone at each temperature and supply with iref at 20 uA.
The trimmed code is the highest code at which the model's sense output is still negative.
Away from tt the temperature acts through the fitted mobility and threshold coefficients and
the rppd and sensor load coefficients, and every other element follows the overdrive by its tt fit.

| Temperature (C) | Supply (V) | Trimmed code | S21 trimmed (dB) | S21 at code 20 (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|
| -40 | 1.08 | 21 | 14.34 | 14.22 | 0.84 |
| -40 | 1.20 | 19 | 14.42 | 14.54 | 1.02 |
| -40 | 1.32 | 16 | 14.31 | 14.82 | 0.79 |
| 27 | 1.08 | 24 | 14.41 | 13.92 | 0.89 |
| 27 | 1.20 | 21 | 14.38 | 14.26 | 0.83 |
| 27 | 1.32 | 18 | 14.29 | 14.54 | 0.63 |
| 125 | 1.08 | 26 | 14.31 | 13.57 | 0.32 |
| 125 | 1.20 | 23 | 14.29 | 13.92 | 0.28 |
| 125 | 1.32 | 21 | 14.34 | 14.21 | 0.37 |

The model bench at the locked corners, each fitted at its own corner, gives:

| Corner | Code, transistors | Code, model | S21 model (dB) | S21 transistors (dB) | Error (dB) | NF model / transistors (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 21 | 21 | 14.38 | 14.22 | 0.16 | 1.70 / 1.84 | 0.83 |
| ss_hot_rlow | 44 | 43 | 14.64 | 14.61 | 0.03 | 2.13 / 2.27 | 9.67 |
| ss_cold_rlow | 33 | 34 | 14.37 | 14.27 | 0.10 | 1.37 / 1.47 | 8.48 |
| ff_cold_rhigh | 9 | 10 | 13.51 | 13.58 | 0.07 | 1.41 / 1.53 | -2.53 |
| ff_hot_rhigh | 17 | 17 | 14.04 | 13.96 | 0.09 | 2.15 / 2.31 | 2.60 |
