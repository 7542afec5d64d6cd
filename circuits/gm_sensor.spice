.subckt gm_sensor vbias gate_a gate_b drain_a drain_b node_a node_b vbn sense_en sense_enb chop chopb vdd vss

* The step current is mirrored from a local pmos reference whose nmos feed sits at the same drain
* voltage as the icmp mirror, so icmp against istep does not follow the dac's pmos line.
* Istep is 1.32 x iref, so the step across 2 x 1.25k is 66 mV: over 50 mV the replicas' threshold
* mismatch put the sensed gm's sigma near 2.9%. A larger step moves the replica drains further from
* m1's (44 mV at ff_hot_rhigh against 50 mV). 1.32 = 33/25 keeps both mirrors whole: 33 reference
* fingers for istep and 66 iref fingers, 50 x istep, for icmp.

* Chop reverses the step and moves the icmp branch from node a to node b. Its switches sit in
* series with the current sources, where their resistance does not enter the signal.

* local pmos reference, 2 x iref
XMNR nr vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 ; two iref diode fingers like xmni's, one instance draws the threshold of their summed area
XSWR_1 vpl sense_en nsw vss sg13_lv_nmos w=32u l=0.13u ng=8 ; about 10 mV at 2 x iref
XSWR_2 nsw sense_en nr vss sg13_lv_nmos w=32u l=0.13u ng=8 ; stacked to cut the off leakage at 125 c
XMPR vpl vpl vdd vdd sg13_lv_pmos w=128u l=8u ng=50 ; 25 fingers of 2.56 um an iref, the density that sets nr for xmnc; 8 um length keeps the copies within 0.3% over their drain swing
XPUR vpl sense_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the copies off, no current when on

* istep source, into gate_b with chop low and into gate_a with chop high
XMPS isrc vpl vdd vdd sg13_lv_pmos w=84.48u l=8u ng=33 ; 33 xmpr fingers, 1.32 iref
XSSB gate_b chop isrc vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; about 50 mV at ss_cold_rlow; an nmos with vdd on its gate stops passing there with gate_b at 0.67 V
XSSA gate_a chopb isrc vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; same as xssb

* step resistor, 2 x 1.25k
XRSB gate_b vbias vss rppd w=4u l=19u ; 33 mV at 1.32 iref, four times the area of 2 x 9.5 um halves its mismatch
XRSA vbias gate_a vss rppd w=4u l=19u ; same as xrsb

* istep sink, cascoded low-voltage mirror of a third copy, from gate_a with chop low and from gate_b with chop high
XMPK ktop vpl vdd vdd sg13_lv_pmos w=84.48u l=8u ng=33 ; same as xmps, drain near isrc so it matches xmps
XMKC ktop ktop kref vss sg13_lv_nmos w=84u l=2u ng=21 ; wide and long for a low cascode gate
XSWKR kref sense_en kd vss sg13_lv_nmos w=20u l=0.13u ng=5 ; same as xswk, so the drain of xmnk matches xmkd's
XMKD kd kd vss vss sg13_lv_nmos w=84u l=4u ng=21 ; w/l 21 at 1.32 iref, the density of w/l 16 at one iref, keeps kd near 0.2 V for gate_a at 0.39 V
XMKP kd sense_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; turns the sink off
XSKA gate_a chopb kdrain vss sg13_lv_nmos w=20u l=0.13u ng=2 ; 90 mV at ss_cold_rlow, where the gates sit highest, leaves xmkk 90 mV in saturation
XSKB gate_b chop kdrain vss sg13_lv_nmos w=20u l=0.13u ng=2 ; same as xska
XMKK kdrain ktop kmid vss sg13_lv_nmos w=84u l=2u ng=21 ; same as xmkc
XSWK kmid sense_en klow vss sg13_lv_nmos w=20u l=0.13u ng=5 ; below the cascode, so its drop costs xmkk no headroom; the long sink leaks 0.5 uA at 125 c with its gate at 0
XMNK klow kd vss vss sg13_lv_nmos w=84u l=4u ng=21 ; same as xmkd

* icmp sink, 66 x iref, 50 x istep, from drain_a with chop low and from drain_b with chop high
XSCA drain_a chop ncs vdd sg13_lv_pmos w=200u l=0.13u ng=20 ; about 20 mV, twice the width of xswc keeps xmnc 30 mV in saturation at code 63 at ff_hot_rhigh
XSCB drain_b chopb ncs vdd sg13_lv_pmos w=200u l=0.13u ng=20 ; same as xsca
XSWC ncs sense_enb nc1 vdd sg13_lv_pmos w=104u l=0.13u ng=26 ; 1.32 mA with the cascode still saturated
XMNC nc1 vdd nc2 vss sg13_lv_nmos w=118u l=0.13u ng=59 ; gate on vdd puts nc2 at the xmnr drain voltage at every corner
XMNI nc2 vbn vss vss sg13_lv_nmos w=264u l=4u ng=66 ; 66 iref diode fingers

* loads, switch on the supply side
* The switches are part of the load. Their resistance adds to the signal and spreads less over
* temperature than rsil, which leaves the cascodes in saturation at code 63 with ff at 125 c.
XSTA_1 ta sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; eight copies average the per-instance length draw; 0.3 um leaks least for its resistance
XSTA_2 ta sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTA_3 ta sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTA_4 ta sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTA_5 ta sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTA_6 ta sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTA_7 ta sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTA_8 ta sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTB_1 tb sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTB_2 tb sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTB_3 tb sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTB_4 tb sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTB_5 tb sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTB_6 tb sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTB_7 tb sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XSTB_8 tb sense_enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same as xsta_1
XRA ta drain_a vss rsil w=20u l=24u ; 8.4 ohm, a third of the load at 125 c
XRB tb drain_b vss rsil w=20u l=24u ; same as xra

* node_a and drain_a are separate top-level nets; the straps carry only the comparator input current
XLA drain_a node_a vss rsil w=1u l=1u ; minimum strap
XLB drain_b node_b vss rsil w=1u l=1u ; same as xla

* iref line charge balance
* When the sensor powers down, the drain of xmni collapses and its channel draws charge from the
* iref line, which dips by 65 mV and recovers with a 160 ns time constant at ss_hot_rlow, so the
* dac current moves for over a microsecond. Xmnx loses an equal channel charge on the same edge,
* because its source and drain rise with sense_enb, and gives it back when the sensor powers up.
XMNX sense_enb vbn sense_enb vss sg13_lv_nmos w=96u l=4u ng=24 ; a third of xmni's gate area balances the iref line within 0.3 mV at ss_hot_rlow

* comparator input filter
* The strongarm's clock edge kicks node a and node b unequally, because one of their drains also
* carries the icmp branch. Without these the trim lands 3 codes below the static crossing at tt.
XCFA node_a vss cap_cmim w=63u l=63u ; 6 pf, kick below 0.1 lsb, 0.15 ns with the load
XCFB node_b vss cap_cmim w=63u l=63u ; same as xcfa

* estimated wire loads
XCW1 node_a vss cparasitic c=20f ; route to the comparator
XCW2 node_b vss cparasitic c=20f ; same as xcw1
XCW3 gate_a vss cparasitic c=20f ; route to the replicas
XCW4 gate_b vss cparasitic c=20f ; same as xcw3
.ends gm_sensor
