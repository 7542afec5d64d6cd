* narrowgm controller testbench: sar_ctrl in d_cosim around the verilog-a model

* supply, reference and temperature step
vsupply vdd 0 {vsup}
iiref vdd iref {iref}
vdt dt 0 pwl(0 0 {tstep} 0 {tstep + 10n} {dtstep})

* 10 MHz clock, reset released mid low phase, then pulsed low again after the step
vclk clk 0 pulse(0 {vsup} {tclock} 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vsup}
+ {tassert} {vsup} {tassert + 1n} 0 {trelease2} 0 {trelease2 + 1n} {vsup})

* controller
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] sar_in
actrl [clk_d rst_n_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d sense_en_d chop_d strobe_d done_d] sar_ctrl
aout [code5_d code4_d code3_d code2_d code1_d code0_d sense_en_d chop_d strobe_d done_d]
+ [code5 code4 code3 code2 code1 code0 sense_en chop strobe done] sar_out
.model sar_in adc_bridge in_low={0.33 * vsup} in_high={0.67 * vsup} rise_delay=100p fall_delay=100p
.model sar_out dac_bridge out_low=0 out_high={vsup} out_undef={vsup / 2} t_rise=200p t_fall=200p

* amplifier model, rf ports on 50 ohm
nlna rfin rfout vdd 0 iref code0 code1 code2 code3 code4 code5 dt sense narrowgm_lna
.model narrowgm_lna narrowgm_lna
rsource rfin 0 50
rload rfout 0 50

* comparator input: chop reverses the sensor's signal, while the sensor mismatch
* and the comparator offset keep their sign
.subckt strobed_comparator sense chop clk strobe cmp
bframe frame 0 v=v(sense) * (1 - 2 * v(chop) / {vsup}) + {vmismatch} + {voffset}
aframe [frame] [frame_d] sign_in
aclock [clk strobe] [clk_d strobe_d] clock_in
ainvert clk_d clk_n_d clock_inverter

* clock gate as in logic_io, strobe latched while clk is low
agate strobe_d clk_n_d null null strobe_q strobe_n_d gate_latch
aand [clk_d strobe_q] fire_d fire_gate
afire fire_d fire_n_d clock_inverter

* decision taken at the end of the strobed high phase and held until the next one,
* as the strongarm's latch does, so the controller samples it on the next rising edge
alatch frame_d fire_n_d null null cmp_d cmp_n_d decision
acmp [cmp_d] [cmp] sign_out

* a frame at or below 0 V reads low, as the controller keeps the trial bit then in pass 1
.model sign_in adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
.model clock_in adc_bridge in_low={0.33 * vsup} in_high={0.67 * vsup} rise_delay=100p fall_delay=100p
.model clock_inverter d_inverter rise_delay=100p fall_delay=100p
.model gate_latch d_dlatch data_delay=100p enable_delay=100p set_delay=100p reset_delay=100p
+ rise_delay=100p fall_delay=100p
.model fire_gate d_and rise_delay=100p fall_delay=100p
.model decision d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model sign_out dac_bridge out_low=0 out_high={vsup} out_undef={vsup / 2} t_rise=200p t_fall=200p
.ends
