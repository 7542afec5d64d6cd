lna_core gate-port capacitance at 1.5 GHz, biased at the typical trim

.param code=20
.param ibias={(8 + code) * iref / 4}

.option method=gear reltol=1e-4

* supply and the dac current of the typical code into mb
vsupply vdd 0 {vdd}
ibias vdd vbias {ibias}

* gate at the vbias level with a 1 v ac drive, as rbias holds it in the amplifier
egate drive 0 vbias 0 1
vgate gate drive dc 0 ac 1

* cascode and drains at vdd, m1 source on ground, replicas idle at vbias
xcore gate 0 vdd vdd vbias vbias vbias vdd vdd 0 lna_core

.control
ac lin 1 1.5g 1.5g
let gate_admittance = -i(vgate)
let gate_cap_ff = imag(gate_admittance) / (2 * pi * 1.5e9) * 1e15
let gate_conductance_us = real(gate_admittance) * 1e6
print gate_cap_ff gate_conductance_us
op
let vbias_v = v(vbias)
print vbias_v
.endc

.end
