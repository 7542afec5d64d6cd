Written by records/tabulate.py through `make crossings` from the runs (lna_core extracted, the other
blocks as schematics) of
`signoff sim records/crossings.toml sparam sensor_transfer dac_dnl strongarm_offset --corner CORNER --samples 0`.

| corner | process, vdd, temp, res/cap, iref | code | S21 (dB) | NF (dB) | S11 (dB) | K | headroom at 63 (V) | mV per LSB | Icmp / Istep | drain offset (mV) | comparator offset (mV) | DAC DNL (LSB) | off current, sensor and comparator (uA) | rows not met, budgets missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt 1.2 V 27 C typ 20 uA | 20 | 14.10 | 1.85 | -28.1 | 5.7 | 0.294 | 0.87 | 49.94 | 28.4 | 0.0039 | 0.002 | 0.139 | none |
| ss_hot_rlow | ss 1.08 V 125 C bcs/wcs 18 uA | 43 | 14.55 | 2.27 | -22.2 | 5.5 | 0.200 | 0.65 | 50.10 | 28.8 | 0.0039 | 0.004 | 0.288 | none |
| ss_cold_rlow | ss 1.08 V -40 C bcs 18 uA | 33 | 14.27 | 1.47 | -23.9 | 7.6 | 0.183 | 0.55 | 50.12 | 22.6 | 0.0039 | 0.004 | 0.109 | none |
| ff_cold_rhigh | ff 1.32 V -40 C wcs/bcs 22 uA | 9 | 13.58 | 1.53 | -36.0 | 6.0 | 0.306 | 1.15 | 49.68 | 31.9 | 0.0039 | 0.002 | 0.116 | none |
| ff_hot_rhigh | ff 1.08 V 125 C wcs 22 uA | 16 | 13.83 | 2.32 | -34.1 | 4.5 | 0.090 | 1.30 | 50.02 | 35.2 | 0.0039 | 0.003 | 1.002 | none |
| ss_cold_rlow_hv | ss 1.32 V -40 C bcs 18 uA | 25 | 14.29 | 1.48 | -22.8 | 7.4 | 0.386 | 0.53 | 49.78 | 23.1 | 0.0039 | 0.001 | 0.109 | none |
| ss_cold_rhigh_lv | ss 1.08 V -40 C wcs 18 uA | 22 | 14.03 | 1.51 | -32.7 | 7.5 | 0.177 | 0.78 | 50.11 | 25.4 | 0.0039 | 0.004 | 0.116 | none |
| ss_cold_rhigh_hv | ss 1.32 V -40 C wcs 18 uA | 16 | 14.08 | 1.52 | -29.9 | 7.2 | 0.379 | 0.76 | 49.79 | 26.3 | 0.0039 | 0.001 | 0.117 | none |
| ss_hot_rlow_lv | ss 1.08 V 125 C bcs 18 uA | 43 | 14.32 | 2.27 | -21.1 | 5.4 | 0.200 | 0.65 | 50.10 | 28.8 | 0.0039 | 0.004 | 0.285 | none |
| ss_hot_rlow_hv | ss 1.32 V 125 C bcs 18 uA | 33 | 14.34 | 2.30 | -20.2 | 5.1 | 0.288 | 0.59 | 49.87 | 28.1 | 0.0039 | 0.001 | 0.301 | none |
| ss_hot_rhigh_lv | ss 1.08 V 125 C wcs 18 uA | 29 | 14.10 | 2.32 | -25.2 | 5.2 | 0.193 | 0.90 | 50.12 | 30.5 | 0.0039 | 0.004 | 0.292 | none |
| ss_hot_rhigh_hv | ss 1.32 V 125 C wcs 18 uA | 21 | 14.09 | 2.35 | -23.4 | 4.9 | 0.271 | 0.86 | 49.88 | 30.4 | 0.0039 | 0.001 | 0.309 | none |
| ff_cold_rlow_lv | ff 1.08 V -40 C bcs 22 uA | 21 | 14.03 | 1.47 | -28.0 | 6.6 | 0.220 | 0.81 | 49.91 | 27.1 | 0.0039 | 0.003 | 0.109 | none |
| ff_cold_rlow_hv | ff 1.32 V -40 C bcs 22 uA | 15 | 14.00 | 1.49 | -28.0 | 6.4 | 0.324 | 0.81 | 49.67 | 27.7 | 0.0039 | 0.002 | 0.111 | none |
| ff_cold_rhigh_lv | ff 1.08 V -40 C wcs 22 uA | 13 | 13.75 | 1.51 | -28.4 | 6.5 | 0.211 | 1.14 | 49.91 | 30.8 | 0.0039 | 0.003 | 0.116 | none |
| ff_cold_rhigh_hv | ff 1.32 V -40 C wcs 22 uA | 9 | 13.86 | 1.52 | -32.4 | 6.2 | 0.306 | 1.15 | 49.68 | 31.9 | 0.0039 | 0.002 | 0.119 | none |
| ff_hot_rlow_lv | ff 1.08 V 125 C bcs 22 uA | 26 | 14.12 | 2.28 | -26.2 | 4.7 | 0.115 | 0.91 | 50.00 | 32.4 | 0.0039 | 0.003 | 0.994 | none |
| ff_hot_rlow_hv | ff 1.32 V 125 C bcs 22 uA | 20 | 14.22 | 2.29 | -24.2 | 4.5 | 0.153 | 0.88 | 49.80 | 32.4 | 0.0039 | 0.001 | 1.052 | none |
| ff_hot_rhigh_hv | ff 1.32 V 125 C wcs 22 uA | 11 | 13.89 | 2.34 | -29.5 | 4.3 | 0.128 | 1.31 | 49.82 | 35.6 | 0.0039 | 0.001 | 1.061 | none |
