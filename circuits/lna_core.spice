* lna core: input device, cascode, dac output mirror and gm replicas

.subckt lna_core gate src drain vcas vbias gate_a gate_b drain_a drain_b vss

* m1, 20 x 20u, about 4.4 mA and 50 mS at tt. Gate resistance about 1.6 ohm by hand: 160 fingers
* of 7 ohm/sq poly at w/3l (0.28), their poly contacts (0.09), four via1 a unit (0.23) and the
* 0.8 um metal2 gate bus fed at the middle of the row, units up to 45 um out (0.94)
XM1_1 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_2 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_3 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_4 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_5 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_6 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_7 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_8 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_9 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_10 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_11 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_12 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_13 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_14 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_15 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_16 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_17 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_18 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_19 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each
XM1_20 d1 gate src vss sg13_lv_nmos w=20u l=0.13u ng=8 ; 8 fingers of 2.5u, the unit of ma and mb, so edge fingers are 25% of each

* m2 cascode, 2.5 x the replica cascodes, in 5u fingers
XM2_1 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_2 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_3 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_4 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_5 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_6 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_7 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_8 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_9 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_10 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_11 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_12 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_13 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_14 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_15 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_16 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_17 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_18 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_19 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices
XM2_20 drain vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; over its m1 unit; 5u fingers halve the extracted devices

* mb, m1/26.7, puts the typical trim near code 20
XMB vbias vbias vss vss sg13_lv_nmos w=15u l=0.13u ng=6 ; m1/26.7, puts the tt trim at code 20

* replica a, m1/2.5 as 8 units
XMA_1 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5, the same unit as m1
XMA_2 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5, the same unit as m1
XMA_3 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5, the same unit as m1
XMA_4 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5, the same unit as m1
XMA_5 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5, the same unit as m1
XMA_6 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5, the same unit as m1
XMA_7 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5, the same unit as m1
XMA_8 da gate_a vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; m1/2.5, the same unit as m1

* replica a cascode, m2/2.5
XMAC_1 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=4 ; m2/2.5, replica drain follows m1 drain
XMAC_2 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=4 ; m2/2.5, replica drain follows m1 drain
XMAC_3 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=4 ; m2/2.5, replica drain follows m1 drain
XMAC_4 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=4 ; m2/2.5, replica drain follows m1 drain
XMAC_5 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=4 ; m2/2.5, replica drain follows m1 drain
XMAC_6 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=4 ; m2/2.5, replica drain follows m1 drain
XMAC_7 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=4 ; m2/2.5, replica drain follows m1 drain
XMAC_8 drain_a vcas da vss sg13_lv_nmos w=20u l=0.13u ng=4 ; m2/2.5, replica drain follows m1 drain

* replica b, m1/2.5 as 8 units
XMB_1 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_2 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_3 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_4 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_5 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_6 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_7 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma
XMB_8 db gate_b vss vss sg13_lv_nmos w=20u l=0.13u ng=8 ; same as xma

* replica b cascode, m2/2.5
XMBC_1 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as xmac
XMBC_2 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as xmac
XMBC_3 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as xmac
XMBC_4 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as xmac
XMBC_5 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as xmac
XMBC_6 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as xmac
XMBC_7 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as xmac
XMBC_8 drain_b vcas db vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as xmac

.ends lna_core
