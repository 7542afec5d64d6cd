* lna core: input device, cascode, dac output mirror and gm replicas

.subckt lna_core gate src drain vcas vbias gate_a gate_b drain_a drain_b vss

* m1, 8 x 50u, 2.5u fingers, about 4.4 mA and 50 mS at tt
XM1_1 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20 ; one of 8 repeats, each its own mismatch draw
XM1_2 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20 ; one of 8 repeats, each its own mismatch draw
XM1_3 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20 ; one of 8 repeats, each its own mismatch draw
XM1_4 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20 ; one of 8 repeats, each its own mismatch draw
XM1_5 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20 ; one of 8 repeats, each its own mismatch draw
XM1_6 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20 ; one of 8 repeats, each its own mismatch draw
XM1_7 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20 ; one of 8 repeats, each its own mismatch draw
XM1_8 d1 gate src vss sg13_lv_nmos w=50u l=0.13u ng=20 ; one of 8 repeats, each its own mismatch draw

* m2 cascode, same size as m1 so the replica cascodes scale with it
XM2_1 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20 ; same as m1, so the replica cascodes scale exactly
XM2_2 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20 ; same as m1, so the replica cascodes scale exactly
XM2_3 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20 ; same as m1, so the replica cascodes scale exactly
XM2_4 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20 ; same as m1, so the replica cascodes scale exactly
XM2_5 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20 ; same as m1, so the replica cascodes scale exactly
XM2_6 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20 ; same as m1, so the replica cascodes scale exactly
XM2_7 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20 ; same as m1, so the replica cascodes scale exactly
XM2_8 drain vcas d1 vss sg13_lv_nmos w=50u l=0.13u ng=20 ; same as m1, so the replica cascodes scale exactly

* mb, m1/26.7, puts the typical trim near code 20
XMB vbias vbias vss vss sg13_lv_nmos w=15u l=0.13u ng=6 ; m1/26.7, puts the tt trim at code 20

* replica a, m1/2.5 as 8 x 20u
XMA_1 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5 in 8 repeats, same finger width and l as m1
XMA_2 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5 in 8 repeats, same finger width and l as m1
XMA_3 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5 in 8 repeats, same finger width and l as m1
XMA_4 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5 in 8 repeats, same finger width and l as m1
XMA_5 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5 in 8 repeats, same finger width and l as m1
XMA_6 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5 in 8 repeats, same finger width and l as m1
XMA_7 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5 in 8 repeats, same finger width and l as m1
XMA_8 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5 in 8 repeats, same finger width and l as m1

* replica a cascode, m2/2.5
XMAC_1 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m2/2.5, replica drain follows m1 drain
XMAC_2 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m2/2.5, replica drain follows m1 drain
XMAC_3 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m2/2.5, replica drain follows m1 drain
XMAC_4 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m2/2.5, replica drain follows m1 drain
XMAC_5 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m2/2.5, replica drain follows m1 drain
XMAC_6 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m2/2.5, replica drain follows m1 drain
XMAC_7 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m2/2.5, replica drain follows m1 drain
XMAC_8 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m2/2.5, replica drain follows m1 drain

* replica b, m1/2.5 as 8 x 20u
XMB_1 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_2 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_3 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_4 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_5 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_6 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_7 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_8 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma

* replica b cascode, m2/2.5
XMBC_1 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xmac
XMBC_2 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xmac
XMBC_3 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xmac
XMBC_4 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xmac
XMBC_5 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xmac
XMBC_6 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xmac
XMBC_7 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xmac
XMBC_8 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xmac

.ends lna_core
