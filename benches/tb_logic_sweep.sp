* narrowgm model sensor difference at every code, one model instance a code

vsupply vdd 0 {vsup}
viref iref_set 0 {iref}
vdt dt 0 0

* iref_set carries the reference current in volts, so one alter moves every instance
.subckt code_point vdd iref_set dt sense b0 b1 b2 b3 b4 b5
biref vdd iref i=v(iref_set)
nlna rfin rfout vdd 0 iref b0 b1 b2 b3 b4 b5 dt sense narrowgm_lna
rsource rfin 0 50
rload rfout 0 50
.ends

.model narrowgm_lna narrowgm_lna
