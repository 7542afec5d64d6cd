* narrowgm model blocks: lna_core alone on ideal sources, lna_passives alone on five ports

* lna_core under the same instance names as in the top level
.subckt model_core gate src drain vcas vbias gate_a gate_b drain_a drain_b vss
xcore gate src drain vcas vbias gate_a gate_b drain_a drain_b vss lna_core
.ends model_core

* gate, source and drain each on its own source, so that each can carry the ac drive
vg gate 0 dc {vgate} ac 0
vs src 0 dc 0 ac 0
vd drain 0 dc {vdrain} ac 0
vcas vcas 0 {vsup}
vb vbias 0 {vgate}
vga gate_a 0 {vgate - 0.025}
vgb gate_b 0 {vgate + 0.025}
vda drain_a 0 {vdrain}
vdb drain_b 0 {vdrain}
xdut gate src drain vcas vbias gate_a gate_b drain_a drain_b 0 model_core

* drain current as a noiseless voltage for .noise
hdrain inoise_drain 0 vd 1

* lna_passives, vdd and vbias held as ac grounds
vpsup pvdd 0 {vsup}
vpbias pvbias 0 {vgate}
vp1 prfin 0 dc 0 ac 0 portnum 1 z0 50
vp2 pgate 0 dc {vgate} ac 0 portnum 2 z0 50
vp3 psrc 0 dc 0 ac 0 portnum 3 z0 50
vp4 pdrain 0 dc {vsup} ac 0 portnum 4 z0 50
vp5 prfout 0 dc 0 ac 0 portnum 5 z0 50
xpas prfin pgate psrc pdrain prfout pvcas pvbias pvdd 0 lna_passives
