* narrowgm testbench with the code and enable driven by the bench

* supply and reference
vsupply vdd_s 0 {vsup}
rsupply vdd_s vdd 0.05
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
