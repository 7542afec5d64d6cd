Written by records/tabulate.py through `make crossings` from the schematic runs of
`signoff sim records/crossings.toml sparam sensor_transfer dac_dnl strongarm_offset --corner CORNER --samples 0`.

| corner | process, vdd, temp, res/cap, iref | code | S21 (dB) | NF (dB) | S11 (dB) | K | headroom at 63 (V) | mV per LSB | Icmp / Istep | drain offset (mV) | comparator offset (mV) | DAC DNL (LSB) | off current, sensor and comparator (uA) | rows not met, budgets missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt 1.2 V 27 C typ 20 uA | 20 | 14.42 | 1.84 | -14.0 | 6.4 | 0.294 | 0.87 | 49.94 | 28.4 | 0.0039 | 0.002 | 0.139 | none |
| ss_hot_rlow | ss 1.08 V 125 C bcs/wcs 18 uA | 43 | 14.88 | 2.27 | -12.7 | 6.2 | 0.200 | 0.65 | 50.10 | 28.8 | 0.0039 | 0.004 | 0.288 | vbias_step: not measured |
| ss_cold_rlow | ss 1.08 V -40 C bcs 18 uA | 33 | 14.43 | 1.46 | -14.4 | 9.0 | 0.183 | 0.55 | 50.12 | 22.6 | 0.0039 | 0.004 | 0.109 | sensor_off_current: not measured |
| ff_cold_rhigh | ff 1.32 V -40 C wcs/bcs 22 uA | 9 | 13.85 | 1.52 | -15.5 | 6.8 | 0.306 | 1.15 | 49.68 | 31.9 | 0.0039 | 0.002 | 0.116 | sensor_off_current: not measured |
| ff_hot_rhigh | ff 1.08 V 125 C wcs 22 uA | 16 | 14.27 | 2.32 | -14.2 | 4.9 | 0.090 | 1.30 | 50.02 | 35.2 | 0.0039 | 0.003 | 1.002 | none |
| ss_cold_rlow_hv | ss 1.32 V -40 C bcs 18 uA | 25 | 14.47 | 1.48 | -13.3 | 8.7 | 0.386 | 0.53 | 49.78 | 23.1 | 0.0039 | 0.001 | 0.109 | sensor_off_current: not measured |
| ss_cold_rhigh_lv | ss 1.08 V -40 C wcs 18 uA | 22 | 14.36 | 1.50 | -15.8 | 8.7 | 0.177 | 0.78 | 50.11 | 25.4 | 0.0039 | 0.004 | 0.116 | sensor_off_current: not measured |
| ss_cold_rhigh_hv | ss 1.32 V -40 C wcs 18 uA | 16 | 14.44 | 1.51 | -14.3 | 8.3 | 0.379 | 0.76 | 49.79 | 26.3 | 0.0039 | 0.001 | 0.117 | sensor_off_current: not measured |
| ss_hot_rlow_lv | ss 1.08 V 125 C bcs 18 uA | 43 | 14.53 | 2.28 | -11.8 | 6.1 | 0.200 | 0.65 | 50.10 | 28.8 | 0.0039 | 0.004 | 0.285 | vbias_step: not measured |
| ss_hot_rlow_hv | ss 1.32 V 125 C bcs 18 uA | 33 | 14.55 | 2.30 | -10.9 | 5.8 | 0.288 | 0.59 | 49.87 | 28.1 | 0.0039 | 0.001 | 0.301 | vbias_step: not measured |
| ss_hot_rhigh_lv | ss 1.08 V 125 C wcs 18 uA | 29 | 14.48 | 2.32 | -12.3 | 5.7 | 0.193 | 0.90 | 50.12 | 30.5 | 0.0039 | 0.004 | 0.292 | vbias_step: not measured |
| ss_hot_rhigh_hv | ss 1.32 V 125 C wcs 18 uA | 21 | 14.49 | 2.35 | -11.2 | 5.4 | 0.271 | 0.86 | 49.88 | 30.4 | 0.0039 | 0.001 | 0.309 | vbias_step: not measured |
| ff_cold_rlow_lv | ff 1.08 V -40 C bcs 22 uA | 21 | 14.22 | 1.47 | -17.6 | 7.6 | 0.220 | 0.81 | 49.91 | 27.1 | 0.0039 | 0.003 | 0.109 | sensor_off_current: not measured |
| ff_cold_rlow_hv | ff 1.32 V -40 C bcs 22 uA | 15 | 14.22 | 1.48 | -15.8 | 7.3 | 0.324 | 0.81 | 49.67 | 27.7 | 0.0039 | 0.002 | 0.111 | sensor_off_current: not measured |
| ff_cold_rhigh_lv | ff 1.08 V -40 C wcs 22 uA | 13 | 14.12 | 1.50 | -19.7 | 7.3 | 0.211 | 1.14 | 49.91 | 30.8 | 0.0039 | 0.003 | 0.116 | sensor_off_current: not measured |
| ff_cold_rhigh_hv | ff 1.32 V -40 C wcs 22 uA | 9 | 14.26 | 1.51 | -17.1 | 7.0 | 0.306 | 1.15 | 49.68 | 31.9 | 0.0039 | 0.002 | 0.119 | sensor_off_current: not measured |
| ff_hot_rlow_lv | ff 1.08 V 125 C bcs 22 uA | 26 | 14.38 | 2.28 | -13.7 | 5.2 | 0.115 | 0.91 | 50.00 | 32.4 | 0.0039 | 0.003 | 0.994 | none |
| ff_hot_rlow_hv | ff 1.32 V 125 C bcs 22 uA | 20 | 14.50 | 2.29 | -12.5 | 5.0 | 0.153 | 0.88 | 49.80 | 32.4 | 0.0039 | 0.001 | 1.052 | none |
| ff_hot_rhigh_hv | ff 1.32 V 125 C wcs 22 uA | 11 | 14.36 | 2.34 | -12.8 | 4.7 | 0.128 | 1.31 | 49.82 | 35.6 | 0.0039 | 0.001 | 1.061 | none |
