.subckt strongarm inp inn clk out vbp sense_enb vdd vss

* tail bias
* The tails take their gate from a diode of their own, fed from the pmos line of bias_ref
* while the sensor is on, so their clock charge never reaches the iref line.
XMPB feed vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; four dac units, one iref
XSPB tail_gate sense_enb feed vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; feed off after the search
XMDB tail_gate tail_gate vss vss sg13_lv_nmos w=4u l=4u ng=1 ; iref diode density
XCF tail_gate vss cap_cmim w=20u l=20u ; 600 ff holds the tail gates at the clock edge

* first preamp
* The inputs sit within 0.17 V of vdd, so a latch input pair leaves saturation
* before its latch devices turn on and the latch offset reaches the input
* almost unscaled. Three resistor-loaded stages give gain first.
* The tail switches sit below the mirrors and are thick-oxide devices, because
* thin ones of the width needed leaked 2.2 uA at ff_hot_rhigh with the clock low.
XM1 pre_a inp tail_a vss sg13_lv_nmos w=512u l=2u ng=128 ; 1024 um2 for 0.17 mV pair sigma, wide for weak inversion
XM2 pre_b inn tail_a vss sg13_lv_nmos w=512u l=2u ng=128 ; same as xm1
XT1 tail_a tail_gate foot_a vss sg13_lv_nmos w=8u l=1u ng=2 ; about 6 iref, short to keep the gate charge small
XS1 foot_a clk vss vss sg13_hv_nmos w=80u l=0.45u ng=16 ; 13 mV at 6 iref at ss_hot_rlow
XR1 vdd pre_a vss rppd w=8u l=80u ; 2.6 kohm, 0.16 V drop leaves xm1 saturated up to vdd - 0.065 V except at ff_hot_rhigh; large for 0.05 mV of load offset
XR2 vdd pre_b vss rppd w=8u l=80u ; same as xr1

* second preamp
XM3 sec_a pre_b tail_b vss sg13_lv_nmos w=256u l=1u ng=64 ; 256 um2, divided by the first gain of 2.3 to 3.5
XM4 sec_b pre_a tail_b vss sg13_lv_nmos w=256u l=1u ng=64 ; same as xm3
XT2 tail_b tail_gate foot_b vss sg13_lv_nmos w=8u l=1u ng=2 ; same as xt1
XS2 foot_b clk vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ; 25 mV at 6 iref at ss_hot_rlow
XR3 vdd sec_a vss rppd w=4u l=51u ; 3.3 kohm, 0.19 V drop, the room the first drop leaves
XR4 vdd sec_b vss rppd w=4u l=51u ; same as xr3

* third preamp
XM5 third_a sec_b tail_c vss sg13_lv_nmos w=128u l=1u ng=32 ; 128 um2, divided by both gains
XM6 third_b sec_a tail_c vss sg13_lv_nmos w=128u l=1u ng=32 ; same as xm5
XT3 tail_c tail_gate foot_c vss sg13_lv_nmos w=8u l=1u ng=2 ; same as xt1
XS3 foot_c clk vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ; same as xs2
XR5 vdd third_a vss rppd w=2u l=32u ; 4.2 kohm, 0.24 V drop
XR6 vdd third_b vss rppd w=2u l=32u ; same as xr5

* latch clock
* The latch fires about 10 ns after clk rises, once the preamps have mostly settled,
* and resets with the falling edge of clk.
XR7 clk clk_late vss rppd w=0.5u l=134u ; 70 kohm with xc1, shortened so that out settles as early as before at ff_hot_rhigh
XC1 clk_late vss cap_cmim w=10u l=10u ; 150 fF
XG1 latch_clk_n clk clk_late vdd vss sg13g2_nand2_1 ; unit gate, light load
XG2 latch_clk latch_clk_n vdd vss sg13g2_inv_1 ; drives about 8 um of gate

* strongarm latch
XM7 drain_a third_b latch_tail vss sg13_lv_nmos w=32u l=1u ng=8 ; 32 um2, wide for gm against the cross-coupled pairs
XM8 drain_b third_a latch_tail vss sg13_lv_nmos w=32u l=1u ng=8 ; same as xm7
XCN1 drain_a third_a cap_cmim w=4.5u l=4.5u ; about the gate-drain charge of xm8, so a drain step kicks both third nodes alike
XCN2 drain_b third_b cap_cmim w=4.5u l=4.5u ; same as xcn1
XM9 latch_tail latch_clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; narrow to limit the integration current, which keeps the latch nodes' pause above the set threshold at ss_cold_rlow
XM10 latch_a latch_b drain_a vss sg13_lv_nmos w=16u l=0.5u ng=1 ; 8 um2, the largest latch share of the offset
XM11 latch_b latch_a drain_b vss sg13_lv_nmos w=16u l=0.5u ng=1 ; same as xm10
XM12 latch_a latch_b vdd vdd sg13_lv_pmos w=32u l=0.5u ng=1 ; twice xm10, 16 um2 for its share of the offset
XM13 latch_b latch_a vdd vdd sg13_lv_pmos w=32u l=0.5u ng=1 ; same as xm12

* precharge while latch_clk is low
XM14 latch_a latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; resets in a fraction of the low phase
XM15 latch_b latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm14
XM16 drain_a latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clears the latch pair drains, no memory between cycles
XM17 drain_b latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm16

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
XC5 tail_gate vss cparasitic c=30f ; route to the six tail mirrors
XC2 inp vss cparasitic c=20f ; route from the sensor
XC3 inn vss cparasitic c=20f ; same as xc2
XC4 out vss cparasitic c=5f ; short route to logic_io

.ends strongarm
