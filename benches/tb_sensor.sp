* narrowgm testbench for the sensor operating point, clock held low

.param b0={floor(code/1)%2} b1={floor(code/2)%2} b2={floor(code/4)%2}
.param b3={floor(code/8)%2} b4={floor(code/16)%2} b5={floor(code/32)%2}

* supply and reference
vsupply vdd 0 {vsup}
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

* strobe and clock held low
vclk clk_s 0 0
rclk clk_s clk 100
vstrobe strobe_s 0 0
rstrobe strobe_s strobe 100

* rf ports in 50 ohm
rin rfin 0 50
rout rfout 0 50

xdut rfin rfout vdd 0 iref c0 c1 c2 c3 c4 c5 sen chop strobe clk cmp narrowgm
ccmp cmp 0 5f

* The output latch holds while clk is low. Its operating point is steered off the metastable
* state, which would draw crowbar current in the power-down figure.
.nodeset v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vsup}
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vsup}
