Written by records/tabulate.py through `make crossings` from the runs (lna_core extracted, the other
blocks as schematics) of
`signoff sim records/crossings.toml sparam sensor_transfer dac_dnl strongarm_offset --corner CORNER --samples 0`.

| corner | process, vdd, temp, res/cap, iref | code | S21 (dB) | NF (dB) | S11 (dB) | K | headroom at 63 (V) | mV per LSB | Icmp / Istep | drain offset (mV) | comparator offset (mV) | DAC DNL (LSB) | off current, sensor and comparator (uA) | rows not met, budgets missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt 1.2 V 27 C typ 20 uA | 20 | 14.10 | 1.81 | -29.4 | 5.3 | 0.268 | 1.14 | 49.92 | 35.1 | 0.0039 | 0.002 | 0.003 | none |
| ss_hot_rlow | ss 1.08 V 125 C bcs/wcs 18 uA | 43 | 14.50 | 2.23 | -23.4 | 5.1 | 0.206 | 0.86 | 50.07 | 34.4 | 0.0039 | 0.004 | 0.125 | none |
| ss_cold_rlow | ss 1.08 V -40 C bcs 18 uA | 33 | 14.33 | 1.43 | -25.5 | 6.9 | 0.189 | 0.73 | 50.09 | 27.7 | 0.0039 | 0.004 | 0.000 | none |
| ff_cold_rhigh | ff 1.32 V -40 C wcs/bcs 22 uA | 9 | 13.63 | 1.49 | -31.3 | 5.6 | 0.279 | 1.51 | 49.66 | 40.1 | 0.0039 | 0.002 | 0.003 | none |
| ff_hot_rhigh | ff 1.08 V 125 C wcs 22 uA | 16 | 13.76 | 2.29 | -34.3 | 4.3 | 0.057 | 1.72 | 49.99 | 43.4 | 0.0039 | 0.003 | 0.816 | none |
| ss_cold_rlow_hv | ss 1.32 V -40 C bcs 18 uA | 25 | 14.35 | 1.45 | -24.0 | 6.7 | 0.392 | 0.69 | 49.77 | 28.5 | 0.0039 | 0.001 | 0.000 | none |
| ss_cold_rhigh_lv | ss 1.08 V -40 C wcs 18 uA | 22 | 14.00 | 1.47 | -37.5 | 6.8 | 0.180 | 1.03 | 50.09 | 31.7 | 0.0039 | 0.004 | 0.000 | none |
| ss_cold_rhigh_hv | ss 1.32 V -40 C wcs 18 uA | 16 | 14.05 | 1.49 | -31.5 | 6.6 | 0.383 | 1.00 | 49.78 | 33.0 | 0.0039 | 0.001 | 0.000 | none |
| ss_hot_rlow_lv | ss 1.08 V 125 C bcs 18 uA | 43 | 14.37 | 2.23 | -21.9 | 5.0 | 0.206 | 0.86 | 50.07 | 34.4 | 0.0039 | 0.004 | 0.125 | none |
| ss_hot_rlow_hv | ss 1.32 V 125 C bcs 18 uA | 33 | 14.37 | 2.25 | -20.8 | 4.8 | 0.264 | 0.78 | 49.85 | 33.7 | 0.0039 | 0.001 | 0.144 | none |
| ss_hot_rhigh_lv | ss 1.08 V 125 C wcs 18 uA | 28 | 13.95 | 2.28 | -25.3 | 4.9 | 0.197 | 1.21 | 50.09 | 37.1 | no value | 0.004 | no value | comparator_off_current: not measured, strongarm_offset failed: ngspice: error: latch undecided at 19 ns after the clock, error: latch undecided at 19 ns after the clock and 1 more; see build/crossings/ss_hot_rhigh_lv/spec/s |
| ss_hot_rhigh_hv | ss 1.32 V 125 C wcs 18 uA | 21 | 14.03 | 2.30 | -23.6 | 4.6 | 0.243 | 1.13 | 49.87 | 37.3 | 0.0039 | 0.001 | 0.145 | none |
| ff_cold_rlow_lv | ff 1.08 V -40 C bcs 22 uA | 21 | 14.08 | 1.44 | -33.2 | 6.1 | 0.222 | 1.07 | 49.88 | 33.5 | 0.0039 | 0.003 | 0.001 | none |
| ff_cold_rlow_hv | ff 1.32 V -40 C bcs 22 uA | 16 | 14.18 | 1.45 | -30.4 | 5.9 | 0.301 | 1.05 | 49.65 | 34.6 | 0.0039 | 0.002 | 0.003 | none |
| ff_cold_rhigh_lv | ff 1.08 V -40 C wcs 22 uA | 13 | 13.72 | 1.48 | -31.1 | 6.0 | 0.211 | 1.51 | 49.88 | 38.7 | 0.0039 | 0.003 | 0.001 | none |
| ff_cold_rhigh_hv | ff 1.32 V -40 C wcs 22 uA | 9 | 13.82 | 1.49 | -39.9 | 5.7 | 0.279 | 1.51 | 49.66 | 40.1 | 0.0039 | 0.002 | 0.003 | none |
| ff_hot_rlow_lv | ff 1.08 V 125 C bcs 22 uA | 27 | 14.23 | 2.23 | -27.3 | 4.4 | 0.087 | 1.20 | 49.96 | 39.4 | 0.0039 | 0.003 | 0.815 | none |
| ff_hot_rlow_hv | ff 1.32 V 125 C bcs 22 uA | 20 | 14.23 | 2.25 | -25.1 | 4.2 | 0.127 | 1.15 | 49.78 | 39.2 | 0.0039 | 0.001 | 0.870 | none |
| ff_hot_rhigh_hv | ff 1.32 V 125 C wcs 22 uA | 11 | 13.81 | 2.30 | -29.6 | 4.1 | 0.097 | 1.73 | 49.80 | 44.0 | 0.0039 | 0.001 | 0.870 | none |
