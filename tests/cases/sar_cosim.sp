sar controller in d_cosim with a behavioural comparator

.param vdd=1.2
.param thr=37
.options seed=1

* clock and reset
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 325n 0 326n {vdd} 7025n {vdd} 7026n 0 7325n 0 7326n {vdd})

* controller
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] sar_in
actrl [clk_d rst_n_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d sense_en_d chop_d strobe_d done_d] sar_ctrl
aout [code5_d code4_d code3_d code2_d code1_d code0_d sense_en_d chop_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 sense_en chop strobe done] sar_out
.model sar_in adc_bridge in_low={0.33*vdd} in_high={0.67*vdd} rise_delay=100p fall_delay=100p
.model sar_ctrl d_cosim simulation="build/cosim/sar_cosim.so" delay=500p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* comparator stand-in, high above the threshold code until chop reverses it
bcode code 0 v=(32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/{vdd}
bdecide decide 0 v={vdd/2}*(1+tanh(20*(v(code)-{thr}-0.5)*(1-2*v(chop)/{vdd})))

* strobe is tracked while clk is low, as the clock gate in logic_io does
bgate 0 gate i=1m*(v(strobe)-v(gate))*0.5*(1-tanh(50*(v(clk)-{vdd/2})))
cgate gate 0 100f
rgate gate 0 1T

* the decision is tracked while the gated clock is high and held otherwise
blatch 0 cmp i=1m*(v(decide)-v(cmp))*0.5*(1+tanh(50*(v(clk)-{vdd/2})))*0.5*(1+tanh(50*(v(gate)-{vdd/2})))
chold cmp 0 100f
rhold cmp 0 1T

.end
