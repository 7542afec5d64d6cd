// in = {clk, rst_n, cmp}, out = {code[5:0], sense_en, chop, strobe, done}
// d_cosim connects the msb of each vector to the first node of its list
module sar_cosim (
  input  logic [2:0] in,
  output logic [9:0] out
);

  sar_ctrl controller (
    .clk      (in[2]),
    .rst_n    (in[1]),
    .cmp      (in[0]),
    .code     (out[9:4]),
    .sense_en (out[3]),
    .chop     (out[2]),
    .strobe   (out[1]),
    .done     (out[0])
  );

endmodule
