# narrowgm

narrowgm is a self-calibrating 1.5 GHz low-noise amplifier for a GNSS
receiver in IHP SG13G2. It is a cascode common-source stage of
`sg13_lv_nmos` with inductive source degeneration, matched to 50 ohm at the
input and tapped capacitively into a 50 ohm load. At power-up a SAR loop sets
the bias DAC so that the transconductance of the input device, not its
current, lands on a target that rests on one `rppd` resistor. Two scaled
replicas of the input device, with gates 66 mV apart, carry a current
difference that a StrongARM comparator weighs against a mirrored reference
current. Once the code is held, the sensor and comparator are powered down.

## Block diagram

```
                 vdd ──┬──────────┐
                       Ld         RL (rppd)
                       └────┬─────┘
                            M2 (gate vcas)──── C1 ──┬── rfout (50 ohm)
                            │                       C2
 rfin ── Cdc ── Lg ──┬──── M1 gate                  vss
                     │      M1 source ── Ls ── vss
                   Rbias
                     │
 iref ─ bias_ref ─ dac6: (8 + code) x iref/4 ─ Mb diode ─ vbias (decoupled)
                     │
      Rstep centre tap: gate_a = vbias - 33 mV ─ MA + cascode ─ rsil RA, Icmp ─ node A
                        gate_b = vbias + 33 mV ─ MB + cascode ─ rsil RB ──────── node B
      strongarm: node A against node B while clk is high ─ cmp

 clk, rst_n ─ sar_ctrl (d_cosim) ─ logic_io ─ code[5:0], sense_en ; done
```

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice, layout/lna_core.py | M1 and M2 (8 repeats each), DAC output mirror Mb, replicas MA and MB (8 repeats each) with cascodes; drawn and extracted |
| lna_passives | circuits/lna_passives.spice | Cdc, Lg, Rbias, Ls, Ld, RL, tap C1 and C2, vcas feed and decoupling, vbias decoupling |
| inductor_q10 | circuits/inductor_q10.spice | lumped inductor with Q 10 at 1.5 GHz |
| dac6 | circuits/dac6.spice | 8-unit base and 6-bit binary PMOS current steering, unit iref/4 |
| gm_sensor | circuits/gm_sensor.spice | Rstep network with its local step reference, source and sink, rsil loads with supply-side enable switches, cascoded Icmp sink, comparator input filter |
| strongarm | circuits/strongarm.spice | two resistor-loaded preamps, StrongARM latch on a delayed clock, SR latch and output driver |
| bias_ref | circuits/bias_ref.spice | iref diode, whose gate line also feeds gm_sensor, and the PMOS gate line for dac6 |
| logic_io | circuits/logic_io.spice | sg13g2_stdcell buffers between the controller and the analog blocks |
| narrowgm | circuits/narrowgm.spice | top level, wiring only |
| sar_ctrl | rtl/sar_ctrl.sv, flow/ | SAR controller, run in ngspice through d_cosim, placed and routed on sg13g2_stdcell |
| narrowgm_lna | model/narrowgm_lna.va | Verilog-A model of the trimmed amplifier and its sensor, compiled by OpenVAF |

## Results

The figures below were made by `signoff run signoff/narrowgm.toml` in the
`.ci/run` of commit 48b4706 on a clean clone on 2026-12-24, whose circuits,
benches and core are those of this release.
In every run lna_core is the netlist that Magic extracted from the drawn
core (capacitance only, one device a finger), and the other blocks are
schematics with estimated wire loads. signoff labels these rows "met on
the schematic" because of those other blocks. The corners are the locked
ones (tt, ss_hot_rlow, ss_cold_rlow, ff_cold_rhigh, ff_hot_rhigh), and the
mismatch run is 10 fixed-seed samples at tt.

| Row | Limit | tt | Worst corner | Mismatch run |
|---|---|---|---|---|
| S21 at 1.5 GHz, trimmed | at least 12 dB | 14.22 dB | 13.58 dB (ff_cold_rhigh) | 14.01 to 14.43 dB |
| S21 below typical, corners and mismatch | at most 1.5 dB | | 0.64 dB | |
| S21 above typical, corners and mismatch | at most 1.5 dB | | 0.39 dB | |
| S21 spread with the code fixed at 20 (uncalibrated) | printed | | 1.77 dB (ss_hot_rlow at 12.46 dB, ff_cold_rhigh at 15.25 dB) | 13.97 to 14.35 dB |
| NF at 1.5 GHz, 290 K source | at most 4.0 dB | 1.84 dB | 2.31 dB (ff_hot_rhigh) | |
| S11 at 1.5 GHz | at most -7 dB | -27.7 dB | -22.0 dB (ss_hot_rlow) | |
| S11 minimum (project row at tt) | 1.45 to 1.55 GHz | 1.511 GHz | 1.506 to 1.516 GHz over the corners | |
| Rollet K, 0.1 to 10 GHz | above 1 | 5.6 | 4.5 (ff_hot_rhigh) | |
| calibration cycles, reset release to done | at most 80 | 59 | 59 | 59 |
| code against the exhaustive sweep | at most 1 LSB | 0 | 0 | 0 |
| 1.5 GHz tone gain after calibration | at least 12 dB | 14.17 dB | 13.54 dB (ff_cold_rhigh) | |
| power after calibration | at most 10 mW | 5.24 mW | | |
| S21 change after a 60 mV threshold shift, re-trimmed (stretch) | at most 1 dB | 0.05 dB (3.54 dB lost on the fixed code) | | |
| S21, model against transistors at the trimmed code (model) | at most 0.5 dB | 0.16 dB | 0.16 dB (tt); 0.03 to 0.10 dB elsewhere | |
| IIP3 from the model (stretch) | at least -10 dBm | 0.83 dBm | -2.53 dBm (ff_cold_rhigh) | |
| controller bench around the model, failed checks | 0 | 0 | | |
| unknown controller outputs in the Icarus reset test | 0 | 0 | | |
| route violations of sar_ctrl | 0 | 0 | | |
| worst setup or hold slack of sar_ctrl, 5% derate, slow / fast Liberty | at least 0 ns | | 0.53 ns / 0.19 ns (hold) | |

The model rows come from the Verilog-A model, fitted at each corner by the
`model` bench (below), and the controller and flow rows from the `logic`
and `flow` benches, all in the same run.

The trimmed code is 21 at tt, 44 at ss_hot_rlow, 33 at ss_cold_rlow, 9 at
ff_cold_rhigh and 17 at ff_hot_rhigh, and 18 to 23 over the mismatch
samples, so every corner is at least 9 codes from either end of the DAC.
The drift case trims to code 52. The SAR code equals the exhaustive
sweep's code at every corner and sample. The supply current of the two
clock periods before the tone differs by at most 0.40% (ss_hot_rlow, and
0.38% at ff_hot_rhigh), against the bench's 0.5% limit: the larger Icmp
sink kicks the iref line harder as the sensor powers down (0.19% at most
with the 50 mV step).

### Block benches

The same run gives the block rows of the project's own budgets.

| Block row | Budget | Result (worst corner) |
|---|---|---|
| DAC DNL, corners / mismatch | at most 0.5 LSB | 0.004 LSB (ss_cold_rlow) / 0.108 LSB |
| DAC unit VDS - Vdsat at code 63 | above 0 | 0.151 V (ss_hot_rlow) |
| replica and cascode VDS - Vdsat at code 63 | above 0 | 0.071 V (ff_hot_rhigh) |
| sensor signal at the crossing | at least 0.4 mV per LSB | 0.72 mV (ss_cold_rlow) |
| Icmp / Istep | 49.5 to 50.5 | 49.66 (ff_cold_rhigh) to 50.09 (ss_cold_rlow) |
| replica drain against the M1 drain | at most 50 mV | 44 mV (ff_hot_rhigh) |
| vbias step at sensor power-down | at most 0.5 mV | 0.176 mV (ff_hot_rhigh) |
| sensor current, sense_en low | at most 1 uA with the comparator | 0.723 uA (ff_hot_rhigh) |
| comparator current, clock held low | | 0.141 uA (ff_hot_rhigh) |
| sensor and comparator together | at most 1 uA | 0.864 uA (ff_hot_rhigh) |
| comparator offset sigma, inputs at vdd - 0.1 V / vdd - 0.3 V | at most 1 mV | 0.465 mV / 0.465 mV (10 samples) |

A capacitance-only extraction changes no DC current, so the sensor's
operating point on the extracted core equals the schematic's. At the
crossing of node A and node B (`sensor_transfer`, the first code at which
node A is above node B; the search keeps the code below it at four corners
and the same code at ss_hot_rlow, where the two nodes differ by less than
1 uV there) it reads:

| Figure | ss_hot_rlow | ff_hot_rhigh | ss_cold_rlow | tt | ff_cold_rhigh |
|---|---|---|---|---|---|
| crossing code | 44 | 18 | 34 | 22 | 10 |
| node A / node B (V) | 0.9179 / 0.9179 | 0.9540 / 0.9525 | 0.9902 / 0.9902 | 1.1045 / 1.1036 | 1.2546 / 1.2535 |
| VDS - Vdsat of MA / MB (V) | 0.298 / 0.233 | 0.432 / 0.342 | 0.306 / 0.235 | 0.480 / 0.399 | 0.658 / 0.555 |
| VDS - Vdsat of the MA / MB cascodes (V) | 0.255 / 0.279 | 0.160 / 0.197 | 0.430 / 0.449 | 0.329 / 0.359 | 0.352 / 0.388 |
| least VDS - Vdsat at code 63 (V) | 0.191 | 0.071 | 0.174 | 0.283 | 0.293 |
| replica drain offset from M1's drain (mV) | 34.5 | 44.0 | 28.0 | 35.6 | 40.6 |
| Istep (uA) / Icmp / Istep | 23.34 / 50.07 | 29.01 / 49.99 | 23.13 / 50.09 | 26.59 / 49.92 | 30.14 / 49.66 |
| gate step (mV) | 53.5 | 81.1 | 51.6 | 66.4 | 82.0 |
| signal (mV per LSB) | 0.85 | 1.70 | 0.72 | 1.13 | 1.50 |

The step follows the rppd corner, temperature and iref, as it must, since
the target is gm = k / R_step.

The comparator bench (`strongarm_offset`) found a nominal offset of 4 uV,
the resolution of its search, at every corner. A 0.2 mV input is decided
10.8 to 13.9 ns after the clock rises (schematic run of the first landing), of which 10 ns is the deliberate
delay of the latch clock, inside the 50 ns high phase.

## Drawn core

lna_core is drawn by `layout/lna_core.py` from the kit's `SG13_dev` nmos
and ptap1 PCells, with its straps and vias placed by explicit coordinates.
`make layout` writes `build/layout/lna_core.gds`, which is never
committed. The core is 97.1 um x 24.9 um.

![lna_core as drawn](doc/lna_core_layout.png)

The picture is made by `make layout-picture` (`layout/picture.py`).

| Part | As drawn |
|---|---|
| input array | two mirrored rows of 2.5 um x 0.13 um fingers, each row: dummy, MA MA MB MB, tie, four M1 units, tie, MB MB MA MA, dummy; the two rows share one wide Metal1 gate plate between them |
| cascode array | a row above the upper input row and a row below the lower one, each cascode unit over or under its input unit, so d1, da and db are short straps |
| Mb | at the left end beside the MA units, off the RF path |
| M1 source | its own net on Metal2 and Metal3 to `src`, never on the ties |
| drain | Metal4 over the `src` Metal3 |
| replica nets | joined on their own side and carried over the top of the array on six Metal2 tracks, away from the RF nets |
| ties | a ptap1 ring around the arrays and two tie columns between the replicas and M1 |

The inner nets d1, da and db are labelled in the top cell, so the benches
probe them by name in the extracted netlist. Magic writes 598 fingers
(the 582 of the schematic and 16 dummy fingers with every terminal on vss,
which LVS drops) and 406 fF of wiring capacitance.

`signoff run signoff/core.toml` judges the core alone. In the final CI run
it gave zero DRC errors, an LVS match (49 devices and 10 ports) and the
rows below, all of the extracted core or of its GDS.

| Row | Limit | Result |
|---|---|---|
| gate-port capacitance at 1.5 GHz, code 20, tt | 620.7 to 720.7 fF | 670.7 fF |
| MA centroid from M1's | at most 0.5 um | 0.000 um |
| MB centroid from M1's | at most 0.5 um | 0.000 um |
| largest distance from N+ outside a well to a substrate tie (LU.b) | at most 20 um | 7.5 um |
| least space beside Metal1 wider than 0.3 um, run above 1 um | at least 0.22 um | 0.35 um |
| least space beside Metal2 wider than 0.39 um, run above 1 um | at least 0.24 um | 0.40 um |
| least space beside Metal3 wider than 0.39 um, run above 1 um | at least 0.24 um | 1.69 um |
| least space beside Metal4 wider than 0.39 um, run above 1 um | at least 0.24 um | none within the 2 um search |

The geometry rows come from `measure/layout_rules.py`, which reads the
GDS, follows each gate finger through poly, contacts, metals and vias to
its labelled net, and fails unless the fingers it finds on `gate`,
`gate_a` and `gate_b` are those of the netlist simulated. No core has
metal wider than 10 um, so the 0.6 um rule for wide and long lines has
nothing to measure here. The kit's DRC deck checks LU.b only as "some part
of the area within 20 um"; the script measures every part.

### Input match on the extracted core

Extraction writes one device a finger with its drawn junction areas, and
signoff sets `pre_layout = 0` on each. The input match was checked on that
form before it was trusted. At tt and code 20 (`core_gate_cap`), the gate
port is 601.6 fF on the schematic, 630.2 fF with the core split into
fingers with `pre_layout = 0`, and 670.7 fF on the extracted core, of
which 34.3 fF is wiring. On the extracted core the S11 minimum lies at
1.512 GHz (`sparam`, tt) with S11 -28.1 dB at 1.5 GHz, inside the
1.45 to 1.55 GHz budget, so Lg and Ls stand as they were. Row `gate_cap`
holds the gate port within 50 fF of 670.7 fF, about 0.03 GHz of input
resonance, and row `input_resonance` of `signoff/narrowgm.toml` holds the
S11 minimum inside its budget at tt.

## Model

`model/narrowgm_lna.va` stands for the trimmed amplifier at one code,
supply and temperature, with the pins of the macro except that `sense`,
the sensor difference at the comparator input, takes the place of the
clocked `cmp`. `model/README.md` gives its equations and parameters. It is
continuous-time, so OpenVAF compiles it (`make model`) and ngspice loads it
with `pre_osdi`.

The `model` bench fits it at every corner from short runs of the blocks
through the netlist that signoff gives: operating points of the whole
circuit at eight codes (M1's current and gm, the mirror, the sensor
difference, step and Icmp), gate sweeps and admittances of the extracted
lna_core (gm3, temperature coefficients, Cgs, Cgd and the other core
capacitances, drain noise), and lna_passives alone as a five-port at the
corner's rppd and cmim. Nothing is read from a stored table, and a fit
that does not converge or a missing block result fails the bench. The same
bench then trims the transistors and compares S21 at 1.5 GHz at the
trimmed code, and finds IIP3 from two-tone transients of the model at
-40, -35 and -30 dBm, failing unless the third-order product rises
3 +- 0.3 dB per dB.

| Corner | Code, transistors / model | S21, model / transistors | NF, model / transistors | IIP3 (model) |
|---|---|---|---|---|
| tt | 21 / 21 | 14.38 / 14.22 dB | 1.70 / 1.84 dB | 0.83 dBm |
| ss_hot_rlow | 44 / 43 | 14.64 / 14.61 dB | 2.13 / 2.27 dB | 9.67 dBm |
| ss_cold_rlow | 33 / 34 | 14.37 / 14.27 dB | 1.37 / 1.47 dB | 8.48 dBm |
| ff_cold_rhigh | 9 / 10 | 13.51 / 13.58 dB | 1.41 / 1.53 dB | -2.53 dBm |
| ff_hot_rhigh | 17 / 17 | 14.04 / 13.96 dB | 2.15 / 2.31 dB | 2.60 dBm |

These are from the `model` bench of the CI run named under Results.

The model reads NF 0.10 to 0.16 dB low, because it has no induced gate
noise, and its S11 is 4 to 8 dB less deep than the transistors'. Neither is
a row. `make model-sweep` runs the bench at the five corners and the tt
fit alone from -40 to 125 C and 1.08 to 1.32 V, and writes
`records/model_sweep.md`. There the model's trimmed code moves from 16 to
26 and its trimmed S21 stays within 14.29 to 14.42 dB, against 13.57 to
14.82 dB with the code fixed at 20. Away from the fit's own temperature
the model moves only through its fitted coefficients, so this record is
narrower than the transistor spread of the `retrim_pairings` runs.

## Controller and flow

The `logic` bench runs sar_ctrl in d_cosim around the model, with its own
comparator (the sign of `sense`, taken at the end of the clock's high
phase). Over the 27 cases of 1.08, 1.2 and 1.32 V, -40, 27 and 125 C and
18, 20 and 22 uA, it checks that each search ends within 80 cycles on the
code at which the model's sense changes sign, found by a sweep of the
model in the same bench, that a low pulse on rst_n after a 60 C
temperature step ends on the new code, and that a comparator held high or
low ends on code 0 or 63. It also compiles and runs `rtl/tb_reset.sv` in
Icarus, which counts every X or Z bit of the outputs in reset, after the
release, after done and after a reset in mid-search. In the final CI run
it reported no failure and no unknown output, with searches of at most 59
cycles.

The `flow` bench runs the stock OpenROAD flow (`$FLOW_HOME`, platform
ihp-sg13g2) on sar_ctrl with `flow/config.mk` and `flow/sar_ctrl.sdc`: a
10 MHz clock, cmp valid 30 ns after the clock rises, and the release of
rst_n at every register within 10 ns. It then times the routed design
with its extracted parasitics in OpenSTA, one Liberty corner at a time
(1.08 V 125 C, then 1.32 V -40 C), with a derate of 0.95 early and 1.05
late. The block is 138 cells on a 100 um x 100 um die. `make flow` runs
the same into `build/flow`.

## Crossings

Outside CI, each block's short bench and `sparam` also run at every
pairing of the transistor extreme (ss, ff), the passive corner (rppd, rsil
and cmim together, bcs or wcs), the supply extreme (1.08, 1.32 V) and the
temperature extreme (-40, 125 C) that is not a locked corner, 14 in all.
iref goes with the transistors as in the locked corners (18 uA with ss,
22 uA with ff). The corners are in `records/crossings.toml`, and
`make -j6 crossings` writes the table `records/crossings.md` from runs of
`signoff sim records/crossings.toml sparam sensor_transfer dac_dnl
strongarm_offset --corner CORNER --samples 0` with the extracted core.

| Figure | Over the 14 crossings | Where |
|---|---|---|
| trimmed code | 9 to 44 | ff_cold_rhigh_hv, ss_hot_rlow_lv |
| S21 at 1.5 GHz, trimmed | 13.75 to 14.41 dB | ff_cold_rhigh_lv, ss_hot_rlow_hv |
| NF at 1.5 GHz | 1.47 to 2.35 dB | ff_cold_rlow_lv, ss_hot_rhigh_hv |
| S11 at 1.5 GHz | -32.7 to -20.2 dB | ss_cold_rhigh_lv, ss_hot_rlow_hv |
| Rollet K, least | 4.3 | ff_hot_rhigh_hv |
| replica and cascode VDS - Vdsat at code 63, least | 0.101 V | ff_hot_rlow_lv |
| sensor signal, least | 0.69 mV per LSB | ss_cold_rlow_hv |
| Icmp / Istep | 49.65 to 50.09 | ff_cold_rlow_hv, ss_cold_rhigh_lv |
| replica drain against the M1 drain, most | 44.4 mV | ff_hot_rhigh_hv |
| DAC DNL, most | 0.004 LSB | ss_hot_rlow_lv |
| sensor and comparator current, off, most | 0.923 uA | ff_hot_rhigh_hv, ff_hot_rlow_hv |

Every row of `signoff/narrowgm.toml` that these benches feed is met at
every crossing, and every code stays at least 9 codes from either end of
the DAC. The off current of the sensor and comparator is leakage, largest
at 125 C and 1.32 V with ff transistors; the comparator's share is read
with its clock held low, as logic_io holds it while sense_en is low
(`doc/failures.rst`). The same crossings on the schematic, before the core
was drawn, gave S21 from 14.12 to 14.55 dB.

A 30-sample mismatch run of the sensor at tt (`make sensor-mismatch`,
`records/sensor_mismatch.txt`) gives a sigma of 2.33% of the mean for M1's
gm at the code that the sensor picks on the extracted core, against the
2.5% budget, with the code from 19 to 26. With the earlier 50 mV step the
same run gave 2.87% (3.79% on the schematic, where each of the eight MA
and MB instances draws one channel length and the extraction gives every
finger its own); the MA against MB threshold draw over the step was about
2.4% of it. The step is now 66 mV, with Istep and Icmp grown together so
that the gm target stays put (`doc/failures.rst` lists the three
attempts). Through S21's dependence on gm (about gm^0.65) this sigma is
about 0.13 dB, inside the 0.3 dB mismatch budget.

## CPU time

Process CPU time of one run, as the bench reads it from the operating
system, over every corner and sample of the `.ci/run` named under Results,
each run on one thread with the other seven cores busy with runs of their
own:

| Run | Time | Budget |
|---|---|---|
| calibration (power-up transient 469 to 581 s, then the 64-code sweep) | 718 to 855 s | 4 CPU minutes, not met |
| sparam (six SAR trials, .sp and .noise) | 33 to 45 s | 2 CPU minutes |
| sparam_fixed | 4.6 to 9.6 s | |
| model (block runs, fits, transistor trim and the model) | 70 to 99 s | |
| logic (27 cases and the reset test) | 7.8 s | |
| flow (OpenROAD, two threads, and OpenSTA) | 77 s | |
| drift | 114 s | |
| retrim | 82 to 114 s | |
| sensor_transfer | 32 to 36 s | |

The extracted core has one device a finger, 598 in place of 49, which
makes every run three to four times slower than on the schematic, where a
calibration run took 169 s at tt, and device evaluation is 92% of a
calibration run. Trials that start their clock at 1 ns and read at
21.5 ns, a sweep that alters the code sources in place and a power-up that
releases reset at the end of the supply ramp cut the calibration run by
about a fifth. ngspice sets its truncation factor trtol to 1 for a circuit
with XSPICE devices; a power-up at 7 took 323 to 382 s in the CI run of
0f49052, but two of its ten mismatch samples stopped on "timestep too
small", so the power-up stays at 1 (`doc/failures.rst`). The calibration
budget is listed in `signoff/pending`. The whole `.ci/run` took 43
minutes on 8 cores, against the aim of 30.

## Set-up and use

On a fresh machine with the EDA tools and the PDK in place, two commands
do all the set-up. Each installs the Python packages of `requirements.txt`,
builds the controller's d_cosim library from `rtl/` with Verilator,
compiles the model with OpenVAF and draws the core into `build/layout/lna_core.gds` with KLayout's Python
(`$PYTHON_EXE`), which carries the kit's PCell library.

| Command | What it does |
|---|---|
| `make calibration` | the main job: the whole-circuit power-up, SAR search and 1.5 GHz tone at tt |
| `make test` | the measurement and controller tests (pytest) |

`make sparam CORNER=ss_hot_rlow` runs one small-signal bench at one
corner. The records outside CI are `make crossings`, `make
sensor-mismatch`, `make retrim-pairings` and `make model-sweep`. `make
flow` places and routes the controller into `build/flow`, `make
layout-picture` draws the core's picture again, and `python3
doc/curves.py` draws the datasheet's curves from the output of `signoff
run signoff/narrowgm.toml`. `.ci/run` installs what it uses, empties HOME, builds everything,
runs `make test` and then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, the machine's tested sign-off
tool. `signoff run signoff/narrowgm.toml` runs every bench at every locked
corner and sample on the extracted core and holds each figure to the
specification's limits. `signoff run signoff/core.toml` judges the drawn
core alone: DRC, LVS, extraction and its own rows. The last line of a run
is the verdict, and only SIGNOFF PASS is signed off. In the clean-clone
`.ci/run` of commit 48b4706 the verdict was SIGNOFF PASS for `core` and
SIGNOFF PASS for `narrowgm`, with every planted fault caught. Every part
of the specification is built. `signoff/pending` holds one project
budget still missed, the CPU time of a calibration run, with its best
figure; its three attempts are in `doc/failures.rst`.

The planted faults are patches in `tests/faults/`, each a slip a designer
could make, which signoff applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| `m1_source_on_ties` | the M1 source strap drawn from tie column to tie column, onto the ties | LVS of `signoff/core.toml` (src shorted to the substrate) |
| `icmp_sink_one_finger_short` | the Icmp sink drawn with 65 iref diode fingers instead of 66 | row `sensor_ratio` at every corner (Icmp / Istep 48.92 to 49.34) |
| `rl_half_length` | RL drawn with half its length, about 98 ohm | row `s21` at four corners (11.30 to 12.06 dB); the model's S21 falls with the transistors' (11.83 against 11.67 dB at tt, `signoff sim` of the patched copy before the sensor's step grew), because the model reads RL from lna_passives |
| `trial_bit_kept_on_cmp_high` | the controller keeps the trial bit when cmp is high | row `logic_failures` (76 failed checks in a run of the patched copy) |

In the CI run named under Results signoff caught all four: the three of
`signoff/narrowgm.toml` with the figures above, and `m1_source_on_ties` in
LVS of `signoff/core.toml`.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| sparam | command | SAR trim through the comparator, then .sp from 0.1 to 10 GHz and .noise from 1 to 2 GHz, with a Touchstone file and the noise figure curve |
| sparam_fixed | command | the same with the code fixed at 20, the typical trim |
| calibration | command | vdd ramp, reset release, SAR search by the controller in d_cosim, sensor off, 1.5 GHz tone, and a 64-code sweep of the same circuit |
| drift | command | trim, then `delvto` of 60 mV on the inner instances of M1, MA and MB found by their gate nets, trim again |
| retrim | command | trim at the corner, hold the code at the other supply and temperature extremes, trim again at the other temperature |
| dac_dnl | deck | DAC current at every code with its real load, DNL, INL, compliance and the major-carry transient |
| sensor_transfer | command | sensor operating point at the crossing and at code 63, step, Icmp, off current and vbias step, with M1, the replicas and their cascodes found by their nets in the netlist given |
| strongarm_offset | deck | comparator offset by binary search, decision time and clock-low current |
| core_gate_cap | deck, core.toml | gate-port capacitance of lna_core at 1.5 GHz, biased at code 20 |
| layout_rules | command, core.toml | centroids, substrate tie distance and wide-metal spacing measured on the GDS |
| model | command | block runs at the corner, the model's fit, the transistor trim, .sp and .noise of both, two-tone IIP3 of the model |
| logic | command, no corners | sar_ctrl in d_cosim around the model over 27 supply, temperature and iref cases, stuck comparators, and the Icarus reset test |
| flow | command, no corners | the stock OpenROAD flow on sar_ctrl, then OpenSTA at the slow and fast Liberty corners |
| retrim_pairings | command, records only | trims at each supply and temperature extreme pairing, held codes at the others |

A trim or sweep that ends on code 0 or 63 fails its bench. A trial that
ngspice stops on a time step too small is run once more with a 0.1 ns
step, and any other stop fails the bench. The calibration bench fails when
the supply current of the two clock periods before the tone differs by
more than 0.5%. The drift bench
fails unless M1's current at the fresh code falls by at least 0.9 times
gm after the shift x 60 mV and at most 1.1 times the fresh gm x 60 mV.
The noise figure is referred to a 290 K source at every corner (the bench source is a `portnum` port, whose
resistance ngspice keeps noiseless in `.noise`).

`measure/` reads ngspice's raw files and computes S-parameters (with
scikit-rf), the noise figure from `.noise`, Rollet K and mu, and the
transient figures. `tests/` holds its known-answer tests, with the inputs
written here in `tests/cases/`.

## Re-trim

A trim holds for the supply and temperature at which it was taken. A low
pulse on `rst_n` makes the controller search again. The search must be
repeated after the supply has moved by more than 0.1 V or the temperature
by more than 100 C since the last trim.

The rule rests on the `retrim_pairings` bench (`make retrim-pairings`,
`signoff sim records/crossings.toml retrim_pairings --corner CORNER`, run
on the schematic before the core was drawn). At each locked process corner
it trims at the four pairings of 1.08 or 1.32 V with -40 or 125 C and holds
each code. It then measures S21 at the other three pairings, at the rule's
limits (0.1 V, 100 C and both together, towards mid-range), and at a 0.1 V
step with the temperature at its other extreme. Its trims are scripted
searches through the comparator at each condition, not `rst_n` pulses in a
transient.

| Corner | Codes at 1.08 V -40 C, 1.08 V 125 C, 1.32 V -40 C, 1.32 V 125 C | Trimmed S21 | Held S21 within the rule | Held S21 beyond it |
|---|---|---|---|---|
| tt | 22, 28, 16, 20 | 14.31 to 14.50 dB | 13.90 to 15.17 dB | 13.15 to 15.65 dB |
| ss_hot_rlow | 33, 43, 25, 33 | 14.82 to 14.91 dB | 14.25 to 15.65 dB | 13.44 to 16.18 dB |
| ss_cold_rlow | 33, 43, 25, 33 | 14.42 to 14.55 dB | 13.86 to 15.27 dB | 13.06 to 15.79 dB |
| ff_cold_rhigh | 13, 16, 9, 11 | 13.71 to 14.00 dB | 13.49 to 14.52 dB | 12.76 to 14.96 dB |
| ff_hot_rhigh | 13, 16, 9, 11 | 14.12 to 14.36 dB | 13.87 to 14.89 dB | 13.14 to 15.35 dB |

A held code moves S21 by up to 0.38 dB for 0.1 V of supply and up to
0.46 dB for 100 C, most when cooling from 125 C, and by up to 0.77 dB for
both together. Against the typical 14.42 dB of that run, a held code
within the rule stays 0.93 dB below to 1.23 dB above, including the trim's
own spread of -0.71 to +0.49 dB over these pairings, which leaves 0.27 dB
of the 1.5 dB spread at ss_hot_rlow. Over the whole range a held code
leaves the spread (12.76 to 16.18 dB). Supply is the stronger variable,
about 3.5 dB/V, and the whole supply range alone leaves only 0.02 dB, so
the 0.1 V limit cannot widen. Without the temperature limit only 0.10 dB
would remain, so both limits stay.

The `retrim` bench of CI holds the trimmed code at the other temperature
and supply extremes at every locked corner, then trims again at the other
temperature (row `retrim_recovered`).

## Departures from the plan

- The replica loads are rsil in series with the PMOS enable switches, which
  sit on the supply side of the loads and carry about two thirds of the
  load resistance. In the drains they cost 0.11 V of headroom at
  ff_hot_rhigh.
- Istep is mirrored from a local PMOS reference fed by two copies of the
  iref diode, and the Icmp cascode gate is tied to vdd, so Icmp / Istep does
  not follow the DAC's PMOS line.
- Istep is 1.32 x iref and Icmp 66 x iref, so the step across Rstep is
  66 mV in place of 50 mV while Icmp / Istep stays 50 and the gm target
  (25 / Rstep) stays put. Over 50 mV the MA against MB threshold draw left
  the sensed gm's sigma at 2.87% against 2.5%.
- The comparator has two resistor-loaded preamps ahead of the StrongARM
  latch, whose clock is delayed by about 10 ns. A latch alone missed the
  offset budget about fivefold with the inputs near vdd.
- A 6 pF cmim on each comparator input holds the clock kick off the
  sensor nodes.
- In the drawn input rows the MA and MB units stand in pairs (MA MA MB MB
  on either side of M1) rather than alternating one by one, which halves
  the pieces of each replica net. The rows are mirror-symmetric, so the
  centroids still coincide.
- The search takes 59 clock cycles from the reset release, where the plan
  counted 58: two synchroniser edges, one edge out of idle, eight settle
  cycles and six trials of eight.

The datasheet is `doc/datasheet.rst`. The failures behind these changes are in `doc/failures.rst`, and the
review's findings with the runs that cover them in `doc/design_review.rst`.
