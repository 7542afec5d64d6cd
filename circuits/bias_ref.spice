* bias reference: iref diode and the gate lines for dac6 and gm_sensor

.subckt bias_ref iref vbncas vbp vdd vss

* iref diode
XMN0 iref iref vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 4u x 4u, long so every mirror of it tracks

* pmos line, iref into four dac units' worth of diode
XMN1 vbp iref vss vss sg13_lv_nmos w=4u l=4u ng=1 ; same as xmn0, iref into the pmos line
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; four dac units in parallel, unit current iref/4

* cascode line for the icmp sink, diode stack that puts the sink drain at the iref diode's voltage
XMP1 vbncas vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; same as xmp0, iref into the cascode stack
XMN2 vbncas vbncas ncas vss sg13_lv_nmos w=2u l=0.5u ng=1 ; vgs stack puts the icmp sink drain near the iref diode
XMN3 ncas ncas vss vss sg13_lv_nmos w=4u l=4u ng=1 ; same as xmn0

* gate line decoupling
XCBN iref vss cap_cmim w=20u l=20u ; 600 ff, keeps supply steps off the nmos line
XCBP vbp vdd cap_cmim w=20u l=20u ; 600 ff to vdd, pmos line follows the supply
XCBC vbncas vss cap_cmim w=20u l=20u ; 600 ff, cascode line

.ends bias_ref
