Written by records/tabulate.py through `make crossings` from the runs (lna_core extracted, the other
blocks as schematics) of
`signoff sim records/crossings.toml sparam sensor_transfer dac_dnl strongarm_offset --corner CORNER --samples 0`.

| corner | process, vdd, temp, res/cap, iref | code | S21 (dB) | NF (dB) | S11 (dB) | K | headroom at 63 (V) | mV per LSB | Icmp / Istep | drain offset (mV) | comparator offset (mV) | DAC DNL (LSB) | off current, sensor and comparator (uA) | rows not met, budgets missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt 1.2 V 27 C typ 20 uA | 21 | 14.22 | 1.84 | -27.7 | 5.6 | 0.283 | 1.13 | 49.92 | 35.6 | 0.0039 | 0.002 | 0.003 | none |
| ss_hot_rlow | ss 1.08 V 125 C bcs/wcs 18 uA | 44 | 14.61 | 2.27 | -22.0 | 5.5 | 0.191 | 0.85 | 50.07 | 34.5 | 0.0039 | 0.004 | 0.129 | none |
| ss_cold_rlow | ss 1.08 V -40 C bcs 18 uA | 33 | 14.27 | 1.47 | -23.9 | 7.6 | 0.174 | 0.72 | 50.09 | 28.0 | 0.0039 | 0.004 | 0.000 | none |
| ff_cold_rhigh | ff 1.32 V -40 C wcs/bcs 22 uA | 9 | 13.58 | 1.53 | -36.0 | 6.0 | 0.293 | 1.50 | 49.66 | 40.6 | 0.0039 | 0.002 | 0.002 | none |
| ff_hot_rhigh | ff 1.08 V 125 C wcs 22 uA | 17 | 13.96 | 2.31 | -33.5 | 4.5 | 0.071 | 1.70 | 49.99 | 44.0 | 0.0039 | 0.003 | 0.864 | none |
| ss_cold_rlow_hv | ss 1.32 V -40 C bcs 18 uA | 25 | 14.29 | 1.48 | -22.8 | 7.4 | 0.377 | 0.69 | 49.77 | 28.9 | 0.0039 | 0.001 | 0.000 | none |
| ss_cold_rhigh_lv | ss 1.08 V -40 C wcs 18 uA | 22 | 14.03 | 1.51 | -32.7 | 7.5 | 0.166 | 1.02 | 50.09 | 32.1 | 0.0039 | 0.004 | 0.000 | none |
| ss_cold_rhigh_hv | ss 1.32 V -40 C wcs 18 uA | 16 | 14.08 | 1.52 | -29.9 | 7.2 | 0.367 | 0.99 | 49.78 | 33.4 | 0.0039 | 0.001 | 0.000 | none |
| ss_hot_rlow_lv | ss 1.08 V 125 C bcs 18 uA | 44 | 14.38 | 2.27 | -21.1 | 5.4 | 0.191 | 0.85 | 50.07 | 34.5 | 0.0039 | 0.004 | 0.129 | none |
| ss_hot_rlow_hv | ss 1.32 V 125 C bcs 18 uA | 34 | 14.41 | 2.29 | -20.2 | 5.1 | 0.279 | 0.77 | 49.85 | 34.1 | 0.0039 | 0.001 | 0.148 | none |
| ss_hot_rhigh_lv | ss 1.08 V 125 C wcs 18 uA | 29 | 14.10 | 2.32 | -25.2 | 5.2 | 0.182 | 1.19 | 50.09 | 37.5 | 0.0039 | 0.004 | 0.129 | none |
| ss_hot_rhigh_hv | ss 1.32 V 125 C wcs 18 uA | 21 | 14.09 | 2.35 | -23.4 | 4.9 | 0.260 | 1.12 | 49.87 | 37.6 | 0.0039 | 0.001 | 0.148 | none |
| ff_cold_rlow_lv | ff 1.08 V -40 C bcs 22 uA | 21 | 14.03 | 1.47 | -28.0 | 6.6 | 0.208 | 1.06 | 49.88 | 33.9 | 0.0039 | 0.003 | 0.001 | none |
| ff_cold_rlow_hv | ff 1.32 V -40 C bcs 22 uA | 16 | 14.14 | 1.48 | -27.0 | 6.4 | 0.314 | 1.04 | 49.65 | 35.0 | 0.0039 | 0.002 | 0.002 | none |
| ff_cold_rhigh_lv | ff 1.08 V -40 C wcs 22 uA | 13 | 13.75 | 1.51 | -28.4 | 6.5 | 0.197 | 1.50 | 49.88 | 39.1 | 0.0039 | 0.003 | 0.001 | none |
| ff_cold_rhigh_hv | ff 1.32 V -40 C wcs 22 uA | 9 | 13.86 | 1.52 | -32.4 | 6.2 | 0.293 | 1.50 | 49.66 | 40.6 | 0.0039 | 0.002 | 0.002 | none |
| ff_hot_rlow_lv | ff 1.08 V 125 C bcs 22 uA | 27 | 14.20 | 2.27 | -25.9 | 4.7 | 0.101 | 1.19 | 49.97 | 39.7 | 0.0039 | 0.003 | 0.864 | none |
| ff_hot_rlow_hv | ff 1.32 V 125 C bcs 22 uA | 20 | 14.22 | 2.29 | -24.2 | 4.5 | 0.142 | 1.15 | 49.78 | 39.6 | 0.0039 | 0.001 | 0.923 | none |
| ff_hot_rhigh_hv | ff 1.32 V 125 C wcs 22 uA | 11 | 13.88 | 2.34 | -29.5 | 4.3 | 0.112 | 1.72 | 49.80 | 44.4 | 0.0039 | 0.001 | 0.923 | none |
