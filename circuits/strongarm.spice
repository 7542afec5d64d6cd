.subckt strongarm inp inn clk out vdd vss

* first preamp
* The inputs sit within 0.1 V of vdd, so a latch input pair leaves saturation
* before its latch devices turn on and the latch offset reaches the input
* almost unscaled. Two resistor-loaded stages with small drops give a gain of
* about 20 first.
XM1 pre_a inp tail_a vss sg13_lv_nmos w=96u l=1u ng=32 ; 96 um2 for 0.56 mV pair sigma, the largest share of the offset
XM2 pre_b inn tail_a vss sg13_lv_nmos w=96u l=1u ng=32 ; same as xm1
XM3 tail_a clk vss vss sg13_lv_nmos w=1u l=4u ng=1 ; about 38 uA at tt, keeps the pair in weak inversion
XR1 vdd pre_a vss rppd w=2u l=80u ; 10 kohm, 0.2 V drop keeps xm1 saturated at vdd - 0.1 V, wide for matching
XR2 vdd pre_b vss rppd w=2u l=80u ; same as xr1

* second preamp
XM4 sec_a pre_b tail_b vss sg13_lv_nmos w=48u l=0.5u ng=16 ; 24 um2, a quarter of its mismatch reaches the input
XM5 sec_b pre_a tail_b vss sg13_lv_nmos w=48u l=0.5u ng=16 ; same as xm4
XM6 tail_b clk vss vss sg13_lv_nmos w=1u l=4u ng=1 ; same current as xm3
XR3 vdd sec_a vss rppd w=2u l=140u ; 18 kohm, 0.35 V drop, gain about 5
XR4 vdd sec_b vss rppd w=2u l=140u ; same as xr3

* latch clock
* The latch fires about 10 ns after clk rises, once both preamps have settled,
* and resets with the falling edge of clk.
XR5 clk clk_late vss rppd w=0.5u l=170u ; 90 kohm with xc1, delay about 10 ns
XC1 clk_late vss cap_cmim w=10u l=10u ; 150 fF
XG1 latch_clk_n clk clk_late vdd vss sg13g2_nand2_1 ; unit gate, light load
XG2 latch_clk latch_clk_n vdd vss sg13g2_inv_1 ; drives about 8 um of gate

* strongarm latch
XM7 drain_a sec_b latch_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ; 4 um2, divided by the preamp gain of about 20
XM8 drain_b sec_a latch_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ; same as xm7
XM9 latch_tail latch_clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; strong tail, the preamps already set the gain
XM10 latch_a latch_b drain_a vss sg13_lv_nmos w=4u l=0.5u ng=1 ; 2 um2 keeps its share below 0.2 mV
XM11 latch_b latch_a drain_b vss sg13_lv_nmos w=4u l=0.5u ng=1 ; same as xm10
XM12 latch_a latch_b vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; twice xm10, puts the metastable level above the set threshold
XM13 latch_b latch_a vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ; same as xm12

* precharge while latch_clk is low
XM14 latch_a latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; resets in a fraction of the low phase
XM15 latch_b latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm14
XM16 drain_a latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clears the latch pair drains, no memory between cycles
XM17 drain_b latch_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm16

* latch output inverters
* Their threshold sits well below the level where both latch nodes pause near
* metastability, so set and clear are never high together and out does not glitch.
XM18 set latch_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down for a low threshold
XM19 set latch_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak, drives only two nor inputs
XM20 clear latch_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as xm18
XM21 clear latch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; same as xm19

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
XC2 inp vss cparasitic c=20f ; route from the sensor
XC3 inn vss cparasitic c=20f ; same as xc2
XC4 out vss cparasitic c=5f ; short route to logic_io

.ends strongarm
