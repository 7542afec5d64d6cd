Written by records/tabulate.py through `make crossings` from the runs (lna_core extracted, the other
blocks as schematics) of
`signoff sim records/crossings.toml sparam sensor_transfer dac_dnl strongarm_offset --corner CORNER --samples 0`.

| corner | process, vdd, temp, res/cap, iref | code | S21 (dB) | NF (dB) | S11 (dB) | K | headroom at 63 (V) | mV per LSB | Icmp / Istep | drain offset (mV) | comparator trip, chop low (mV) | comparator offset reaching the code (mV) | decision at 10 uV (ns) | metastable decisions | DAC DNL (LSB) | off current, sensor and comparator (uA) | rows not met, budgets missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt 1.2 V 27 C typ 20 uA | 20 | 14.10 | 1.81 | -29.4 | 5.3 | 0.268 | 1.14 | 49.94 | 35.1 | -0.0005 | -0.0010 | 0.97 | 0 | 0.002 | 0.003 | none |
| ss_hot_rlow | ss 1.08 V 125 C bcs/wcs 18 uA | 43 | 14.50 | 2.23 | -23.4 | 5.1 | 0.206 | 0.86 | 50.08 | 34.3 | 0.0003 | 0.0010 | 1.62 | 0 | 0.004 | 0.202 | none |
| ss_cold_rlow | ss 1.08 V -40 C bcs 18 uA | 33 | 14.33 | 1.43 | -25.5 | 6.9 | 0.189 | 0.73 | 50.12 | 27.7 | 0.0000 | 0.0010 | 1.44 | 0 | 0.004 | 0.000 | none |
| ff_cold_rhigh | ff 1.32 V -40 C wcs/bcs 22 uA | 9 | 13.63 | 1.49 | -31.3 | 5.6 | 0.279 | 1.51 | 49.69 | 40.1 | 0.0004 | 0.0010 | 0.62 | 0 | 0.002 | 0.003 | none |
| ff_hot_rhigh | ff 1.08 V 125 C wcs 22 uA | 16 | 13.76 | 2.28 | -34.3 | 4.3 | 0.057 | 1.72 | 50.00 | 43.3 | 0.0005 | 0.0010 | 1.16 | 0 | 0.003 | 0.930 | none |
| ss_cold_rlow_hv | ss 1.32 V -40 C bcs 18 uA | 25 | 14.35 | 1.45 | -24.0 | 6.7 | 0.392 | 0.69 | 49.80 | 28.5 | 0.0020 | 0.0010 | 0.87 | 0 | 0.001 | 0.000 | none |
| ss_cold_rhigh_lv | ss 1.08 V -40 C wcs 18 uA | 22 | 14.00 | 1.47 | -37.5 | 6.8 | 0.180 | 1.03 | 50.12 | 31.7 | 0.0000 | 0.0010 | 1.44 | 0 | 0.004 | 0.000 | none |
| ss_cold_rhigh_hv | ss 1.32 V -40 C wcs 18 uA | 16 | 14.05 | 1.49 | -31.5 | 6.6 | 0.383 | 1.00 | 49.81 | 32.9 | 0.0020 | 0.0010 | 0.87 | 0 | 0.001 | 0.000 | none |
| ss_hot_rlow_lv | ss 1.08 V 125 C bcs 18 uA | 43 | 14.37 | 2.23 | -21.9 | 5.0 | 0.206 | 0.86 | 50.08 | 34.3 | 0.0003 | 0.0010 | 1.61 | 0 | 0.004 | 0.202 | none |
| ss_hot_rlow_hv | ss 1.32 V 125 C bcs 18 uA | 33 | 14.37 | 2.25 | -20.8 | 4.8 | 0.264 | 0.78 | 49.87 | 33.7 | 0.0005 | -0.0010 | 1.14 | 0 | 0.001 | 0.239 | none |
| ss_hot_rhigh_lv | ss 1.08 V 125 C wcs 18 uA | 29 | 14.05 | 2.27 | -25.4 | 4.9 | 0.197 | 1.20 | 50.10 | 37.3 | 0.0003 | 0.0010 | 1.62 | 0 | 0.004 | 0.203 | none |
| ss_hot_rhigh_hv | ss 1.32 V 125 C wcs 18 uA | 21 | 14.03 | 2.30 | -23.6 | 4.6 | 0.243 | 1.13 | 49.88 | 37.3 | 0.0002 | -0.0010 | 1.14 | 0 | 0.001 | 0.239 | none |
| ff_cold_rlow_lv | ff 1.08 V -40 C bcs 22 uA | 21 | 14.08 | 1.44 | -33.2 | 6.1 | 0.222 | 1.07 | 49.90 | 33.5 | -0.0011 | -0.0010 | 0.89 | 0 | 0.003 | 0.001 | none |
| ff_cold_rlow_hv | ff 1.32 V -40 C bcs 22 uA | 16 | 14.18 | 1.45 | -30.4 | 5.9 | 0.301 | 1.05 | 49.68 | 34.5 | 0.0010 | 0.0010 | 0.62 | 0 | 0.002 | 0.003 | none |
| ff_cold_rhigh_lv | ff 1.08 V -40 C wcs 22 uA | 13 | 13.72 | 1.48 | -31.1 | 6.0 | 0.211 | 1.51 | 49.91 | 38.6 | -0.0011 | -0.0010 | 0.89 | 0 | 0.003 | 0.001 | none |
| ff_cold_rhigh_hv | ff 1.32 V -40 C wcs 22 uA | 9 | 13.82 | 1.49 | -39.8 | 5.7 | 0.279 | 1.51 | 49.69 | 40.1 | 0.0010 | 0.0010 | 0.62 | 0 | 0.002 | 0.003 | none |
| ff_hot_rlow_lv | ff 1.08 V 125 C bcs 22 uA | 27 | 14.23 | 2.23 | -27.3 | 4.4 | 0.087 | 1.20 | 49.98 | 39.4 | 0.0003 | 0.0010 | 1.16 | 0 | 0.003 | 0.930 | none |
| ff_hot_rlow_hv | ff 1.32 V 125 C bcs 22 uA | 20 | 14.23 | 2.24 | -25.1 | 4.2 | 0.127 | 1.15 | 49.79 | 39.2 | 0.0001 | 0.0010 | 0.87 | 0 | 0.001 | 1.007 | none |
| ff_hot_rhigh_hv | ff 1.32 V 125 C wcs 22 uA | 11 | 13.81 | 2.29 | -29.6 | 4.1 | 0.097 | 1.73 | 49.82 | 43.9 | 0.0000 | 0.0010 | 0.87 | 0 | 0.001 | 1.007 | none |
