* bias dac: 8-unit base and 6-bit binary pmos current steering, unit iref/4

.subckt dac6 code0 code1 code2 code3 code4 code5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 vbp out vdd vss

* base, 8 units always on
XMBASE out vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; 8 units always on, so code 0 still biases m1

* unit source 4u x 2u, about 1% mismatch each
XMU0 s0 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ; 1 unit of 4u x 2u, about 1% mismatch a unit
XMU1 s1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; 2 units of 4u x 2u, about 1% mismatch a unit
XMU2 s2 vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; 4 units of 4u x 2u, about 1% mismatch a unit
XMU3 s3 vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; 8 units of 4u x 2u, about 1% mismatch a unit
XMU4 s4 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16 ; 16 units of 4u x 2u, about 1% mismatch a unit
XMU5 s5 vbp vdd vdd sg13_lv_pmos w=128u l=2u ng=32 ; 32 units of 4u x 2u, about 1% mismatch a unit

* steering pairs, codeb low sends the bit to out
XMO0 out codeb0 s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 1 x 1u at minimum l, triode switch with a small drop
XMD0 vss code0 s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as xmo0, dumps the bit to vss
XMO1 out codeb1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; 2 x 1u at minimum l, triode switch with a small drop
XMD1 vss code1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; same as xmo1, dumps the bit to vss
XMO2 out codeb2 s2 vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 4 x 1u at minimum l, triode switch with a small drop
XMD2 vss code2 s2 vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; same as xmo2, dumps the bit to vss
XMO3 out codeb3 s3 vdd sg13_lv_pmos w=8u l=0.13u ng=8 ; 8 x 1u at minimum l, triode switch with a small drop
XMD3 vss code3 s3 vdd sg13_lv_pmos w=8u l=0.13u ng=8 ; same as xmo3, dumps the bit to vss
XMO4 out codeb4 s4 vdd sg13_lv_pmos w=16u l=0.13u ng=16 ; 16 x 1u at minimum l, triode switch with a small drop
XMD4 vss code4 s4 vdd sg13_lv_pmos w=16u l=0.13u ng=16 ; same as xmo4, dumps the bit to vss
XMO5 out codeb5 s5 vdd sg13_lv_pmos w=32u l=0.13u ng=32 ; 32 x 1u at minimum l, triode switch with a small drop
XMD5 vss code5 s5 vdd sg13_lv_pmos w=32u l=0.13u ng=32 ; same as xmo5, dumps the bit to vss

* estimated wire load
XCW1 out vss cparasitic c=40f ; route to vbias
.ends dac6
