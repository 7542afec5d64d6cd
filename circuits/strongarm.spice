.subckt strongarm inp inn clk out vdd vss

* input pair and tail
XM1 drain_a inp tail vss sg13_lv_nmos w=96u l=1u ng=32 ; 96 um2 for 0.56 mV pair sigma, short enough that the channel charge does not pump the drain above vdd
XM2 drain_b inn tail vss sg13_lv_nmos w=96u l=1u ng=32 ; same as xm1
XM0 tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; small drop at the highest tail current

* cross-coupled latch
XM3 latch_a latch_b drain_a vss sg13_lv_nmos w=2u l=0.5u ng=1 ; long enough to keep its share of the offset small
XM4 latch_b latch_a drain_b vss sg13_lv_nmos w=2u l=0.5u ng=1 ; same as xm3
XM5 latch_a latch_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; matched like xm3
XM6 latch_b latch_a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; same as xm5

* precharge while clk is low
XM7 latch_a clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; resets in a fraction of the low phase
XM8 latch_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm7
XM9 drain_a clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clears the input pair drains, no memory between cycles
XM10 drain_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm9

* latch output inverters
XM11 set latch_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small equal loads on both latch nodes
XM12 set latch_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; fast rise of set
XM13 clear latch_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xm11
XM14 clear latch_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xm12

* sr latch from two nor gates
XM15 q clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, holds one load
XM16 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum
XM17 nor_q clear vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; stacked pair, wider to pull up in time
XM18 q qb nor_q vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as xm17
XM19 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xm15
XM20 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as xm16
XM21 nor_qb set vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as xm17
XM22 qb q nor_qb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as xm17

* output driver
XM23 out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; one stdcell input plus wire
XM24 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; balanced edges with xm23

* wire loads
XC1 inp vss cparasitic c=10f ; route from the sensor
XC2 inn vss cparasitic c=10f ; same as xc1
XC3 out vss cparasitic c=5f ; short route to logic_io

.ends strongarm
