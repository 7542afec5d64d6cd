# narrowgm

narrowgm is a self-calibrating 1.5 GHz low-noise amplifier for a GNSS
receiver in IHP SG13G2. It is a cascode common-source stage of
`sg13_lv_nmos` with inductive source degeneration, matched to 50 ohm at the
input and tapped capacitively into a 50 ohm load. At power-up a SAR loop sets
the bias DAC so that the transconductance of the input device, not its
current, lands on a target that rests on one `rppd` resistor. Two scaled
replicas of the input device, with gates 66 mV apart, carry a current
difference that a StrongARM comparator weighs against a mirrored reference
current. The search runs twice, the second time with the sensor chopped
(the step reversed and the reference current drawn from the other node),
and the held code is the mean of the two pass codes, so the replicas', the
loads' and the comparator's offsets cancel. Once the code is held, the
sensor and comparator are powered down.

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
      Rstep centre tap: gate_a = vbias -+ 33 mV ─ MA + cascode ─ rsil RA ─ node A
                        gate_b = vbias +- 33 mV ─ MB + cascode ─ rsil RB ─ node B
      Istep steered by chop (into gate_b, then gate_a); Icmp drawn from node A, then node B
      strongarm (own tail diode from the pmos line, latch clocked by the strobe): A against B ─ cmp

 clk, rst_n ─ sar_ctrl (d_cosim) ─ logic_io ─ code[5:0], sense_en, chop, strobe ; done
```

| Block | File | Contents |
|---|---|---|
| lna_core | circuits/lna_core.spice, layout/lna_core.py | M1 (20 units of 8 fingers) and its cascode M2 (5 um fingers), DAC output mirror Mb, replicas MA and MB (8 units each, interleaved among the M1 units) with their cascodes; drawn and extracted |
| lna_passives | circuits/lna_passives.spice | Cdc, Lg, Rbias, Ls, Ld, RL, tap C1 and C2, vcas feed and decoupling, vbias decoupling |
| inductor_q10 | circuits/inductor_q10.spice | lumped inductor with Q 10 at 1.5 GHz |
| dac6 | circuits/dac6.spice | 8-unit base and 6-bit binary PMOS current steering, unit iref/4 |
| gm_sensor | circuits/gm_sensor.spice | Rstep network with its local step reference, Istep source and sink steered by chop, rsil loads with supply-side enable switches, cascoded Icmp sink steered to node A or node B, a charge balance on the iref line, comparator input filter |
| strongarm | circuits/strongarm.spice | three preamps with PMOS triode loads, on through the search, whose tails mirror a diode of the comparator's own fed from the PMOS line; a StrongARM latch clocked only in the decision cycles, SR latch and output driver; 87 fingers |
| bias_ref | circuits/bias_ref.spice | iref diode, whose gate line also feeds gm_sensor, and the PMOS gate line for dac6 and the comparator's bias |
| logic_io | circuits/logic_io.spice | sg13g2_stdcell buffers between the controller and the analog blocks, and the latch-based gate (sg13g2_lgcp_1) that passes the clock to the comparator only while the strobe is high |
| narrowgm | circuits/narrowgm.spice | top level, wiring only |
| sar_ctrl | rtl/sar_ctrl.sv, flow/ | SAR controller of two chopped passes, run in ngspice through d_cosim, placed and routed on sg13g2_stdcell |
| narrowgm_lna | model/narrowgm_lna.va | Verilog-A model of the trimmed amplifier and its sensor, compiled by OpenVAF |

## Results

The figures below were made by `signoff run signoff/narrowgm.toml` in the
`.ci/run` of commit ad2db23 on a clean clone on 2026-12-25, whose
circuits, benches and core are those of this release. In every run
lna_core is the netlist that Magic extracted from the drawn core
(capacitance only, one device a finger), and the other blocks are
schematics with estimated wire loads. signoff labels these rows "met on
the schematic" because of those other blocks. The corners are the locked
ones (tt, ss_hot_rlow, ss_cold_rlow, ff_cold_rhigh, ff_hot_rhigh), and the
mismatch run is 10 fixed-seed samples at tt.

| Row | Limit | tt | Worst corner | Mismatch run |
|---|---|---|---|---|
| S21 at 1.5 GHz, trimmed | at least 12 dB | 14.10 dB | 13.63 dB (ff_cold_rhigh) | 14.13 to 14.26 dB |
| S21 below typical, corners and mismatch | at most 1.5 dB | | 0.48 dB | |
| S21 above typical, corners and mismatch | at most 1.5 dB | | 0.40 dB | |
| S21 spread with the code fixed at 20 (uncalibrated) | printed | | 1.69 dB (ss_hot_rlow at 12.41 dB, ff_cold_rhigh at 15.30 dB) | 13.90 to 14.29 dB |
| NF at 1.5 GHz, 290 K source | at most 4.0 dB | 1.81 dB | 2.28 dB (ff_hot_rhigh) | |
| S11 at 1.5 GHz | at most -7 dB | -29.4 dB | -23.4 dB (ss_hot_rlow) | |
| S11 minimum (project row at tt) | 1.45 to 1.55 GHz | 1.515 GHz | | |
| Rollet K, 0.1 to 10 GHz | above 1 | 5.3 | 4.3 (ff_hot_rhigh) | |
| each pass code of the trim (project rows) | 1 to 62 | 20, 20 | 9 to 43 | 17 to 24 |
| calibration cycles, reset release to done | at most 80 | 61 | 61 | 61 |
| code against the chopped static sweep | at most 1 LSB | 0 | 0 | 0 or 1 |
| first decision of each pass against the static sweep (project row) | at most 0.1 LSB | 0.008 LSB | 0.052 LSB (ff_hot_rhigh) | at most 0.009 LSB |
| 1.5 GHz tone gain after calibration | at least 12 dB | 14.05 dB | 13.59 dB (ff_cold_rhigh) | |
| power after calibration | at most 10 mW | 5.16 mW | | |
| S21 change after a 60 mV threshold shift, re-trimmed (stretch) | at most 1 dB | 0.08 dB (3.61 dB lost on the fixed code) | | |
| S21, model against transistors at the trimmed code (model) | at most 0.5 dB | 0.16 dB | 0.16 dB (tt); 0.05 to 0.10 dB elsewhere | |
| IIP3 from the model (stretch) | at least -10 dBm | 0.81 dBm | -2.28 dBm (ff_cold_rhigh) | |
| controller bench around the model, failed checks | 0 | 0 | | |
| unknown controller outputs in the Icarus reset test | 0 | 0 | | |
| route violations of sar_ctrl | 0 | 0 | | |
| worst setup or hold slack of sar_ctrl, 5% derate, slow / fast Liberty | at least 0 ns | | 0.54 ns / 0.19 ns (hold) | |

The model rows come from the Verilog-A model, fitted at each corner by the
`model` bench (below), and the controller and flow rows from the `logic`
and `flow` benches, all in the same run.

The trimmed code is 20 at tt, 43 at ss_hot_rlow, 33 at ss_cold_rlow, 9 at
ff_cold_rhigh and 16 at ff_hot_rhigh, and 19 to 23 over the mismatch
samples. Without mismatch both passes end on the same code. Over the
samples the two pass codes lie up to 4 codes apart at tt, because each
carries the replicas', the loads' and the comparator's offsets with
opposite signs, and their mean lands within 1 LSB of the chopped static
sweep, which combines the two phases' crossings by the same rounding. The
drift case trims to code 52. The supply current of the two clock periods
before the tone, 0.6 us after done, differs by at most 0.12%, against the
bench's 0.5% limit.

### Block benches

The same run gives the block rows of the project's own budgets. Every
sensor row holds in both phases, with the same figures to the digits shown
at every corner, since without mismatch the two phases are mirror images.

| Block row | Budget | Result (worst corner) |
|---|---|---|
| DAC DNL, corners / mismatch | at most 0.5 LSB | 0.004 LSB (ss_cold_rlow) / 0.108 LSB |
| DAC unit VDS - Vdsat at code 63 | above 0 | 0.151 V (ss_hot_rlow) |
| replica and cascode VDS - Vdsat at code 63, each phase | above 0 | 0.057 V (ff_hot_rhigh) |
| Istep source, Istep sink, Icmp cascode and mirror VDS - Vdsat at the crossing, each phase | above 0 | 0.021 V (ff_hot_rhigh) |
| sensor signal at the crossing, each phase | at least 0.4 mV per LSB | 0.73 mV (ss_cold_rlow) |
| Icmp / Istep, each phase | 49.5 to 50.5 | 49.69 (ff_cold_rhigh) to 50.12 (ss_cold_rlow) |
| replica drain against the M1 drain, each phase | at most 50 mV | 43.3 mV (ff_hot_rhigh) |
| vbias step at sensor power-down, each phase | at most 0.5 mV | 0.060 mV (ff_hot_rhigh) |
| sensor current, sense_en low | at most 1 uA with the comparator | 0.819 uA (ff_hot_rhigh) |
| comparator current, clock held low, sense_enb high | | 0.111 uA (ff_hot_rhigh) |
| sensor and comparator together | at most 1 uA | 0.930 uA (ff_hot_rhigh) |
| comparator trip sigma in each phase, inputs at vdd - 0.065 V and vdd - 0.165 V | at most 1 mV | 0.44 mV over 10 samples at tt; 0.32 to 0.43 mV over 50 samples at every corner in `records/comparator_offset.txt` |
| offset that reaches the code, half the difference of the two phases' trips, sigma of 10 samples at each corner, both common modes | 0.45 mV at tt and the ff corners, 0.34 mV at ss_hot_rlow, 0.29 mV at ss_cold_rlow | at most 0.00085 mV |
| comparator decision at 10 uV | at most 45 ns | 1.62 ns (ss_hot_rlow) |

The offset limits are 0.4 LSB of the sensor signal at each corner (0.72,
0.85 and 1.13 mV a code at ss_cold_rlow, ss_hot_rlow and tt). They judge
the offset that reaches the code, the mean of the comparator's trips in
the two phases taken with the signal's sign, with the source conditions
that the sensor gives in each (the Icmp branch's switch on one input, then
on the other) and the search's trial pattern (one strobed decision every
400 ns, each after one of the other sign). The raw trip in each phase must
stay under 1 mV so that each pass code stays inside the DAC. The inputs
are held at the two ends of the common-mode range that the sensor gives
over the corners, 0.065 V below vdd at ff_cold_rhigh to 0.165 V below it
at ss_hot_rlow.

A capacitance-only extraction changes no DC current, so the sensor's
operating point on the extracted core equals the schematic's. At the
crossing of node A and node B (`sensor_transfer`, the first code at which
gm reads above target; the search keeps the code below it at every
corner) it reads, with chop low:

| Figure | ss_hot_rlow | ff_hot_rhigh | ss_cold_rlow | tt | ff_cold_rhigh |
|---|---|---|---|---|---|
| crossing code, each phase | 44 | 17 | 34 | 21 | 10 |
| node A / node B (V) | 0.9167 / 0.9161 | 0.9556 / 0.9553 | 0.9897 / 0.9893 | 1.1055 / 1.1053 | 1.2544 / 1.2531 |
| VDS - Vdsat of MA / MB (V) | 0.312 / 0.248 | 0.447 / 0.359 | 0.320 / 0.250 | 0.496 / 0.416 | 0.671 / 0.568 |
| VDS - Vdsat of the MA / MB cascodes (V) | 0.241 / 0.264 | 0.148 / 0.187 | 0.416 / 0.435 | 0.316 / 0.347 | 0.339 / 0.375 |
| least VDS - Vdsat at code 63 (V) | 0.206 | 0.057 | 0.189 | 0.268 | 0.279 |
| replica drain offset from M1's drain (mV) | 34.3 | 43.3 | 27.7 | 35.1 | 40.1 |
| Istep (uA) / Icmp / Istep | 23.33 / 50.08 | 28.96 / 50.00 | 23.11 / 50.12 | 26.57 / 49.94 | 30.12 / 49.69 |
| gate step (mV) | 53.5 | 81.0 | 51.6 | 66.4 | 81.9 |
| signal (mV per LSB) | 0.86 | 1.72 | 0.73 | 1.14 | 1.51 |
| node A less node B settled after chop steps (ns, to 0.1 LSB) | 5.6 | 5.5 | 3.9 | 4.4 | 4.2 |

With chop high the figures of MA and MB, and of node A and node B, trade
places. The step follows the rppd corner, temperature and iref, as it
must, since the target is gm = k / R_step. The chop's own step settles
within 6 ns at the crossing code, well inside the four cycles that the
controller waits, which also cover the return of the code to 32.

The comparator bench (`strongarm_offset`) found each phase's trip at
every corner within 2 uV of zero without mismatch, and a 10 uV input
decided 0.6 to 1.6 ns after the clock rises, inside the 50 ns high phase.
The preamps draw 2 iref a stage through tails that mirror a diode of the
comparator's own, and the kick of a decision on the PMOS line that also
biases the DAC is under 1 uV.

## Drawn core

lna_core is drawn by `layout/lna_core.py` from the kit's `SG13_dev` nmos
and ptap1 PCells, with its straps and vias placed by explicit coordinates.
`make layout` writes `build/layout/lna_core.gds`, which is never
committed. The core is 105.1 um x 29.1 um.

![lna_core as drawn](doc/lna_core_layout.png)

The picture is made by `make layout-picture` (`layout/picture.py`).

| Part | As drawn |
|---|---|
| input array | two mirrored rows of units of 8 fingers of 2.5 um x 0.13 um, each row: dummy, A B M M M spare M M B M A M B A A B M M, dummy (M is an M1 unit, A and B are MA and MB units); every unit has a unit or a dummy on either side |
| spare unit | an 8-finger unit with gate, source and drain on vss, which makes 19 slots a row so that the second moments of MA and MB can match M1's |
| cascode array | M2, MAC and MBC units of 4 fingers of 5 um, each over or under its input unit, so d1, da and db are short straps |
| Mb | at the left end beside the first MA unit, off the RF path |
| gate nets | three Metal2 buses between the rows (gate 0.8 um wide in the middle, gate_a and gate_b 0.3 um wide, 0.8 um either side); each M1 unit reaches its bus through two Metal1 straps |
| M1 source | its own Metal2 bus in each half, joined across the halves on Metal3 in every M1 column, never on the ring |
| drains and inner nets | Metal2 buses in each half; the drains are joined across the halves in every column, d1, da, db and vcas once or twice in gaps between units |
| ties | a ptap1 ring around the arrays, with no tie column inside a row |

The inner nets d1, da and db are labelled in the top cell, so the benches
probe them by name in the extracted netlist. Magic writes 470 fingers
(the 438 of the schematic and 32 dummy fingers with every terminal on
vss, 16 in the spare units and 16 at the row ends, which LVS drops) and
563.9 fF of wiring capacitance. The gate resistance of M1 is about
1.6 ohm by hand estimate, against 2 ohm.

`signoff run signoff/core.toml` judges the core alone. In the `.ci/run`
named under Results it gave zero DRC errors, an LVS match (73 devices and
10 ports) and the rows below, all of the extracted core or of its GDS.

| Row | Limit | Result |
|---|---|---|
| gate-port capacitance at 1.5 GHz, code 20, tt | 649.9 to 749.9 fF | 699.9 fF |
| MA centroid from M1's | at most 0.5 um | 0.249 um |
| MB centroid from M1's | at most 0.5 um | 0.249 um |
| second moment of MA's gate area about M1's centroid, against M1's | within 1% | 0.224% |
| second moment of MB's gate area about M1's centroid, against M1's | within 1% | 0.224% |
| largest distance from N+ outside a well to a substrate tie (LU.b) | at most 20 um | 11.7 um |
| least space beside Metal1 wider than 0.3 um, run above 1 um | at least 0.22 um | 0.35 um |
| least space beside Metal2 wider than 0.39 um, run above 1 um | at least 0.24 um | 0.30 um |
| least space beside Metal3 wider than 0.39 um, run above 1 um | at least 0.24 um | 0.60 um |
| least space beside Metal4 wider than 0.39 um, run above 1 um | at least 0.24 um | no Metal4 is drawn (reads the 2 um search) |

The geometry rows come from `measure/layout_rules.py`, which reads the
GDS, follows each gate finger through poly, contacts, metals and vias to
its labelled net, and fails unless the fingers it finds on `gate`,
`gate_a` and `gate_b` are those of the netlist simulated. The second
moment is the mean squared distance of a net's gate area from M1's
gate-area centroid, each gate rectangle's own moment included. No core has
metal wider than 10 um, so the 0.6 um rule for wide and long lines has
nothing to measure here. The kit's DRC deck checks LU.b only as "some part
of the area within 20 um"; the script measures every part.

### Input match on the extracted core

Extraction writes one device a finger with its drawn junction areas, and
signoff sets `pre_layout = 0` on each. The first extraction of the
re-arranged core gave 739.8 fF at the gate port, and the gate wiring was
thinned to 699.9 fF (`core_gate_cap`, tt, code 20), of which about 53 fF is
wiring. With Lg at 16.5 nH the S11 minimum then lay at 1.487 GHz, so Lg is
now 16.0 nH, which puts it at 1.515 GHz with S11 -29.4 dB at 1.5 GHz
(`sparam`, tt). Row `gate_cap` holds the gate port within 50 fF of
699.9 fF, about 0.03 GHz of input resonance, and row `input_resonance` of
`signoff/narrowgm.toml` holds the S11 minimum inside 1.45 to 1.55 GHz at
tt. The 601.6 fF of the schematic and 630.2 fF of the finger-form
schematic, measured before the re-arrangement, were not measured again.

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
| tt | 20 / 20 | 14.26 / 14.10 dB | 1.67 / 1.81 dB | 0.81 dBm |
| ss_hot_rlow | 43 / 42 | 14.55 / 14.50 dB | 2.09 / 2.23 dB | 10.04 dBm |
| ss_cold_rlow | 33 / 33 | 14.44 / 14.33 dB | 1.34 / 1.43 dB | 7.54 dBm |
| ff_cold_rhigh | 9 / 9 | 13.56 / 13.63 dB | 1.38 / 1.49 dB | -2.28 dBm |
| ff_hot_rhigh | 16 / 17 | 13.84 / 13.76 dB | 2.12 / 2.28 dB | 2.60 dBm |

These are from the `model` bench of the CI run named under Results.

The model reads NF 0.10 to 0.17 dB low, because it has no induced gate
noise, and its S11 is 4 to 8 dB less deep than the transistors'. Neither is
a row. `make model-sweep` runs the bench at the five corners and the tt
fit alone from -40 to 125 C and 1.08 to 1.32 V, and writes
`records/model_sweep.md`. There the model's trimmed code moves from 16 to
26 and its trimmed S21 stays within 14.29 to 14.42 dB, against 13.57 to
14.82 dB with the code fixed at 20. That record was made on the core
before the re-arrangement and was not made again. Away from the fit's own temperature
the model moves only through its fitted coefficients, so this record is
narrower than the transistor spread of the `retrim_pairings` runs.

## Controller and flow

sar_ctrl searches twice. After the reset release has passed two
synchroniser flops it raises sense_en and waits six cycles for the bias to
settle from the supply ramp. Pass 1 then tries each bit from the MSB down
with chop low, four cycles a trial, and keeps the bit when cmp reads low.
chop then rises, the code returns to 32 and four cycles pass while the
sensor's step reverses. Pass 2 tries the bits again and keeps a bit when
cmp reads high, since chop has reversed the sensor's signal. The held code
is the mean of the two pass codes, rounded half up, and done rises with
sense_en and chop falling on the 61st rising edge after the release.

| Edge after the release | Action |
|---|---|
| 1, 2 | release synchroniser |
| 3 | sense_en rises, six settle cycles |
| 9 | pass 1, first trial at code 32 |
| 11 to 12 | strobe high, latched by logic_io while clk is low |
| 13 | first deciding edge: cmp sampled, next trial set |
| 33 | last decision of pass 1, chop rises, code 32, four cycles of chop settle |
| 37 to 61 | pass 2, deciding edges 41 to 61 |
| 61 | held code = (pass 1 + pass 2 + 1) / 2, done rises, sense_en and chop fall |

The comparator is clocked only in the decision cycle of each trial: strobe
is high in the cycle before it, logic_io's sg13g2_lgcp_1 latches it while
clk is low, and the comparator's clock is clk and the latched strobe. The
counts are parameters of the RTL (SETTLE_CYCLES, CHOP_SETTLE_CYCLES and
HOLD_CYCLES). Each pass code must lie inside the DAC, so a trim whose pass
code ends on 0 or 63 fails its bench.

The `logic` bench runs sar_ctrl in d_cosim around the model, with its own
comparator: the sign of `sense`, reversed while chop is high, taken at the
end of a clock high phase only when the strobe was latched, as logic_io
does. Over the 27 cases of 1.08, 1.2 and 1.32 V, -40, 27 and 125 C and 18,
20 and 22 uA, each with a comparator offset of 3 LSB and a sensor mismatch
of 3.5 LSB of either sign in turn, it checks that each search ends within
64 cycles with a held code within 1 LSB of the code at which the model's
own sense changes sign (found by a sweep of the model in the same bench),
that every trial follows from the decisions before it, that the held code
is the rounded mean of the pass codes, that the strobe is asserted twelve
times a search, that a low pulse on rst_n after a 60 C temperature step
ends on the new code, and that a comparator held high or low ends on
code 32 (pass codes 0 and 63). It also compiles and runs
`rtl/tb_reset.sv` in Icarus, which counts every X or Z bit of the outputs,
chop and strobe included, in reset, after the release, after done and
after a reset in mid-search.

The settle counts rest on the `calibration` bench, which reads node A less
node B at the instant the comparator's latch fires in every trial of the
power-up and compares it with the static sweep at the same code and phase.
The first decision of each pass is held to 0.1 LSB by row
`cal_first_decision`, and the largest error of any decision is printed as
`decision_error_max_lsb`.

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
| trimmed code | 9 to 43 | ff_cold_rhigh_hv, ss_hot_rlow_lv |
| S21 at 1.5 GHz, trimmed | 13.72 to 14.37 dB | ff_cold_rhigh_lv, ss_hot_rlow_lv and _hv |
| NF at 1.5 GHz | 1.44 to 2.30 dB | ff_cold_rlow_lv, ss_hot_rhigh_hv |
| S11 at 1.5 GHz | -39.8 to -20.8 dB | ff_cold_rhigh_hv, ss_hot_rlow_hv |
| Rollet K, least | 4.1 | ff_hot_rhigh_hv |
| replica and cascode VDS - Vdsat at code 63, least | 0.087 V | ff_hot_rlow_lv |
| sensor signal, least | 0.69 mV per LSB | ss_cold_rlow_hv |
| Icmp / Istep | 49.68 to 50.12 | ff_cold_rlow_hv, ss_cold_rhigh_lv |
| replica drain against the M1 drain, most | 43.9 mV | ff_hot_rhigh_hv |
| comparator decision at 10 uV, slowest | 1.62 ns | ss_hot_rhigh_lv |
| DAC DNL, most | 0.004 LSB | ss_cold_rhigh_lv and two more |
| sensor and comparator current, off, most | 1.007 uA | ff_hot_rlow_hv, ff_hot_rhigh_hv |

These come from `records/crossings.md`, made by `make crossings` from
commit 83bd613. Every row of `signoff/narrowgm.toml` that these benches
feed is met at every crossing, every code stays at least 9 codes from
either end of the DAC, and no comparator decision was left undecided. The
off current of the sensor and comparator, leakage that is largest at
125 C and 1.32 V with ff transistors, reaches 1.007 uA at the two hot
high-supply crossings against the plan's 1 uA, because the n-wells of the
sensor's two 200 um chop switches add about 0.1 uA there. It is listed in
`signoff/pending`. The comparator's share is read with its clock held low
and sense_enb high, as after the search.

The sensed gm is recorded over 30 mismatch samples at tt, ss_hot_rlow and
ss_cold_rlow by `make sensor-mismatch` (`records/sensor_mismatch.txt`,
made from commit 83bd613 with the extracted core). The record takes the
crossing through the chopped search and the clocked comparator
(`benches/sensed_gm.py`): it trims by clocked trials in both passes, then
in each phase finds by clocked trials the voltage of a probe source
between node A and the comparator's input at which the comparator trips
at the pass code, takes the static step to the code above from operating
points, and interpolates M1's gm to the mean of the two phases' trip
points, so that neither the DAC's steps nor the rounding enter. A sample
takes about 125 CPU s at tt. Beside it, `sensor_transfer` gives each
phase's static figure, M1's gm at the code where node A first rises above
node B (chop low) or node B above node A (chop high), with the clock held
low.

| Record | Budget | tt | ss_hot_rlow | ss_cold_rlow |
|---|---|---|---|---|
| sigma over mean of M1's gm at the mean of the two phases' trip points, through the chopped search | at most 1.0% | 0.71% | 0.58% | 0.82% |
| the same at the static crossing code with chop low, clock held low | printed | 2.16% to 2.74% over the three corners | | |
| the same with chop high | printed | 2.56% to 3.20% over the three corners | | |

Each phase on its own carries the MA against MB threshold draw and the
load and comparator offsets, 2.2% to 3.2% of gm, and the two phases' codes
lie up to 9 codes apart in a sample (38 and 47 at ss_hot_rlow); their mean
cancels those terms. What stays is Icmp against Istep, Rstep, the match of
M1 to the replicas and the quantisation of the trip search. Through S21's
dependence on gm (about gm^0.65) 0.82% is about 0.05 dB. The static
figures include the DAC's step, since they are M1's gm at a code.

The comparator's offset is recorded over 50 mismatch samples at every
locked corner by `make offset-record` (`records/comparator_offset.txt`,
from commit 0aa98b6, whose comparator and bench are those of this
release), against the limits of its rows.

| Figure | Limit | Over the five corners, 50 samples each |
|---|---|---|
| sigma of the trip in each phase, inputs at vdd - 0.065 V or vdd - 0.165 V | at most 1 mV | 0.318 mV (ss_cold_rlow) to 0.432 mV (ff_cold_rhigh) |
| sigma of the offset that reaches the code, half the difference of the two trips | 0.29 to 0.45 mV by corner | at most 0.00087 mV, the resolution of the bench |
| decision time at 10 uV | at most 45 ns | at most 1.67 ns (ss_hot_rlow) |
| decisions still open 49 ns after the clock | printed | one in each of two samples at ss_hot_rlow, none elsewhere |
| clock-low current, sense_enb high | at most 1 uA | at most 0.12 uA (ff_hot_rhigh) |

The preamps stay on through the search and only the latch is clocked, so
the comparator's offset is the same in both phases to within the bench's
resolution, and the phases' trips differ by at most 6 uV in any sample.

## CPU time

Process CPU time of one run, as the bench reads it from the operating
system, over every corner and sample of the clean-clone `.ci/run` of
commit ad2db23 named under Results, each run on one thread with the other
seven cores busy with runs of their own. The two decks print no CPU time
and were timed apart at tt, as the user time of `signoff sim` running
each alone.

| Run | Time | Budget |
|---|---|---|
| calibration (power-up transient 141 to 180 s, then the chopped static sweep) | 168 to 214 s; 289 s at ff_cold_rhigh; 293 s for tt sample 6, made again | 4 CPU minutes, not met at ff_cold_rhigh and for tt sample 6 |
| sparam (twelve SAR trials in two passes, .sp and .noise) | 50 to 68 s | 2 CPU minutes |
| sparam_fixed | 3.9 to 7.9 s | |
| model (block runs, fits, transistor trim and the model) | 82 to 101 s | |
| retrim | 117 to 132 s | |
| drift | 124 s | |
| sensor_transfer (both phases and the chop step) | 15 to 25 s | |
| logic (27 cases with offsets and the reset test) | 6.0 s | |
| strongarm_offset (four trip searches, two 10 uV trials, idle current) | 12.6 s at tt, signoff included | |
| dac_dnl (64 operating points) | 5.2 s at tt, signoff included | |

A calibration run evaluates 680 of the kit's devices (PSP transistors and
resistors, counted in ngspice's expanded listing of the tt deck): the 469
fingers of the extracted core, 90 devices in the logic_io standard cells,
50 of the comparator, 46 of the sensor, 19 in the DAC and 6 in bias_ref and
lna_passives. Besides them it holds 96 capacitors and the controller's
three XSPICE devices. Device evaluation is most of a run, so the cost
follows devices times time points.

What this revision did for the calibration run, each step timed at tt with
`signoff sim ... calibration`:

| Step | Calibration run at tt |
|---|---|
| three-preamp comparator clocked every cycle, 31-cycle search, 64 sweep trials (the CI run of 5492008) | 431 s |
| chopped search of 61 cycles with the strobed, cut-back comparator, sweep of 128 operating points | 345 s |
| sweep as two dc sweeps of the code source | 273 s |
| power-up at trtol 7 up to the tone | 203 s |

The power-up's time points gather at the edges of the 10 MHz clock, about
110 a quiet cycle, because every edge switches the clock-gating cell of
logic_io, and the twelve comparator firings add about 200 each. At trtol 7
one run in 25 stopped on a time step too small at a clock edge, and is
made again at trtol 1 with a 2 ns step, which in the CI run took 293 s
for tt sample 6. The chopped sweep is slowest at the cold corners (61 s at
ss_cold_rlow, 109 s at ff_cold_rhigh against 41 s at tt), where leakage
leaves nodes nearly floating and each point needs more iterations, so
ff_cold_rhigh took 289 s. Both misses of the 240 s budget stand in
`signoff/pending`. The whole `.ci/run` took 19 minutes 3 s on 8 cores and
118 CPU minutes, within the aims of 30 minutes and 200 CPU minutes.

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
sensor-mismatch`, `make offset-record`, `make retrim-pairings` and `make
model-sweep`, and
`RECORD_JOBS=N` runs N samples of a mismatch record at once. `make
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
`.ci/run` of commit ad2db23 the verdict was SIGNOFF PASS for `core` and
SIGNOFF PASS for `narrowgm`, with every planted fault caught. Every
part of the specification is built, and every locked row is met. The
project's own list `signoff/pending` still holds two rows outside
signoff's checks: the CPU time of a calibration run at ff_cold_rhigh and
of the one run that is made again after a stop at trtol 7, and the sensor
and comparator off current at two hot high-supply crossings, each with
its best figure.

The planted faults are patches in `tests/faults/`, each a slip a designer
could make, which signoff applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| `m1_source_on_ties` | the M1 source bus drawn from ring to ring, onto the ring's vias | LVS of `signoff/core.toml` (src shorted to vss) |
| `replicas_outside` | the input rows drawn in the old order, MA MA MB MB outside the ten M1 units | rows `replica_a_second_moment` and `replica_b_second_moment` of `signoff/core.toml` (639.9% and 319.9% against 1%) |
| `icmp_sink_one_finger_short` | the Icmp sink drawn with 65 iref diode fingers instead of 66 | row `sensor_ratio` at every corner (Icmp / Istep 48.92 to 49.34) |
| `rl_half_length` | RL drawn with half its length, about 98 ohm | row `s21` at every corner (11.32 to 11.97 dB); the model's S21 falls with the transistors' (11.83 against 11.67 dB at tt, `signoff sim` of the patched copy before the sensor's step grew), because the model reads RL from lna_passives |
| `icmp_branch_on_node_a` | the phase-2 chop switch of the Icmp branch wired to drain_a, so Icmp stays on node A with chop high | row `trim_pass_high`: the trim's second pass ends on code 0 |
| `trial_bit_kept_on_cmp_high` | the controller keeps the trial bit when cmp is high | row `logic_failures` (656 failed checks in a run of the patched copy) |
| `pass_two_not_inverted` | pass 2 uses the comparator's decision without inverting it | row `logic_failures` (370 failed checks in a run of the patched copy) |

In the CI run named under Results signoff caught all seven: the five of
`signoff/narrowgm.toml` and the two of `signoff/core.toml`.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| sparam | command | the chopped SAR trim through the comparator (both passes and the rounded mean), then .sp from 0.1 to 10 GHz and .noise from 1 to 2 GHz, with a Touchstone file and the noise figure curve |
| sparam_fixed | command | the same with the code fixed at 20, the typical trim |
| calibration | command | vdd ramp, reset release, the chopped search by the controller in d_cosim, sensor off, 1.5 GHz tone; then the chopped static sweep, a dc sweep of the code in each phase with the clock held low, whose crossing codes are combined by the controller's rounding; and node A less node B at every latch firing against that sweep |
| drift | command | trim, then `delvto` of 60 mV on the inner instances of M1, MA and MB found by their gate nets, trim again |
| retrim | command | trim at the corner, hold the code at the other supply and temperature extremes, trim again at the other temperature |
| dac_dnl | deck | DAC current at every code with its real load, DNL, INL and compliance |
| sensor_transfer | command | sensor operating point at the crossing and at code 63 in both phases, step, Icmp, the margin of the sources behind the steering switches, off current and vbias step, and the settling of node A less node B after chop steps, with M1, the replicas and their cascodes found by their nets in the netlist given |
| sensed_gm | command, records only | the chopped trim by clocked trials, then in each phase the comparator's trip found through a probe source at its input at the pass code, and M1's gm interpolated to the mean of the two phases' trip points |
| strongarm_offset | deck | the comparator's trip in each phase's source conditions (the Icmp branch on one input, then the other) at two common modes, by a successive approximation of strobed decisions, each preceded by one of the other sign; the offset that reaches the code, the decision time at 10 uV, metastable decisions, the kick on vbp and the clock-low current |
| core_gate_cap | deck, core.toml | gate-port capacitance of lna_core at 1.5 GHz, biased at code 20 |
| layout_rules | command, core.toml | centroids, second moments, substrate tie distance and wide-metal spacing measured on the GDS |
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
- The comparator has three preamps with PMOS triode loads ahead of the
  StrongARM latch, on through the whole search, and only the latch is
  clocked. A static preamp offset cancels between the two passes, and the
  inputs and the bias lines see no clock edge. The loads' resistance
  follows the room that the input pair leaves over the corners, where an
  rppd load lost half the first gain at ss_hot_rlow. After the search the
  loads and tails are off and the stage outputs are held at vss.
- A device with its source and drain on sense_enb and its gate on the iref
  line balances the channel charge that the Icmp mirror takes from the line
  when the sensor powers down.
- A 6 pF cmim on each comparator input holds the clock kick off the
  sensor nodes.
- Each drawn input row has a spare unit with every terminal on vss. With
  18 equal units a row no order brings the second moments of MA and MB
  within 1% of M1's (1.1% at best), and 19 slots reach 0.22%.
- The search takes 61 clock cycles from the reset release, within the 64
  that the chopped plan allows: two synchroniser edges, one edge out of
  idle, six settle cycles, six trials of four, four cycles of chop settle
  and six trials of four.
- The calibration bench's reference is a dc sweep of one code source that
  drives the six code lines of the testbench, in each phase, where the plan
  had separate operating points.

The datasheet is `doc/datasheet.rst`. The failures behind these changes are in `doc/failures.rst`, and the
review's findings with the runs that cover them in `doc/design_review.rst`.
