* lna core as drawn in the schematic, groups interleaved and one continued line
.subckt lna_core gate src drain vcas vbias gate_a gate_b drain_a drain_b vss
XM1_1 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20
XM2_1 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20
XMA_1 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB_1 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMAC_1 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8
XMBC_1 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8
XM1_2 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20
XM2_2 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20
XMA_2 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB_2 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMAC_2 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8
XMBC_2 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8
XM1_3 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20
XM2_3 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20
XMA_3 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB_3 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMAC_3 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8
XMBC_3 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8
XM1_4 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20
XM2_4 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20
XMA_4 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB_4 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMAC_4 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8
XMBC_4 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8
XM1_5 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20
XM2_5 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20
XMA_5 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB_5 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMAC_5 drain_a vcas da vss sg13_lv_nmos
+ w=20u l=0.13u ng=8
XMBC_5 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8
XM1_6 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20
XM2_6 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20
XMA_6 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB_6 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMAC_6 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8
XMBC_6 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8
XM1_7 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20
XM2_7 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20
XMA_7 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB_7 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMAC_7 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8
XMBC_7 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8
XM1_8 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20
XM2_8 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20
XMA_8 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB_8 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XMAC_8 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8
XMBC_8 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8
XMB vbias vbias vss vss sg13_lv_nmos w=15u l=0.13u ng=6
.ends lna_core
.subckt other vcas da vss
XM9 vss vcas da vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends other
