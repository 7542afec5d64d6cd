* bias reference: iref diode and the pmos gate line for dac6

.subckt bias_ref iref vbp vdd vss

* iref diode
XMN0 iref iref vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 4u x 4u, long so every mirror of it tracks

* pmos line, iref into four dac units' worth of diode
XMN1 vbp iref vss vss sg13_lv_nmos w=4u l=4u ng=1 ; same as xmn0, iref into the pmos line
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; four dac units in parallel, unit current iref/4

* gate line decoupling
XCBN iref vss cap_cmim w=20u l=20u ; 600 ff, keeps supply steps off the nmos line
XCBP vbp vdd cap_cmim w=20u l=20u ; 600 ff to vdd, pmos line follows the supply

.ends bias_ref
