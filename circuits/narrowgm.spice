* narrowgm top level, wiring only

.subckt narrowgm rfin rfout vdd vss iref code0 code1 code2 code3 code4 code5 sense_en chop strobe clk cmp
xio code0 code1 code2 code3 code4 code5 sense_en chop strobe clk cmp_raw
+ dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcodeb0 dcodeb1 dcodeb2 dcodeb3 dcodeb4 dcodeb5
+ sen senb dchop dchopb clk_cmp cmp vdd vss logic_io
xbias iref vbp vdd vss bias_ref
xdac dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcodeb0 dcodeb1 dcodeb2 dcodeb3 dcodeb4 dcodeb5
+ vbp vbias vdd vss dac6
xcore gate src drain vcas vbias gate_a gate_b drain_a drain_b vss lna_core
xsen vbias gate_a gate_b drain_a drain_b node_a node_b iref sen senb dchop dchopb vdd vss gm_sensor
xcmp node_a node_b clk_cmp cmp_raw vbp senb vdd vss strongarm
xpas rfin gate src drain rfout vcas vbias vdd vss lna_passives
.ends narrowgm
