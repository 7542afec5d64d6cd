* narrowgm testbench with the code and enable driven by the bench

.param b0={floor(code/1)%2} b1={floor(code/2)%2} b2={floor(code/4)%2}
.param b3={floor(code/8)%2} b4={floor(code/16)%2} b5={floor(code/32)%2}

* supply and reference
vsupply vdd_s 0 {vsup}
rsupply vdd_s vdd 0.05
iiref vdd iref {iref}

* code lines and enable, 100 ohm like a stdcell driver
vc0 c0_s 0 {b0*vsup}
vc1 c1_s 0 {b1*vsup}
vc2 c2_s 0 {b2*vsup}
vc3 c3_s 0 {b3*vsup}
vc4 c4_s 0 {b4*vsup}
vc5 c5_s 0 {b5*vsup}
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100
rc4 c4_s c4 100
rc5 c5_s c5 100
vsen sen_s 0 {sense*vsup}
rsen sen_s sen 100
vchop chop_s 0 {chop*vsup}
rchop chop_s chop 100

* strobe held high, so the comparator fires in every high phase
vstrobe strobe_s 0 {vsup}
rstrobe strobe_s strobe 100

* 10 MHz clock, first high phase from 0.7 ns to 50.2 ns
vclk clk_s 0 pulse(0 {vsup} 0.2n 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 100

* rf ports
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vdd 0 iref c0 c1 c2 c3 c4 c5 sen chop strobe clk cmp narrowgm

* The comparator's output latch is bistable and its operating point can fail to converge
* unseeded; the first clock edge at 0.7 ns overwrites the seeded state.
.nodeset v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vsup}
ccmp cmp 0 5f
