* narrowgm model testbench, two tones from a 50 ohm source into a 50 ohm load

.param b0={floor(code/1)%2} b1={floor(code/2)%2} b2={floor(code/4)%2}
.param b3={floor(code/8)%2} b4={floor(code/16)%2} b5={floor(code/32)%2}

vsupply vdd 0 {vsup}
iiref vdd iref {iref}
vdt dt 0 0
vc0 c0 0 {b0*vsup}
vc1 c1 0 {b1*vsup}
vc2 c2 0 {b2*vsup}
vc3 c3 0 {b3*vsup}
vc4 c4 0 {b4*vsup}
vc5 c5 0 {b5*vsup}
rsense sense 0 1meg

* open-circuit amplitude of each tone
vtone1 tone1 0 sin(0 {tone} {f_low})
vtone2 tone2 tone1 sin(0 {tone} {f_high})
rsource tone2 rfin 50
rload rfout 0 50

nlna rfin rfout vdd 0 iref c0 c1 c2 c3 c4 c5 dt sense narrowgm_fit
