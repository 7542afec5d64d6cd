module sar_ctrl (clk,
    cmp);
 input clk;
 input cmp;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_tiehi \release_sync[0]$_DFF_PN0__1  (.L_HI(net));
endmodule
