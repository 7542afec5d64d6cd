* lna_core in extracted form: flat, one device a finger, positional nets
.subckt lna_core gate src drain vcas vbias gate_a gate_b drain_a drain_b vss
X0 d1 gate src vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X1 drain vcas d1 vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X2 da gate_a vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X3 db gate_b vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X4 drain_a vcas da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X5 drain_b vcas db vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X6 src gate d1 vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X7 d1 vcas drain vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X8 vss gate_a da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X9 vss gate_b db vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X10 da vcas drain_a vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X11 db vcas drain_b vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X12 d1 gate src vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X13 drain vcas d1 vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X14 da gate_a vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X15 db gate_b vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X16 drain_a vcas da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X17 drain_b vcas db vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X18 src gate d1 vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X19 d1 vcas drain vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X20 vss gate_a da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X21 vss gate_b db vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X22 da vcas drain_a vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X23 db vcas drain_b vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X24 d1 gate src vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X25 drain vcas d1 vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X26 da gate_a vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X27 db gate_b vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X28 drain_a vcas da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X29 drain_b vcas db vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X30 src gate d1 vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X31 d1 vcas drain vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X32 vss gate_a da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X33 vss gate_b db vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X34 da vcas drain_a vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X35 db vcas drain_b vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X36 d1 gate src vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X37 drain vcas d1 vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X38 da gate_a vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X39 db gate_b vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X40 drain_a vcas da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X41 drain_b vcas db vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X42 src gate d1 vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X43 d1 vcas drain vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X44 vss gate_a da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X45 vss gate_b db vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X46 da vcas drain_a vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X47 db vcas drain_b vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X48 vbias vbias vss vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X49 vss vss da vss sg13_lv_nmos ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
X50 vss vss db vss sg13_lv_nmos
+ ad=4.25e-13 pd=5.34u as=4.25e-13 ps=5.34u w=2.5u l=0.13u
C0 gate vss 12.4f
C1 da vss 3.1f
C2 db vss 3.2f
.ends
