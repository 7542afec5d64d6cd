* narrowgm testbench for the sensor operating point, clock held low

* supply and reference
vsupply vdd 0 {vsup}
iiref vdd iref {iref}

* code lines and enable, 100 ohm like a stdcell driver
* The bits follow one code source, so a dc sweep of vcode steps through the codes.
.func bit(value, weight) {floor((value + 0.25) / weight) - 2 * floor((value + 0.25) / (2 * weight))}
vcode code_level 0 {code}
bc0 c0_s 0 v = {vsup} * bit(v(code_level), 1)
bc1 c1_s 0 v = {vsup} * bit(v(code_level), 2)
bc2 c2_s 0 v = {vsup} * bit(v(code_level), 4)
bc3 c3_s 0 v = {vsup} * bit(v(code_level), 8)
bc4 c4_s 0 v = {vsup} * bit(v(code_level), 16)
bc5 c5_s 0 v = {vsup} * bit(v(code_level), 32)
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
