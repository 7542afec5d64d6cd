module sar_ctrl #(
  parameter int WIDTH = 6,
  parameter int SETTLE_CYCLES = 4,
  parameter int HOLD_CYCLES = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             cmp,
  output logic [WIDTH-1:0] code,
  output logic             sense_en,
  output logic             done
);

  localparam int COUNT_MAX = (SETTLE_CYCLES > HOLD_CYCLES) ? SETTLE_CYCLES : HOLD_CYCLES;
  localparam int COUNT_WIDTH = (COUNT_MAX > 1) ? $clog2(COUNT_MAX) : 1;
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

  // rst_n is released asynchronously to clk, so the search only starts once
  // the release has passed two flops. this adds two cycles to the search.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= '0;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  // drop the trial bit when gm is above target, arm the next one
  always_comb begin
    decided = cmp ? (code & ~trial) : code;
    decided = decided | (trial >> 1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      trial    <= MSB;
      code     <= MSB;
      sense_en <= 1'b0;
      done     <= 1'b0;
    end else begin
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
            state <= TRIAL;
            count <= COUNT_WIDTH'(HOLD_CYCLES - 1);
          end else begin
            count <= count - 1'b1;
          end
        end

        TRIAL: begin
          if (count == '0) begin
            code  <= decided;
            trial <= trial >> 1;
            count <= COUNT_WIDTH'(HOLD_CYCLES - 1);
            if (trial[0]) begin
              state    <= LOCKED;
              sense_en <= 1'b0;
              done     <= 1'b1;
            end
          end else begin
            count <= count - 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
