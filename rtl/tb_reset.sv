`timescale 1ns / 1ps

module tb_reset;

  localparam int WIDTH = 6;
  localparam int SEARCH_CYCLES = 61;
  localparam int THRESHOLD = 37;
  localparam logic [WIDTH-1:0] RESET_CODE = 6'b100000;
  localparam realtime PERIOD = 100ns;

  logic             clk = 1'b0;
  logic             rst_n;
  logic             cmp;
  logic [WIDTH-1:0] code;
  logic             sense_en;
  logic             chop;
  logic             strobe;
  logic             done;

  int samples = 0;
  int unknown_bits = 0;
  int wrong_outputs = 0;

  sar_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .code     (code),
    .sense_en (sense_en),
    .chop     (chop),
    .strobe   (strobe),
    .done     (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator stand-in, high above the threshold code until chop reverses it
  always_comb cmp = (code > THRESHOLD) ^ chop;

  task automatic sample(input string phase, input bit in_reset, input bit finished);
    logic [WIDTH+3:0] outputs;
    outputs = {code, sense_en, chop, strobe, done};
    samples++;
    for (int i = 0; i < WIDTH + 4; i++) begin
      if ($isunknown(outputs[i])) begin
        unknown_bits++;
        $display("%t %s: output bit %0d of {code, sense_en, chop, strobe, done} is %b",
                 $realtime, phase, i, outputs[i]);
      end
    end
    if (in_reset && outputs !== {RESET_CODE, 4'b0000}) begin
      wrong_outputs++;
      $display("%t %s: code %b sense_en %b chop %b strobe %b done %b, not the reset values",
               $realtime, phase, code, sense_en, chop, strobe, done);
    end
    if (finished && outputs !== {WIDTH'(THRESHOLD), 4'b0001}) begin
      wrong_outputs++;
      $display("%t %s: code %b sense_en %b chop %b strobe %b done %b after the search",
               $realtime, phase, code, sense_en, chop, strobe, done);
    end
  endtask

  task automatic run_search(input string phase);
    for (int cycle = 0; cycle < SEARCH_CYCLES + 10; cycle++) begin
      @(negedge clk);
      sample(phase, 1'b0, cycle > SEARCH_CYCLES);
    end
  endtask

  initial begin
    // rst_n goes from x to 0 at 1 ns so the asynchronous reset sees a falling edge
    // whatever the order in which the processes start at time 0
    rst_n = 1'bx;
    #1ns rst_n = 1'b0;

    // held in reset, before any clock edge and then over several cycles
    #1ns sample("reset before the first clock edge", 1'b1, 1'b0);
    repeat (5) begin
      @(negedge clk);
      sample("reset held", 1'b1, 1'b0);
    end

    // release in the low phase, search to done and beyond
    #(PERIOD / 4) rst_n = 1'b1;
    run_search("first search");

    // reset after done, then again in the middle of a search, away from any clock edge
    #(PERIOD / 4) rst_n = 1'b0;
    #1ns sample("reset after done", 1'b1, 1'b0);
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (SEARCH_CYCLES / 2) begin
      @(negedge clk);
      sample("interrupted search", 1'b0, 1'b0);
    end
    #(PERIOD / 3) rst_n = 1'b0;
    #1ns sample("reset during a search", 1'b1, 1'b0);
    repeat (3) begin
      @(negedge clk);
      sample("reset held again", 1'b1, 1'b0);
    end
    #(PERIOD / 4) rst_n = 1'b1;
    run_search("last search");

    $display("reset test: %0d unknown output bits, %0d wrong outputs, %0d samples",
             unknown_bits, wrong_outputs, samples);
    $finish;
  end

endmodule
