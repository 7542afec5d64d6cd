// in = {clk, rst_n, cmp}, out = {code[5:0], sense_en, done}
// d_cosim connects the msb of each vector to the first node of its list
module sar_cosim (
  input  logic [2:0] in,
  output logic [7:0] out
);

  sar_ctrl controller (
    .clk      (in[2]),
    .rst_n    (in[1]),
    .cmp      (in[0]),
    .code     (out[7:2]),
    .sense_en (out[1]),
    .done     (out[0])
  );

endmodule
