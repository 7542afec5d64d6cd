# Verilog-A model of narrowgm

`narrowgm_lna.va` is a behavioural model of the amplifier at one code, supply and
temperature. It is compiled by OpenVAF (`make model`, which writes
`build/model/narrowgm_lna.osdi`) and loaded in ngspice with `pre_osdi`. The
model is continuous-time only, so it holds no event, timer or delay.

## Terminals

| Terminal | Direction | Description |
|---|---|---|
| rfin | inout | RF input, capacitive only (Cdc) |
| rfout | inout | RF output from the capacitive tap, capacitive only |
| vdd, vss | supply | the model draws M1's current, the DAC current and iref from vdd |
| iref | input | reference current, read as V(iref, vss) / r_iref across a linear resistance |
| code0 to code5 | input | DAC code bits, code = sum of 2^i V(code_i, vss) / V(vdd, vss), no current |
| dt | input | temperature rise above the simulator temperature, 1 V per kelvin, no current |
| sense | output | sensor difference at the comparator input (node A less node B), positive when gm is above its target |

## Equations

M1 carries the DAC current (dac_base + code) x dac_unit x iref, mirrored by
mirror_ratio and corrected by lambda for the difference between M1's drain
voltage and the diode voltage of Mb. Its gm follows from that current through
I = beta/2 veff^2 / (1 + theta veff), where veff joins the square law to weak
inversion with the slope factor n. The sensor output is r_sense times the
replica current difference at gates vstep apart, less Icmp, with
vstep = Istep x Rstep. The RF path is the input match (Cdc, Lg with its loss,
Rbias, the gate resistance, Cgs, Cgd and Cgb), Ls with its loss, M1 with gm,
gmb and a cubic term, the cascode, and the drain tank (Ld with its loss, RL,
the drain capacitance) with the C1 and C2 tap. Noise comes from the channel
(gamma), the inductor losses, RL and Rbias.

Elements that move with the bias are lines in M1's overdrive about vov_ref
(quadratics for the nonlinear terms h2 and h3). Temperature enters through
$temperature plus V(dt) against tref, by the mobility exponent, the threshold
coefficient, the rppd coefficient of Rstep, RL and Rbias, and the coefficient
of the sensor load.

## Parameters

The defaults are the typical design values at 27 C, 1.2 V and 20 uA. With
them the sense output is negative at code 18 and positive at code 19. The
model bench (`benches/model.py`) passes every fitted parameter explicitly on
a `.model` card, fitted at its corner from short block runs:

| Source | Parameters |
|---|---|
| top level at eight codes (operating point) | mirror_ratio, dac_base, dac_unit, vth, body_shift, beta, theta, slope, vov_ref, lambda, replica_ratio, r_sense, rstep, istep_ratio, icmp_ratio |
| lna_core gate sweep at the corner and 25 C away | mobility_exponent, vth_tc, h2, h3 and their slopes |
| lna_core admittance from 0.5 to 2.5 GHz at four codes | rg, cgs, cgd, cgb, cgx, csb, cd1, cdd, gout, gm_ratio, gmb_ratio, cascode_ratio and their slopes |
| lna_core drain noise at four codes | gamma and its slope |
| lna_passives alone, five ports from 0.5 to 2.5 GHz | cdc, cnin, lg, rlg, rbias, cgate, ls, rls, csrc, rl, ld, rld, cdrain, c1, c2 |

rppd_tc, sense_tc and r_iref are not fitted.
