module sar_ctrl #(
  parameter int WIDTH = 6,
  parameter int SETTLE_CYCLES = 6,
  parameter int CHOP_SETTLE_CYCLES = 4,
  parameter int HOLD_CYCLES = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             cmp,
  output logic [WIDTH-1:0] code,
  output logic             sense_en,
  output logic             chop,
  output logic             strobe,
  output logic             done
);

  localparam int SETTLE_MAX = (SETTLE_CYCLES > CHOP_SETTLE_CYCLES) ? SETTLE_CYCLES : CHOP_SETTLE_CYCLES;
  localparam int COUNT_MAX = (SETTLE_MAX > HOLD_CYCLES) ? SETTLE_MAX : HOLD_CYCLES;
  localparam int COUNT_WIDTH = (COUNT_MAX > 2) ? $clog2(COUNT_MAX) : 2;
  localparam logic [WIDTH-1:0] MSB = {1'b1, {(WIDTH - 1){1'b0}}};

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    TRIAL,
    LOCKED
  } state_t;

  state_t                 state;
  logic [1:0]             release_sync;
  logic [COUNT_WIDTH-1:0] count;
  logic [WIDTH-1:0]       trial;
  logic [WIDTH-1:0]       decided;
  logic [WIDTH-1:0]       first;
  logic [WIDTH-1:0]       held;

  // rst_n is released asynchronously to clk, so the search only starts once
  // the release has passed two flops. this adds two cycles to the search.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= '0;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  // drop the trial bit when gm is above target, arm the next one.
  // chop reverses the sensor in pass 2, so a high cmp then keeps the bit.
  always_comb begin
    decided = (cmp ^ chop) ? (code & ~trial) : code;
    decided = decided | (trial >> 1);
  end

  // mean of the two passes, rounded half up. the operands are widened by a
  // bit so the sum keeps its carry.
  assign held = WIDTH'(({1'b0, first} + {1'b0, decided} + 1'b1) >> 1);

  // strobe is high in the cycle before the decision cycle, where logic_io
  // latches it, so the comparator fires once a trial. HOLD_CYCLES must be
  // at least 2.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      trial    <= MSB;
      code     <= MSB;
      first    <= '0;
      sense_en <= 1'b0;
      chop     <= 1'b0;
      strobe   <= 1'b0;
      done     <= 1'b0;
    end else begin
      strobe <= 1'b0;
      case (state)
        IDLE: begin
          if (release_sync[1]) begin
            state    <= SETTLE;
            count    <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
            sense_en <= 1'b1;
          end
        end

        SETTLE: begin
          if (count == '0) begin
            state  <= TRIAL;
            count  <= COUNT_WIDTH'(HOLD_CYCLES - 1);
            strobe <= (HOLD_CYCLES == 2);
          end else begin
            count <= count - 1'b1;
          end
        end

        TRIAL: begin
          if (count != '0) begin
            count  <= count - 1'b1;
            strobe <= (count == COUNT_WIDTH'(2));
          end else if (!trial[0]) begin
            code   <= decided;
            trial  <= trial >> 1;
            count  <= COUNT_WIDTH'(HOLD_CYCLES - 1);
            strobe <= (HOLD_CYCLES == 2);
          end else if (!chop) begin
            // end of pass 1, back to mid code while the sensor reverses
            first <= decided;
            code  <= MSB;
            trial <= MSB;
            chop  <= 1'b1;
            state <= SETTLE;
            count <= COUNT_WIDTH'(CHOP_SETTLE_CYCLES - 1);
          end else begin
            code     <= held;
            state    <= LOCKED;
            sense_en <= 1'b0;
            chop     <= 1'b0;
            done     <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
