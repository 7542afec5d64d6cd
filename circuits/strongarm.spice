.subckt strongarm inp inn clk out vbp sense_enb vdd vss

* tail bias
* The preamp tails mirror a diode of their own, fed from the pmos line of bias_ref, so no
* clock charge reaches the iref line. The line holds only the mirror gates.
XMPF feed vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; two dac units, iref/2
XSPF tail_gate sense_enb feed vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; feed off after the search
XMDB tail_gate tail_gate vss vss sg13_lv_nmos w=2u l=4u ng=1 ; iref density of bias_ref
XMDP tail_gate sense_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the tails off, no decaying diode leak

* first preamp
* The preamps stay on for the whole search and only the latch is clocked, so the inputs and
* the tail line see no clock edge. The offset of the preamps cancels between the two chop passes.
XM1 pre_a inp tail_a vss sg13_lv_nmos w=64u l=4u ng=8 ; 256 um2 for 0.34 mV pair sigma
XM2 pre_b inn tail_a vss sg13_lv_nmos w=64u l=4u ng=8 ; same as xm1
XT1 tail_a tail_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 ; 2 iref, four times the diode
XR1 vdd pre_a vss rppd w=2u l=48u ; 7.3 kohm, 0.15 V drop keeps xm1 saturated with inp at vdd - 0.065 V
XR2 vdd pre_b vss rppd w=2u l=48u ; same as xr1

* second preamp
XM3 sec_a pre_b tail_b vss sg13_lv_nmos w=64u l=2u ng=8 ; 128 um2, divided by the first gain of 1.4 to 3.4
XM4 sec_b pre_a tail_b vss sg13_lv_nmos w=64u l=2u ng=8 ; same as xm3
XT2 tail_b tail_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 ; same as xt1
XR3 vdd sec_a vss rppd w=2u l=58u ; 7.5 kohm, 0.18 V drop, the room the first drop leaves
XR4 vdd sec_b vss rppd w=2u l=58u ; same as xr3

* third preamp
XM5 third_a sec_b tail_c vss sg13_lv_nmos w=32u l=1u ng=4 ; 32 um2, divided by both gains
XM6 third_b sec_a tail_c vss sg13_lv_nmos w=32u l=1u ng=4 ; same as xm5
XT3 tail_c tail_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 ; same as xt1
XR5 vdd third_a vss rppd w=2u l=77u ; 10 kohm, 0.24 V drop
XR6 vdd third_b vss rppd w=2u l=77u ; same as xr5

* strongarm latch
XM7 drain_a third_b latch_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 4 um2, its offset divided by both gains
XM8 drain_b third_a latch_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 ; same as xm7
XM9 latch_tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; the only device with vdd across it while idle
XM10 latch_a latch_b drain_a vss sg13_lv_nmos w=4u l=0.3u ng=1 ; regeneration
XM11 latch_b latch_a drain_b vss sg13_lv_nmos w=4u l=0.3u ng=1 ; same as xm10
XM12 latch_a latch_b vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1 ; twice xm10
XM13 latch_b latch_a vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1 ; same as xm12

* precharge while clk is low
XM14 latch_a clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; resets in a fraction of the low phase
XM15 latch_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm14
XM16 drain_a clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clears the pair drains, no memory between trials
XM17 drain_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm16

* latch output inverters
* Their threshold sits well below the level where both latch nodes pause near
* metastability, so set and clear are never high together and out does not glitch.
XM18 set latch_a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; strong pull-down for a low threshold
XM19 set latch_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; weak, drives only two nor inputs
XM20 clear latch_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; same as xm18
XM21 clear latch_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same as xm19

* sr latch from two nor gates
XM22 q clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, holds one load
XM23 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum
XM24 nor_q clear vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; stacked pair, wider to pull up in time
XM25 q qb nor_q vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as xm24
XM26 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xm22
XM27 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xm23
XM28 nor_qb set vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as xm24
XM29 qb q nor_qb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as xm24

* output driver
XM30 out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; one stdcell input plus wire
XM31 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; balanced edges with xm28

* wire loads
XC1 tail_gate vss cparasitic c=20f ; route to the three tail mirrors
XC2 inp vss cparasitic c=20f ; route from the sensor
XC3 inn vss cparasitic c=20f ; same as xc2
XC4 out vss cparasitic c=5f ; short route to logic_io

.ends strongarm
