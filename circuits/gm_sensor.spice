* gm sensor: step network, icmp sink and rsil loads around the replicas

.subckt gm_sensor vbias gate_a gate_b drain_a drain_b node_a node_b vbp vbn vbncas sense_en sense_enb vdd vss

* istep source, one iref from four dac units' worth of pmos
XMPS ns vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XSWS gate_b sense_enb ns vdd sg13_lv_pmos w=4u l=0.13u ng=2

* rstep, 2 x 1.25k rppd, centre tap on vbias
XRSB gate_b vbias vss rppd w=2u l=9.5u
XRSA vbias gate_a vss rppd w=2u l=9.5u

* istep sink, same device as the iref diode
XSWK gate_a sense_en nk vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNK nk vbn vss vss sg13_lv_nmos w=4u l=4u ng=1

* icmp sink, 50 x iref, cascoded so its drain follows the diode
XSWC node_a sense_enb nc1 vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMNC nc1 vbncas nc2 vss sg13_lv_nmos w=100u l=0.5u ng=50
XMNI nc2 vbn vss vss sg13_lv_nmos w=200u l=4u ng=50

* replica drain switches
XSWA node_a sense_enb drain_a vdd sg13_lv_pmos w=240u l=0.13u ng=48
XSWB node_b sense_enb drain_b vdd sg13_lv_pmos w=240u l=0.13u ng=48

* rsil loads, 45 ohm keeps the cascodes out of triode at 125 C
XRA vdd node_a vss rsil w=10u l=64u
XRB vdd node_b vss rsil w=10u l=64u

* estimated wire loads
XCW1 node_a vss cparasitic c=20f
XCW2 node_b vss cparasitic c=20f
XCW3 gate_a vss cparasitic c=20f
XCW4 gate_b vss cparasitic c=20f
.ends gm_sensor
