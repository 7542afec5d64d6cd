* bias dac: 8-unit base and 6-bit binary pmos current steering, unit iref/4

.subckt dac6 code0 code1 code2 code3 code4 code5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 vbp out vdd vss

* base, 8 units always on
XMBASE out vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8

* unit source 4u x 2u, about 1% mismatch each
XMU0 s0 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMU1 s1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMU2 s2 vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XMU3 s3 vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMU4 s4 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
XMU5 s5 vbp vdd vdd sg13_lv_pmos w=128u l=2u ng=32

* steering pairs, codeb low sends the bit to out
XMO0 out codeb0 s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMD0 vss code0 s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMO1 out codeb1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMD1 vss code1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMO2 out codeb2 s2 vdd sg13_lv_pmos w=4u l=0.13u ng=4
XMD2 vss code2 s2 vdd sg13_lv_pmos w=4u l=0.13u ng=4
XMO3 out codeb3 s3 vdd sg13_lv_pmos w=8u l=0.13u ng=8
XMD3 vss code3 s3 vdd sg13_lv_pmos w=8u l=0.13u ng=8
XMO4 out codeb4 s4 vdd sg13_lv_pmos w=16u l=0.13u ng=16
XMD4 vss code4 s4 vdd sg13_lv_pmos w=16u l=0.13u ng=16
XMO5 out codeb5 s5 vdd sg13_lv_pmos w=32u l=0.13u ng=32
XMD5 vss code5 s5 vdd sg13_lv_pmos w=32u l=0.13u ng=32

* estimated wire load
XCW1 out vss cparasitic c=40f
.ends dac6
