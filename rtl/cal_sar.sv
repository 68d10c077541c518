// Offset calibration sequencer
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       trim_override,
    input  logic [5:0] trim_in,
    input  logic       rate,
    output logic [5:0] trim,
    output logic       half,
    output logic       cclk,
    output logic       cal_done,
    output logic       rate_q
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam int SETTLE_CLOCKS = 4;

  typedef enum logic [1:0] {
    SETTLE,
    TRIAL,
    DECIDE,
    DONE
  } state_t;

  state_t      state;
  logic [1:0]  settle_count;
  logic [2:0]  bit_index;
  logic [1:0]  reset_sync;
  logic        run_n;
  logic        strobe_enable;

  // Synchronise reset release
  // The pad reset asserts at once and releases two clocks later, so no flop
  // of the sequencer sees a recovery violation from the asynchronous pin.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Hold the range from reset release
  // The latch is open only while the pad reset is low and closes at its
  // release, and the analog takes the range from it alone. The range is then in
  // place before the reference filter and the AGC are let go, and the settle
  // count runs after the last change of range. A change of RATE while data runs
  // waits for the next reset, so every change of range is followed by a
  // calibration.
  always_latch begin
    if (!rst_n) rate_q <= rate;
  end

  // Sequence settle, trials and decisions
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state        <= SETTLE;
      settle_count <= '0;
      bit_index    <= 3'd5;
      trim         <= MID_CODE;
      half         <= 1'b0;
      cal_done     <= 1'b0;
    end else if (trim_override) begin
      state    <= DONE;
      trim     <= trim_in;
      half     <= 1'b0;
      cal_done <= 1'b1;
    end else begin
      case (state)
        SETTLE: begin
          half <= 1'b1;
          if (settle_count == 2'(SETTLE_CLOCKS - 1)) begin
            state     <= TRIAL;
            trim      <= MID_CODE;
            bit_index <= 3'd5;
          end else begin
            settle_count <= settle_count + 2'd1;
          end
        end

        TRIAL: state <= DECIDE;

        DECIDE: begin
          if (comp) trim[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state    <= DONE;
            half     <= 1'b0;
            cal_done <= 1'b1;
          end else begin
            trim[bit_index-3'd1] <= 1'b1;
            bit_index            <= bit_index - 3'd1;
            state                <= TRIAL;
          end
        end

        default: ;
      endcase
    end
  end

  // Gate the comparator clock
  // The enable changes only while clk is low, so the AND gate passes whole
  // clock pulses. The pulse starts one clock after the trial code is set and
  // the decision is taken one clock after that, while the latch holds q.
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) strobe_enable <= 1'b0;
    else strobe_enable <= (state == TRIAL) && !trim_override;
  end

  assign cclk = clk & strobe_enable;

endmodule
