.subckt strongarm inp inn clk out vbp sense_enb vdd vss

* tail bias
* The tails mirror a diode of their own, fed from the pmos line of bias_ref. The tail line
* carries only the mirror gates and settles to 0.1% within 0.1 us of sense_enb falling.
XMPF feed vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; two dac units, iref/2
XSPF tail_gate sense_enb feed vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; feed off after the search
XMDB tail_gate tail_gate vss vss sg13_lv_nmos w=2u l=4u ng=1 ; iref density of bias_ref
XMDP tail_gate sense_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the tails off, no decaying diode leak

* first preamp
* The preamps stay on through the search and only the latch is clocked, so neither the inputs
* nor the tail line see a clock edge, and the preamp offset cancels between the two chop passes.
* The loads are pmos devices in triode with their gates on sense_enb. Their resistance falls
* with a low threshold and rises with temperature, so the drop follows the room the input pair
* leaves at ff_hot_rhigh and still gives gain at ss_hot_rlow, where an rppd load lost half of it.
* They also open the supply path after the search, because the tails leak 0.18 uA each at 125 C.
XM1 pre_a inp tail_a vss sg13_lv_nmos w=64u l=4u ng=8 ; 256 um2 for 0.34 mV pair sigma, w/l 16 raises vgs for drain room
XM2 pre_b inn tail_a vss sg13_lv_nmos w=64u l=4u ng=8 ; same as xm1
XT1 tail_a tail_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 ; 2 iref, four times the diode
XR1 pre_a sense_enb vdd vdd sg13_lv_pmos w=12u l=4u ng=1 ; 0.12 V drop at tt, 0.17 V at ff_hot_rhigh with xm1 still saturated
XR2 pre_b sense_enb vdd vdd sg13_lv_pmos w=12u l=4u ng=1 ; same as xr1

* second preamp
XM3 sec_a pre_b tail_b vss sg13_lv_nmos w=64u l=2u ng=8 ; 128 um2, divided by the first gain of about 2
XM4 sec_b pre_a tail_b vss sg13_lv_nmos w=64u l=2u ng=8 ; same as xm3
XT2 tail_b tail_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 ; same as xt1
XR3 sec_a sense_enb vdd vdd sg13_lv_pmos w=9u l=4u ng=1 ; 0.17 V drop at tt, the room the first drop leaves
XR4 sec_b sense_enb vdd vdd sg13_lv_pmos w=9u l=4u ng=1 ; same as xr3

* third preamp
XM5 third_a sec_b tail_c vss sg13_lv_nmos w=32u l=1u ng=4 ; 32 um2, divided by both gains
XM6 third_b sec_a tail_c vss sg13_lv_nmos w=32u l=1u ng=4 ; same as xm5
XT3 tail_c tail_gate vss vss sg13_lv_nmos w=8u l=4u ng=1 ; same as xt1
XR5 third_a sense_enb vdd vdd sg13_lv_pmos w=7u l=4u ng=1 ; 0.22 V drop at tt
XR6 third_b sense_enb vdd vdd sg13_lv_pmos w=7u l=4u ng=1 ; same as xr5

* stage outputs held low after the search
* With the loads and tails off these nodes float, and at -40 C the operating point of the
* whole circuit with the sensor off did not converge.
XPA pre_a sense_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, its leakage while searching is far below the stage current
XPB pre_b sense_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xpa
XPC sec_a sense_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xpa
XPD sec_b sense_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xpa
XPE third_a sense_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xpa
XPF third_b sense_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xpa

* strongarm latch
XM7 drain_a third_b latch_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 4 um2, its offset divided by both gains
XM8 drain_b third_a latch_tail vss sg13_lv_nmos w=8u l=0.5u ng=2 ; same as xm7
XM9 latch_tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; narrow, leaks 12 nA at ff_hot_rhigh while idle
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
XM31 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; balanced edges with xm30

* wire loads
XC1 tail_gate vss cparasitic c=20f ; route to the three tail mirrors
XC2 inp vss cparasitic c=20f ; route from the sensor
XC3 inn vss cparasitic c=20f ; same as xc2
XC4 out vss cparasitic c=5f ; short route to logic_io

.ends strongarm
