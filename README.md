# narrowgm

narrowgm is a self-calibrating 1.5 GHz low-noise amplifier for a GNSS
receiver in IHP SG13G2. It is a cascode common-source stage of
`sg13_lv_nmos` with inductive source degeneration, matched to 50 ohm at the
input and tapped capacitively into a 50 ohm load. At power-up a SAR loop sets
the bias DAC so that the transconductance of the input device, not its
current, lands on a target that rests on one `rppd` resistor. Two scaled
replicas of the input device, with gates 50 mV apart, carry a current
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
      Rstep centre tap: gate_a = vbias - 25 mV ─ MA + cascode ─ rsil RA, Icmp ─ node A
                        gate_b = vbias + 25 mV ─ MB + cascode ─ rsil RB ──────── node B
      strongarm: node A against node B while clk is high ─ cmp

 clk, rst_n ─ sar_ctrl (d_cosim) ─ logic_io ─ code[5:0], sense_en ; done
```

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice | M1 and M2 (8 repeats each), DAC output mirror Mb, replicas MA and MB (8 repeats each) with cascodes |
| lna_passives | circuits/lna_passives.spice | Cdc, Lg, Rbias, Ls, Ld, RL, tap C1 and C2, vcas feed and decoupling, vbias decoupling |
| inductor_q10 | circuits/inductor_q10.spice | lumped inductor with Q 10 at 1.5 GHz |
| dac6 | circuits/dac6.spice | 8-unit base and 6-bit binary PMOS current steering, unit iref/4 |
| gm_sensor | circuits/gm_sensor.spice | Rstep network with its local step reference, source and sink, rsil loads with supply-side enable switches, cascoded Icmp sink, comparator input filter |
| strongarm | circuits/strongarm.spice | two resistor-loaded preamps, StrongARM latch on a delayed clock, SR latch and output driver |
| bias_ref | circuits/bias_ref.spice | iref diode, whose gate line also feeds gm_sensor, and the PMOS gate line for dac6 |
| logic_io | circuits/logic_io.spice | sg13g2_stdcell buffers between the controller and the analog blocks |
| narrowgm | circuits/narrowgm.spice | top level, wiring only |
| sar_ctrl | rtl/sar_ctrl.sv | SAR controller, run in ngspice through d_cosim |

## Results

Every figure below is from the schematic (transistors, estimated wire
loads, no extraction), made by `signoff run signoff/narrowgm.toml` in
the final `.ci/run` on a clean clone on 2026-12-24. The corners are the locked ones
(tt, ss_hot_rlow, ss_cold_rlow, ff_cold_rhigh, ff_hot_rhigh) and the
mismatch run is 10 fixed-seed samples at tt.

| Row | Limit | tt | Worst corner | Mismatch run |
|---|---|---|---|---|
| S21 at 1.5 GHz, trimmed | at least 12 dB | 14.40 dB | 13.83 dB (ff_cold_rhigh) | 14.33 to 14.94 dB |
| S21 below typical, corners and mismatch | at most 1.5 dB | | 0.58 dB | |
| S21 above typical, corners and mismatch | at most 1.5 dB | | 0.54 dB | |
| S21 spread with the code fixed at 20 (uncalibrated) | printed | | 1.56 dB (ss_hot_rlow at 12.84 dB, ff_cold_rhigh at 15.42 dB) | 14.19 to 14.52 dB |
| NF at 1.5 GHz, 290 K source | at most 4.0 dB | 1.84 dB | 2.31 dB (ff_hot_rhigh) | |
| S11 at 1.5 GHz | at most -7 dB | -14.9 dB | -13.6 dB (ss_hot_rlow) | |
| Rollet K, 0.1 to 10 GHz | above 1 | 6.4 | 5.0 (ff_hot_rhigh) | |
| calibration cycles, reset release to done | at most 80 | 60 | 60 | 60 |
| code against the exhaustive sweep | at most 1 LSB | 0 | 0 | 0 |
| 1.5 GHz tone gain after calibration | at least 12 dB | 14.37 dB | 13.81 dB (ff_cold_rhigh) | |
| power after calibration | at most 10 mW | 4.91 mW | | |
| S21 change after a 60 mV threshold shift, re-trimmed (stretch) | at most 1 dB | 0.07 dB (3.52 dB lost on the fixed code) | | |
| Verilog-A model agreement, IIP3, controller bench, reset test, flow | | not built yet | | |

The trimmed code is 20 at tt, 43 at ss_hot_rlow, 33 at ss_cold_rlow, 9 at
ff_cold_rhigh and 16 at ff_hot_rhigh, so every corner is at least 4 codes
from either end of the DAC. The drift case trims to code 52. The SAR code
equals the exhaustive sweep's code at every corner and sample.

### Block benches

The same run gives the block rows of the project's own budgets.

| Block row | Budget | Result (worst corner) |
|---|---|---|
| DAC DNL, corners / mismatch | at most 0.5 LSB | 0.004 LSB (ss_cold_rlow) / 0.108 LSB |
| DAC unit VDS - Vdsat at code 63 | above 0 | 0.151 V (ss_hot_rlow) |
| replica and cascode VDS - Vdsat at code 63 | above 0 | 0.090 V (ff_hot_rhigh) |
| sensor signal at the crossing | at least 0.4 mV per LSB | 0.55 mV (ss_cold_rlow) |
| Icmp / Istep | 49.5 to 50.5 | 49.68 (ff_cold_rhigh) to 50.12 (ss_cold_rlow) |
| replica drain against the M1 drain | at most 50 mV | 35 mV (ff_hot_rhigh) |
| vbias step at sensor power-down | at most 0.5 mV | 0.135 mV (ff_hot_rhigh) |
| sensor current, sense_en low | at most 1 uA with the comparator | 0.709 uA (ff_hot_rhigh) |
| comparator current, clock low | | 0.293 uA (ff_hot_rhigh) |
| sensor and comparator together | at most 1 uA | 1.0017 uA (ff_hot_rhigh), not met |
| comparator offset sigma, inputs at vdd - 0.1 V / vdd - 0.3 V | at most 1 mV | 0.465 mV / 0.465 mV (10 samples) |

The sensor bench (`sensor_transfer`) printed the following at the
crossing of node A and node B in that run. The crossing is the first code
at which node A is above node B, one above the code that the search keeps.

| Figure | ss_hot_rlow | ff_hot_rhigh | ss_cold_rlow | tt | ff_cold_rhigh |
|---|---|---|---|---|---|
| crossing code | 44 | 17 | 34 | 21 | 10 |
| node A / node B (V) | 0.9283 / 0.9278 | 0.9675 / 0.9673 | 0.9973 / 0.9969 | 1.1142 / 1.1140 | 1.2618 / 1.2609 |
| VDS - Vdsat of MA / MB (V) | 0.291 / 0.242 | 0.426 / 0.358 | 0.299 / 0.244 | 0.475 / 0.412 | 0.647 / 0.568 |
| VDS - Vdsat of the MA / MB cascodes (V) | 0.268 / 0.286 | 0.176 / 0.206 | 0.439 / 0.454 | 0.341 / 0.365 | 0.364 / 0.391 |
| least VDS - Vdsat at code 63 (V) | 0.200 | 0.090 | 0.183 | 0.294 | 0.306 |
| replica drain offset from M1's drain (mV) | 28.8 | 35.2 | 22.6 | 28.4 | 31.9 |
| Istep (uA) / Icmp / Istep | 17.68 / 50.10 | 21.97 / 50.02 | 17.52 / 50.12 | 20.14 / 49.94 | 22.83 / 49.68 |
| gate step (mV) | 41.0 | 62.0 | 39.6 | 50.9 | 62.8 |
| signal (mV per LSB) | 0.65 | 1.30 | 0.55 | 0.87 | 1.15 |

The step follows the rppd corner, temperature and iref, as it must, since
the target is gm = k / R_step.

The comparator bench (`strongarm_offset`) found a nominal offset of 4 uV,
the resolution of its search, at every corner. A 0.2 mV input is decided
10.8 to 13.9 ns after the clock rises, of which 10 ns is the deliberate
delay of the latch clock, inside the 50 ns high phase.

## CPU time

ngspice's own elapsed time for one run at tt in the final `.ci/run`, on one
thread, with the other seven cores busy with runs of their own:

| Run | Time | Budget |
|---|---|---|
| calibration (power-up transient 107 s, 64-code sweep 88 s) | 194 s | 4 CPU minutes |
| sparam (six SAR trials, .sp and .noise) | 9.7 s | 2 CPU minutes |

The process CPU time that the bench takes from the operating system agrees
within 1 s. Over every corner and sample of that run the calibration took
182 to 218 s and the sparam runs 8.5 to 10.6 s. The margin on the
calibration budget is thin: the CI run before it, on the same circuit,
took 212 to 251 s, above 240 s at ss_cold_rlow (251 s) and ff_cold_rhigh
(249 s). The signoff part of `.ci/run` took 13 minutes on 8 cores.

## Set-up and use

On a fresh machine with the EDA tools and the PDK in place, two commands
do all the set-up. Each installs the Python packages of `requirements.txt`
and builds the controller's d_cosim library from `rtl/` with Verilator.

| Command | What it does |
|---|---|
| `make calibration` | the main job: the whole-circuit power-up, SAR search and 1.5 GHz tone at tt |
| `make test` | the measurement and controller tests (pytest) |

`make sparam CORNER=ss_hot_rlow` runs one small-signal bench at one
corner. `.ci/run` installs what it uses, empties HOME, builds everything,
runs `make test` and then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, the machine's tested sign-off
tool. `signoff run signoff/narrowgm.toml` runs every bench at every locked
corner and sample and holds each figure to the specification's limits. Its
last line is the verdict, and only SIGNOFF PASS is signed off. The verdict
today is SIGNOFF OPEN. Every item that fails is listed in
`signoff/pending` with its reason, together with each part that is not
built yet: the Verilog-A model, the controller bench and reset test, the
OpenROAD flow, the drawn core and the planted faults.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| sparam | command | SAR trim through the comparator, then .sp from 0.1 to 10 GHz and .noise at 1.5 GHz, with a Touchstone file |
| sparam_fixed | command | the same with the code fixed at 20, the typical trim |
| calibration | command | vdd ramp, reset release, SAR search by the controller in d_cosim, sensor off, 1.5 GHz tone, and a 64-code sweep of the same circuit |
| drift | command | trim, then `delvto` of 60 mV on the inner instances of M1, MA and MB found by their gate nets, trim again |
| retrim | command | trim at the corner, hold the code at the other supply and temperature extremes, trim again at the other temperature |
| dac_dnl | deck | DAC current at every code with its real load, DNL, INL, compliance and the major-carry transient |
| sensor_transfer | deck | sensor operating point at the crossing and at code 63, step, Icmp, off current and vbias step |
| strongarm_offset | deck | comparator offset by binary search, decision time and clock-low current |

A trim or sweep that ends on code 0 or 63 fails its bench. The drift bench
fails unless M1's current at the fresh code falls by at least 0.9 times
gm after the shift x 60 mV and at most 1.1 times the fresh gm x 60 mV. The noise figure is referred to a
290 K source at every corner (the bench source is a `portnum` port, whose
resistance ngspice keeps noiseless in `.noise`).

`measure/` reads ngspice's raw files and computes S-parameters (with
scikit-rf), the noise figure from `.noise`, Rollet K and mu, and the
transient figures. `tests/` holds its known-answer tests, with the inputs
written here in `tests/cases/`.

## Re-trim

A trim holds for the temperature and supply at which it was taken. With
the code held, the `retrim` bench moved S21 by -0.60 to +0.63 dB across
the whole temperature range and by -0.92 to +0.76 dB across the supply
range, at the locked corners in the run above. A low pulse on `rst_n`
starts a new search, and a second trim at the other temperature extreme
came within 0.17 dB of the first. The search must be repeated after the
supply has moved by more than 0.1 V or the temperature by more than 100 C
since the last trim. Taking the change as linear between the extremes, either
limit costs a held code about 0.4 dB, which fits inside the 1.5 dB spread
beside the 0.58 dB that the trim itself leaves. The rule rests on the
locked corners only, and is listed as open in `signoff/pending`.

## Departures from the plan

- The replica loads are rsil in series with the PMOS enable switches, which
  sit on the supply side of the loads and carry about two thirds of the
  load resistance. In the drains they cost 0.11 V of headroom at
  ff_hot_rhigh.
- Istep is mirrored from a local PMOS reference fed by two copies of the
  iref diode, and the Icmp cascode gate is tied to vdd, so Icmp / Istep does
  not follow the DAC's PMOS line.
- The comparator has two resistor-loaded preamps ahead of the StrongARM
  latch, whose clock is delayed by about 10 ns. A latch alone missed the
  offset budget about fivefold with the inputs near vdd.
- A 6 pF cmim on each comparator input holds the clock kick off the
  sensor nodes.

The failures behind these changes are in `doc/failures.rst`, and the
review's findings with the runs that cover them in `doc/design_review.rst`.
