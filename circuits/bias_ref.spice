* bias reference: iref diode and the gate lines for dac6 and gm_sensor

.subckt bias_ref iref vbncas vbp vdd vss

* iref diode, long so every mirror of it tracks
XMN0 iref iref vss vss sg13_lv_nmos w=4u l=4u ng=1

* pmos line, iref into four dac units' worth of diode
XMN1 vbp iref vss vss sg13_lv_nmos w=4u l=4u ng=1
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* cascode line for the icmp sink, diode stack that puts the sink drain at the iref diode's voltage
XMP1 vbncas vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XMN2 vbncas vbncas ncas vss sg13_lv_nmos w=2u l=0.5u ng=1
XMN3 ncas ncas vss vss sg13_lv_nmos w=4u l=4u ng=1

* gate line decoupling
XCBN iref vss cap_cmim w=20u l=20u
XCBP vbp vdd cap_cmim w=20u l=20u
XCBC vbncas vss cap_cmim w=20u l=20u

.ends bias_ref
