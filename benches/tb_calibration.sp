* narrowgm power-up testbench: supply ramp, reset, chopped sar search through d_cosim, then a tone

* supply and reference ramp together
vsupply vdd_s 0 pwl(0 0 {tramp} {vsup})
rsupply vdd_s vdd 0.05
iiref vdd iref pwl(0 0 {tramp} {iref})

* clock starts at the end of the ramp, reset released in its first low phase
vclk clk_s 0 pulse(0 {vsup} {tclock} 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 100
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vsup})

* controller
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] sar_in
actrl [clk_d rst_n_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d sense_en_d chop_d strobe_d done_d] sar_ctrl
aout [code5_d code4_d code3_d code2_d code1_d code0_d sense_en_d chop_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 sense_en chop strobe done] sar_out
.model sar_in adc_bridge in_low={0.33*vsup} in_high={0.67*vsup} rise_delay=100p fall_delay=100p
.model sar_out dac_bridge out_low=0 out_high={vsup} out_undef={vsup/2} t_rise=200p t_fall=200p
cdone done 0 5f

* rf source and load, tone after the search
vtone tone_s 0 dc 0 sin(0 {vtone} {ftone} {ttone})
rsource tone_s rfin 50
rload rfout 0 50

xdut rfin rfout vdd 0 iref code0 code1 code2 code3 code4 code5 sense_en chop strobe clk cmp narrowgm
