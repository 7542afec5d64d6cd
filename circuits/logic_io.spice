* buffers between the sar controller and the analog blocks, sg13g2 stdcells

.subckt logic_io ctl_code0 ctl_code1 ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_sense_en ctl_chop ctl_strobe
+ clk cmp_raw code0 code1 code2 code3 code4 code5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5
+ sense_en sense_enb chop chopb clk_cmp cmp vdd vss

* dac steering gates, true and complement from one buffered node
XB0 code0 ctl_code0 vdd vss sg13g2_buf_1 ; 1 um of switch gate
XI0 codeb0 code0 vdd vss sg13g2_inv_1 ; same load as code0
XB1 code1 ctl_code1 vdd vss sg13g2_buf_1 ; 2 um of switch gate
XI1 codeb1 code1 vdd vss sg13g2_inv_1 ; same load as code1
XB2 code2 ctl_code2 vdd vss sg13g2_buf_1 ; 4 um of switch gate
XI2 codeb2 code2 vdd vss sg13g2_inv_1 ; same load as code2
XB3 code3 ctl_code3 vdd vss sg13g2_buf_2 ; 8 um of switch gate
XI3 codeb3 code3 vdd vss sg13g2_inv_2 ; same load as code3
XB4 code4 ctl_code4 vdd vss sg13g2_buf_2 ; 16 um of switch gate
XI4 codeb4 code4 vdd vss sg13g2_inv_2 ; same load as code4
XB5 code5 ctl_code5 vdd vss sg13g2_buf_4 ; 32 um of switch gate
XI5 codeb5 code5 vdd vss sg13g2_inv_4 ; same load as code5

* sensor enable, drives the wide drain switches of the replicas and sources
XBS sen_int ctl_sense_en vdd vss sg13g2_buf_2 ; isolates the controller output
XBSE sense_en sen_int vdd vss sg13g2_buf_8 ; about 1 pf of switch gate
XISB senb_int sen_int vdd vss sg13g2_inv_2 ; complement, one stage later
XBSB sense_enb senb_int vdd vss sg13g2_buf_8 ; about 1 pf of pmos switch gate

* chop steering, true and complement
XBH chop_int ctl_chop vdd vss sg13g2_buf_2 ; isolates the controller output
XBHT chop chop_int vdd vss sg13g2_buf_4 ; steering switch gates of the sensor
XIH chopb_int chop_int vdd vss sg13g2_inv_2 ; complement
XBHB chopb chopb_int vdd vss sg13g2_buf_4 ; same load as chop

* comparator clock in the decision cycle only
* The strobe is latched while clk is low, so a strobe that changes on the rising edge
* never clips a high phase.
XCG clk_gated clk ctl_strobe vdd vss sg13g2_lgcp_1 ; no strongarm kicks outside the decisions
XBC clk_cmp clk_gated vdd vss sg13g2_buf_4 ; tail and precharge gates, fast edges

* decision back to the controller
XBO cmp cmp_raw vdd vss sg13g2_buf_1 ; one flop input through the bridge

XCW1 sense_en vss cparasitic c=50f ; route across the sensor
XCW2 sense_enb vss cparasitic c=50f ; same as xcw1
XCW3 chop vss cparasitic c=50f ; same as xcw1
XCW4 chopb vss cparasitic c=50f ; same as xcw1

.ends logic_io
