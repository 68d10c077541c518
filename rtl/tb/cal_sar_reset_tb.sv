// Reset test of the calibration sequencer
`timescale 1ns / 1ps

// One sequencer with its own reset pin, comparator and inputs
//
// The reset reaches trim, half, cal_done and the strobe enable asynchronously
// through the synchroniser's clear, and rate_q takes the RATE pin while the
// clear holds, so every output must be known a fixed time after the pin falls,
// not only once the release has passed the two synchroniser flops. Checking starts CHECK_DELAY after the first assertion
// and runs to a few clocks past the second CAL_DONE.
module reset_case #(
    parameter real PHASE = 0.0,
    parameter int  MODE = 0,
    parameter int  PLANTED = 45,
    parameter bit  RATE = 1'b0
) (
    input  logic clk,
    output int   unknown_outputs,
    output int   unknown_before_reset,
    output int   samples,
    output bit   ended,
    output bit   finished,
    output bit   code_found
);

  localparam real CLOCK_PERIOD = 40.0;
  localparam real CHECK_DELAY = 0.1;
  localparam int WATCHDOG_CLOCKS = 40;
  localparam int TAIL_CLOCKS = 3;

  logic       rst_n;
  logic       comp;
  logic       trim_override;
  logic [5:0] trim_in;
  logic [5:0] trim;
  logic       half;
  logic       cclk;
  logic       cal_done;
  bit         checking = 1'b0;
  bit         asserted = 1'b0;
  int         first_strobes = 0;

  logic       rate = RATE;
  logic       rate_q;

  cal_sar dut (.clk, .rst_n, .comp, .trim_override, .trim_in, .rate, .trim, .half, .cclk, .cal_done, .rate_q);

  // Latch the trial against the planted code on each strobe
  // The answer comes 1 ns after the strobe, while the latch of the real
  // comparator resolves, and holds until the next strobe.
  always @(posedge cclk) begin
    first_strobes++;
    comp <= #1 (trim > PLANTED);
  end

  // Count unknown output bits 1 ps after every clock edge
  task automatic sample();
    if (checking) begin
      samples++;
      unknown_outputs += $countbits({trim, half, cclk, cal_done, rate_q}, 1'bx, 1'bz);
    end else if (!asserted) begin
      unknown_before_reset += $countbits({trim, half, cclk, cal_done, rate_q}, 1'bx, 1'bz);
    end
  endtask

  always @(clk) begin
    #0.001;
    sample();
  end

  // Wait for CAL_DONE with a watchdog in clocks
  task automatic wait_done(output bit done);
    done = 1'b0;
    for (int count = 0; count < WATCHDOG_CLOCKS && !done; count++) begin
      @(posedge clk);
      #1;
      done = cal_done === 1'b1;
    end
  endtask

  task automatic reset_pulse(input int hold_clocks);
    rst_n = 1'b0;
    asserted = 1'b1;
    #(CHECK_DELAY) checking = 1'b1;
    sample();
    repeat (hold_clocks) @(posedge clk);
    #(PHASE) rst_n = 1'b1;
  endtask

  initial begin
    bit done;
    unknown_outputs = 0;
    unknown_before_reset = 0;
    samples = 0;
    ended = 1'b0;
    finished = 1'b0;
    code_found = 1'b0;

    // Power up with every flop unknown and the pin floating
    // Mode 0 holds the inputs legal, mode 1 leaves TRIM_IN unknown through
    // the search and comp unknown until the first strobe answers, and mode 2
    // runs under the override.
    rst_n = 1'bz;
    trim_override = MODE == 2;
    trim_in = MODE == 1 ? 6'bx : (MODE == 2 ? 6'd45 : 6'd17);
    comp = MODE == 1 ? 1'bx : 1'b0;

    // Assert reset at the case's phase after the third rising edge
    repeat (3) @(posedge clk);
    #(PHASE) reset_pulse(5);

    // Run a calibration, then reset again during the search
    wait_done(done);
    if (done) begin
      repeat (TAIL_CLOCKS) @(posedge clk);
      #(PHASE) reset_pulse(3);
      repeat (10) @(posedge clk);
      #(PHASE) reset_pulse(2);
      if (MODE == 1) comp = 1'bx;
      wait_done(done);
    end
    if (done) begin
      code_found = MODE == 2 ? trim === 6'd45 : trim === 6'(PLANTED);
      repeat (TAIL_CLOCKS) @(posedge clk);
    end
    checking = 1'b0;
    finished = done;
    ended = 1'b1;
  end

endmodule

module cal_sar_reset_tb;

  localparam real CLOCK_PERIOD = 40.0;
  localparam int PHASE_COUNT = 10;
  localparam int MODE_COUNT = 3;
  localparam int RATE_COUNT = 2;
  localparam int OUTPUT_BITS = 10;
  localparam int WATCHDOG_CLOCKS = 200;

  // Phases of the reset edges after a rising clock edge, in ns
  // They land on both clock edges, 1 ps either side of each, and between.
  function automatic real phase_of(input int index);
    case (index)
      0: return 0.0;
      1: return 0.001;
      2: return 39.999;
      3: return 5.0;
      4: return 10.0;
      5: return 19.999;
      6: return 20.0;
      7: return 20.001;
      8: return 30.0;
      default: return 35.0;
    endcase
  endfunction

  logic clk;
  int   unknown_outputs[PHASE_COUNT][MODE_COUNT][RATE_COUNT];
  int   unknown_before_reset[PHASE_COUNT][MODE_COUNT][RATE_COUNT];
  int   samples[PHASE_COUNT][MODE_COUNT][RATE_COUNT];
  bit   ended[PHASE_COUNT][MODE_COUNT][RATE_COUNT];
  bit   finished[PHASE_COUNT][MODE_COUNT][RATE_COUNT];
  bit   code_found[PHASE_COUNT][MODE_COUNT][RATE_COUNT];

  // Run the 25 MHz clock from an unknown start
  initial begin
    clk = 1'bx;
    #(CLOCK_PERIOD / 4) clk = 1'b0;
    forever #(CLOCK_PERIOD / 2) clk = ~clk;
  end

  for (genvar phase = 0; phase < PHASE_COUNT; phase++) begin : phases
    for (genvar mode = 0; mode < MODE_COUNT; mode++) begin : modes
      for (genvar rate = 0; rate < RATE_COUNT; rate++) begin : rates
        reset_case #(
            .PHASE(phase_of(phase)),
            .MODE (mode),
            .RATE (1'(rate))
        ) run (
            .clk                 (clk),
            .unknown_outputs     (unknown_outputs[phase][mode][rate]),
            .unknown_before_reset(unknown_before_reset[phase][mode][rate]),
            .samples             (samples[phase][mode][rate]),
            .ended               (ended[phase][mode][rate]),
            .finished            (finished[phase][mode][rate]),
            .code_found          (code_found[phase][mode][rate])
        );
      end
    end
  end

  initial begin
    int total, total_before;
    int rate_samples[RATE_COUNT];
    bit incomplete;
    total = 0;
    total_before = 0;
    rate_samples = '{0, 0};
    incomplete = 1'b0;

    $display("cal_sar_reset_tb: %0d reset phases, %0d input modes, RATE low and high", PHASE_COUNT, MODE_COUNT);

    // Wait for every case to end, with a watchdog in clocks
    for (int count = 0; count < WATCHDOG_CLOCKS; count++) begin
      bit all_ended;
      @(posedge clk);
      all_ended = 1'b1;
      for (int phase = 0; phase < PHASE_COUNT; phase++)
        for (int mode = 0; mode < MODE_COUNT; mode++)
          for (int rate = 0; rate < RATE_COUNT; rate++) all_ended &= ended[phase][mode][rate];
      if (all_ended) break;
    end

    foreach (unknown_outputs[phase, mode, rate]) begin
      total += unknown_outputs[phase][mode][rate];
      total_before += unknown_before_reset[phase][mode][rate];
      rate_samples[rate] += samples[phase][mode][rate];
      if (!finished[phase][mode][rate]) begin
        incomplete = 1'b1;
        $display("MISS phase %.3f ns mode %0d rate %0d: CAL_DONE did not rise", phase_of(phase), mode, rate);
      end else if (!code_found[phase][mode][rate]) begin
        $display("NOTE phase %.3f ns mode %0d rate %0d: final code differs from the planted code", phase_of(phase),
                 mode, rate);
      end
      if (unknown_outputs[phase][mode][rate] != 0)
        $display("FAIL phase %.3f ns mode %0d rate %0d: %0d unknown output bits", phase_of(phase), mode, rate,
                 unknown_outputs[phase][mode][rate]);
    end

    // A case that never finished checked too little, so no count is printed
    $display("cal_sar_reset_tb: %0d samples of %0d output bits after reset, %0d unknown bits before the first reset",
             rate_samples[0] + rate_samples[1], OUTPUT_BITS, total_before);
    $display("cal_sar_reset_tb: %0d samples with RATE low and %0d with RATE high", rate_samples[0], rate_samples[1]);
    if (incomplete) $fatal(1, "cal_sar_reset_tb: a calibration did not finish");
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
