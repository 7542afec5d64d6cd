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
| gm_sensor | circuits/gm_sensor.spice | Rstep network with its source and sink, rsil loads, cascoded Icmp sink, drain enable switches |
| strongarm | circuits/strongarm.spice | StrongARM latch, SR latch and output driver |
| bias_ref | circuits/bias_ref.spice | iref diode and the gate lines for dac6 and gm_sensor |
| logic_io | circuits/logic_io.spice | sg13g2_stdcell buffers between the controller and the analog blocks |
| narrowgm | circuits/narrowgm.spice | top level, wiring only |
| sar_ctrl | rtl/sar_ctrl.sv | SAR controller, run in ngspice through d_cosim |

RESULTS_PLACEHOLDER
