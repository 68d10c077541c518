// Calibration testbench around the receiver model
`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real CLOCK_PERIOD = 40.0;
  localparam real RELEASE_PHASE = 10.0;
  localparam int CAL_CLOCKS = 18;
  localparam int OVERRIDE_CLOCKS = 3;
  localparam int WATCHDOG_CLOCKS = 40;
  localparam int HOLD_CLOCKS = 2;
  localparam int SEARCH_STROBES = 6;
  localparam int MID_CODE = 32;
  localparam real NOISE_SIGMAS = 4.0;
  localparam int RUN_CLOCKS = 4;

  real        i_pd;
  logic       clk;
  logic       rst_n;
  logic       agc_en;
  logic       trim_override;
  logic [5:0] trim_in;
  real        v_out;
  logic [5:0] trim;
  logic       cal_done;
  logic       cclk;
  logic       rate = 1'b0;
  logic       rate_q;

  hubward_rx_model dut (
      .i_pd         (i_pd),
      .clk          (clk),
      .rst_n        (rst_n),
      .agc_en       (agc_en),
      .trim_override(trim_override),
      .trim_in      (trim_in),
      .rate         (rate),
      .v_out        (v_out),
      .trim         (trim),
      .cal_done     (cal_done),
      .cclk         (cclk),
      .rate_q       (rate_q)
  );

  // Case list, one entry per queue
  // Icarus has no unpacked structs, so the fields of a case sit in parallel queues.
  bit         case_override[$];
  string      case_group[$];
  real        case_offset_steps[$];
  real        case_comparator_v[$];
  bit         case_noise[$];
  int         case_seed[$];
  bit         case_agc[$];
  logic [5:0] case_code[$];
  int         case_rate_move[$];

  int      failures = 0;
  int      cases_run = 0;
  int      strobes = 0;
  realtime done_at = 0;
  real     worst_residual_steps = 0.0;
  int      releases[2] = '{0, 0};

  // RATE_Q must not move while it is held
  bit rate_held_watch = 1'b0;
  int rate_slips = 0;
  always @(rate_q) if (rate_held_watch) rate_slips++;

  // Run the 25 MHz clock
  initial clk = 1'b0;
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Count strobes and time CAL_DONE
  always @(posedge cclk) strobes++;
  always @(posedge cal_done) done_at = $realtime;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Transimpedance from the input to the comparator, which reads OUTP minus OUTN
  function automatic real comparator_gain();
    return dut.tia_zt_ohm * dut.lim1_gain * dut.lim2_gain * dut.lim3_gain * dut.buffer_gain;
  endfunction

  // Input current that moves OUTP minus OUTN by v, back through each stage's tanh
  // A large comparator offset sits where the stages compress, so the small-signal gain
  // understates its share by a fraction of a percent at 20 mV.
  function automatic real comparator_share_a(input real v);
    real level;
    level = unclipped(v, dut.buffer_swing_v / 2.0) / dut.buffer_gain;
    level = unclipped(level, dut.lim3_clip_v) / dut.lim3_gain;
    level = unclipped(level, dut.lim2_clip_v) / dut.lim2_gain;
    level = unclipped(level, dut.lim1_clip_v) / dut.lim1_gain;
    return magnitude(level) / dut.tia_zt_ohm;
  endfunction

  function automatic real unclipped(input real v, input real clip_v);
    return clip_v * $atanh(v / clip_v);
  endfunction

  // Model figures of the range that the case's RATE selects
  function automatic real range_step();
    return rate === 1'b1 ? dut.dac_step_a_fast : dut.dac_step_a;
  endfunction

  function automatic real range_half();
    return rate === 1'b1 ? dut.dac_half_a_fast : dut.dac_half_a;
  endfunction

  function automatic real range_systematic();
    return rate === 1'b1 ? dut.systematic_offset_a_fast : dut.systematic_offset_a;
  endfunction

  // Offset that the search sees, planted plus the model's systematic part, in DAC steps
  function automatic real seen_steps(input real offset_steps);
    return offset_steps + range_systematic() / range_step();
  endfunction

  // Lowest trial code that the comparator calls high, before saturation
  // A trial trips when the offset, the code's correction and the half-step cell together turn positive, so the
  // SAR keeps the highest code below that point.
  function automatic real threshold_code(input real offset_steps);
    return MID_CODE - seen_steps(offset_steps) + range_half() / range_step();
  endfunction

  function automatic int expected_code(input real offset_steps);
    real ideal;
    ideal = $floor(threshold_code(offset_steps));
    if (ideal < 0.0) return 0;
    if (ideal > 63.0) return 63;
    return $rtoi(ideal);
  endfunction

  function automatic bit in_range(input real offset_steps);
    return threshold_code(offset_steps) >= 0.0 && threshold_code(offset_steps) < 64.0;
  endfunction

  function automatic void add_case(input bit override, input string group, input real offset_steps,
                                   input real comparator_v, input bit noise, input int seed, input bit agc,
                                   input logic [5:0] code);
    case_override.push_back(override);
    case_group.push_back(group);
    case_offset_steps.push_back(offset_steps);
    case_comparator_v.push_back(comparator_v);
    case_noise.push_back(noise);
    case_seed.push_back(seed);
    case_agc.push_back(agc);
    case_code.push_back(code);
    case_rate_move.push_back(-1);
  endfunction

  function automatic void add_search(input string group, input real offset_steps, input real comparator_v = 0.0,
                                     input bit noise = 1'b0, input int seed = 1, input bit agc = 1'b1);
    add_case(1'b0, group, offset_steps, comparator_v, noise, seed, agc, 6'd0);
  endfunction

  function automatic void add_override(input logic [5:0] code, input real offset_steps);
    add_case(1'b1, "override", offset_steps, 0.0, 1'b0, 1, 1'b1, code);
  endfunction

  function automatic void add_rate(input real offset_steps);
    add_case(1'b0, "rate", offset_steps, 0.0, 1'b0, 1, 1'b1, 6'd0);
  endfunction

  // Move RATE at the release of reset, or whole clocks after it
  function automatic void add_rate_release(input real offset_steps, input int clocks);
    add_case(1'b0, "rate_release", offset_steps, 0.0, 1'b0, 1, 1'b1, 6'd0);
    case_rate_move[case_rate_move.size() - 1] = clocks;
  endfunction

  task automatic record(input string label, input string problems);
    cases_run++;
    if (problems.len() > 0) begin
      failures++;
      $display("FAIL %s:%s", label, problems);
    end
    $fflush;
  endtask

  // Check RATE_Q, and that it has not moved since the release
  task automatic check_rate(input logic expected, input string where, inout string problems);
    if (rate_q !== expected) problems = {problems, $sformatf(" RATE_Q %b %s, not %b;", rate_q, where, expected)};
    if (rate_held_watch && rate_slips != 0)
      problems = {problems, $sformatf(" RATE_Q moved %0d times %s;", rate_slips, where)};
    rate_slips = 0;
  endtask

  // Assert reset 5 ns after a rising edge and hold it one clock
  // Every case moves RATE to the other state 1 ns after the edge, while data
  // still runs, so RATE_Q must keep the previous case's value until the pad
  // reset falls, and the release must take the new one.
  task automatic enter_reset(input int index, input bit rate_value, inout string problems);
    @(posedge clk);
    #1 rate = rate_value;
    #4;
    if (rate_held_watch && rate_slips != 0)
      problems = {problems, $sformatf(" RATE_Q moved %0d times before reset;", rate_slips)};
    rate_held_watch = 1'b0;
    rst_n = 1'b0;
    trim_override = case_override[index];
    trim_in = case_code[index];
    agc_en = case_agc[index];
    dut.offset_a = case_offset_steps[index] * range_step();
    dut.comparator_offset_v = case_comparator_v[index];
    dut.noise_on = case_noise[index];
    dut.seed = case_seed[index];
    #1 check_rate(rate, "with reset asserted", problems);
    @(posedge clk);
  endtask

  // Release reset and follow the sequence clock by clock
  // Each step samples 1 ns after the rising edge, so the flops have settled.
  task automatic release_and_watch(output int done_edge, output realtime release_at, output int search_strobes,
                                   output int late_strobes, output logic [5:0] code_at_done, output bit code_moved);
    done_edge = 0;
    search_strobes = 0;
    code_at_done = 'x;
    code_moved = 1'b0;
    #(RELEASE_PHASE) rst_n = 1'b1;
    release_at = $realtime;
    releases[rate]++;
    rate_slips = 0;
    rate_held_watch = 1'b1;
    strobes = 0;
    done_at = 0;
    for (int edge_count = 1; edge_count <= WATCHDOG_CLOCKS; edge_count++) begin
      @(posedge clk);
      #1;
      if (done_edge == 0 && cal_done === 1'b1) begin
        done_edge = edge_count;
        search_strobes = strobes;
        code_at_done = trim;
      end else if (done_edge != 0 && trim_override === 1'b0 && trim !== code_at_done) begin
        code_moved = 1'b1;
      end
      if (done_edge != 0 && edge_count >= done_edge + HOLD_CLOCKS) break;
    end
    if (done_edge == 0) search_strobes = strobes;
    late_strobes = strobes - search_strobes;
  endtask

  // Calibrate against one planted offset and check the outcome
  task automatic calibrate(input int index);
    int done_edge, search_strobes, late_strobes, code, expected, tolerance;
    realtime release_at;
    logic [5:0] code_at_done;
    bit code_moved;
    string problems, label;
    real step_a, half_steps, clean_steps, remaining_steps, bound_steps, expected_delay;
    bit rate_value;

    problems = "";
    rate_value = !rate;
    enter_reset(index, rate_value, problems);
    step_a = range_step();
    if (trim !== 6'(MID_CODE)) problems = {problems, $sformatf(" code %0d in reset, not %0d;", trim, MID_CODE)};

    release_and_watch(done_edge, release_at, search_strobes, late_strobes, code_at_done, code_moved);

    // Check timing and strobes
    expected_delay = (CAL_CLOCKS - 1) * CLOCK_PERIOD + (CLOCK_PERIOD - RELEASE_PHASE);
    if (done_edge == 0) begin
      problems = {problems, $sformatf(" no CAL_DONE within %0d clocks;", WATCHDOG_CLOCKS)};
    end else begin
      if (done_edge != CAL_CLOCKS)
        problems = {problems, $sformatf(" CAL_DONE on clock %0d, not %0d;", done_edge, CAL_CLOCKS)};
      if (magnitude(done_at - release_at - expected_delay) > 0.001)
        problems = {problems, $sformatf(" CAL_DONE %.3f ns after release, not %.3f;",
                                        done_at - release_at, expected_delay)};
    end
    if (search_strobes != SEARCH_STROBES)
      problems = {problems, $sformatf(" %0d strobes, not %0d;", search_strobes, SEARCH_STROBES)};
    if (late_strobes != 0) problems = {problems, $sformatf(" %0d strobes after CAL_DONE;", late_strobes)};
    if (code_moved) problems = {problems, " code moved after CAL_DONE;"};
    check_rate(rate_value, "after the search", problems);

    // Check the code and the residual, in steps
    // A code above mid-code corrects a negative offset, and the half step is off after CAL_DONE. The search
    // leaves the residual between the half-step cell less one step and the half-step cell, so it may reach
    // half a step widened by the cell's own error, plus the comparator's offset referred to the input, plus
    // four sigma of the input noise when it is on. The code may land as many steps from the ideal one as
    // those extras allow.
    if ($isunknown(code_at_done)) begin
      problems = {problems, " code unknown;"};
    end else begin
      code = code_at_done;
      expected = expected_code(case_offset_steps[index]);
      remaining_steps = seen_steps(case_offset_steps[index]) + code - MID_CODE;
      half_steps = range_half() / step_a;
      clean_steps = half_steps > 1.0 - half_steps ? half_steps : 1.0 - half_steps;
      bound_steps = clean_steps + comparator_share_a(case_comparator_v[index]) / step_a
                    + (case_noise[index] ? NOISE_SIGMAS * dut.noise_a / step_a : 0.0);
      tolerance = $rtoi($ceil(bound_steps - clean_steps - 1e-9));
      if (tolerance == 0 && code != expected)
        problems = {problems, $sformatf(" code %0d, expected %0d;", code, expected)};
      else if (code < expected - tolerance || code > expected + tolerance)
        problems = {problems, $sformatf(" code %0d, expected %0d within %0d;", code, expected, tolerance)};
      if (in_range(case_offset_steps[index])) begin
        if (case_comparator_v[index] == 0.0 && !case_noise[index] && magnitude(remaining_steps) > worst_residual_steps)
          worst_residual_steps = magnitude(remaining_steps);
        if (magnitude(remaining_steps) > bound_steps + 1e-9)
          problems = {problems, $sformatf(" residual %.4f uA beyond %.4f uA;", remaining_steps * step_a * 1e6,
                                          bound_steps * step_a * 1e6)};
      end
    end

    label = $sformatf("%s offset %+.3f uA comparator %+.1f mV noise %0d seed %0d agc %0d rate %0d",
                      case_group[index], case_offset_steps[index] * step_a * 1e6, case_comparator_v[index] * 1e3,
                      case_noise[index], case_seed[index], case_agc[index], rate_value);
    $display("cal_sar_tb: %s, code %0d", label, code_at_done);
    record(label, problems);
  endtask

  // Hold the override and check that TRIM follows TRIM_IN
  task automatic overridden(input int index);
    int done_edge, search_strobes, late_strobes;
    realtime release_at;
    logic [5:0] code_at_done, next_code;
    bit code_moved, rate_value;
    string problems, label;

    problems = "";
    rate_value = !rate;
    enter_reset(index, rate_value, problems);

    release_and_watch(done_edge, release_at, search_strobes, late_strobes, code_at_done, code_moved);
    if (done_edge != OVERRIDE_CLOCKS)
      problems = {problems, $sformatf(" CAL_DONE on clock %0d, not %0d;", done_edge, OVERRIDE_CLOCKS)};
    if (code_at_done !== case_code[index])
      problems = {problems, $sformatf(" TRIM %0d, not TRIM_IN %0d;", code_at_done, case_code[index])};
    if (code_moved) problems = {problems, " TRIM moved with TRIM_IN held;"};

    // Move TRIM_IN with the override held
    next_code = case_code[index] ^ 6'b010101;
    @(negedge clk) trim_in = next_code;
    @(posedge clk) #1;
    if (trim !== next_code) problems = {problems, $sformatf(" TRIM %0d after TRIM_IN moved to %0d;", trim, next_code)};
    if (cal_done !== 1'b1) problems = {problems, " CAL_DONE fell;"};

    // Wait past the end of a normal search for stray strobes
    repeat (CAL_CLOCKS - OVERRIDE_CLOCKS - HOLD_CLOCKS) @(posedge clk);
    #1;
    if (strobes != 0) problems = {problems, $sformatf(" %0d strobes under override;", strobes)};
    check_rate(rate_value, "under override", problems);

    label = $sformatf("override TRIM_IN %0d offset %+.3f uA rate %0d", case_code[index],
                      case_offset_steps[index] * range_step() * 1e6, rate_value);
    $display("cal_sar_tb: %s, TRIM %0d then %0d", label, code_at_done, trim);
    record(label, problems);
  endtask

  // Calibrate while RATE moves at the release or after it
  // The range latch closes at the release, so RATE_Q must keep the value that RATE had in reset, whether the pin
  // moves in the same time step as the release or on one of the two clocks that the reset synchroniser takes.
  task automatic rate_release(input int index);
    int done_edge, search_strobes, late_strobes, clocks;
    realtime release_at;
    logic [5:0] code_at_done;
    bit code_moved, rate_value;
    string problems, label;

    problems = "";
    clocks = case_rate_move[index];
    rate_value = !rate;
    enter_reset(index, rate_value, problems);
    fork
      release_and_watch(done_edge, release_at, search_strobes, late_strobes, code_at_done, code_moved);
      begin
        @(posedge rst_n);
        repeat (clocks) @(posedge clk);
        rate = !rate_value;
      end
    join
    if (done_edge != CAL_CLOCKS)
      problems = {problems, $sformatf(" CAL_DONE on clock %0d, not %0d;", done_edge, CAL_CLOCKS)};
    if (search_strobes != SEARCH_STROBES)
      problems = {problems, $sformatf(" %0d strobes, not %0d;", search_strobes, SEARCH_STROBES)};
    if (code_moved) problems = {problems, " code moved after CAL_DONE;"};
    check_rate(rate_value, $sformatf("after RATE moved %0d clocks after the release", clocks), problems);

    label = $sformatf("rate %0d, moved to %0d %0d clocks after the release", rate_value, !rate_value, clocks);
    $display("cal_sar_tb: %s, RATE_Q %b, TRIM %0d", label, rate_q, code_at_done);
    record(label, problems);
  endtask

  // Calibrate, then move RATE with data running, and take the new value at the next reset
  task automatic rate_sequence(input int index);
    int done_edge, search_strobes, late_strobes;
    realtime release_at;
    logic [5:0] code_at_done;
    bit code_moved, first_rate;
    string problems, label;

    problems = "";
    first_rate = !rate;
    enter_reset(index, first_rate, problems);

    // Toggle RATE with reset held, across a clock edge
    // An even count of toggles leaves RATE at its first value for the release.
    for (int toggle = 0; toggle < 6; toggle++) begin
      #7 rate = ~rate;
      #1 check_rate(rate, $sformatf("after toggle %0d with reset held", toggle + 1), problems);
    end
    @(posedge clk);

    release_and_watch(done_edge, release_at, search_strobes, late_strobes, code_at_done, code_moved);
    if (done_edge != CAL_CLOCKS)
      problems = {problems, $sformatf(" CAL_DONE on clock %0d, not %0d;", done_edge, CAL_CLOCKS)};
    if (search_strobes != SEARCH_STROBES)
      problems = {problems, $sformatf(" %0d strobes, not %0d;", search_strobes, SEARCH_STROBES)};
    check_rate(first_rate, "after the first search", problems);

    // Move RATE both ways with data running, on each clock phase
    for (int change = 0; change < 4; change++) begin
      if (change % 2 == 0) @(negedge clk);
      else @(posedge clk);
      #1 rate = ~rate;
      repeat (RUN_CLOCKS) @(posedge clk);
      #1 check_rate(first_rate, $sformatf("after RATE moved to %b with data running", rate), problems);
    end

    // Take the other value at the next reset
    enter_reset(index, !first_rate, problems);
    release_and_watch(done_edge, release_at, search_strobes, late_strobes, code_at_done, code_moved);
    if (done_edge != CAL_CLOCKS)
      problems = {problems, $sformatf(" CAL_DONE on clock %0d, not %0d;", done_edge, CAL_CLOCKS)};
    check_rate(!first_rate, "after the second search", problems);

    label = $sformatf("rate %0d then %0d", first_rate, !first_rate);
    $display("cal_sar_tb: %s, RATE_Q %b", label, rate_q);
    record(label, problems);
  endtask

  initial begin
    int part, parts;

    i_pd = 0.0;
    rst_n = 1'b1;
    agc_en = 1'b1;
    trim_override = 1'b0;
    trim_in = 6'd0;
    if (!$value$plusargs("part=%d", part)) part = 0;
    if (!$value$plusargs("parts=%d", parts)) parts = 1;

    // Sweep offsets in DAC steps across the range, both signs, clear of the decision thresholds
    add_search("range", -31.4);
    add_search("range", -28.3);
    add_search("range", -23.8);
    add_search("range", -19.2);
    add_search("range", -15.7);
    add_search("range", -11.1);
    add_search("range", -6.6);
    add_search("range", -2.3);
    add_search("range", -0.4);
    add_search("range", 0.3);
    add_search("range", 3.8);
    add_search("range", 7.2);
    add_search("range", 12.9);
    add_search("range", 17.4);
    add_search("range", 22.6);
    add_search("range", 27.1);
    add_search("range", 32.3);

    // Saturate the code beyond the range
    add_search("beyond", -80.3);
    add_search("beyond", -34.6);
    add_search("beyond", 34.6);
    add_search("beyond", 80.3);

    // Calibrate with the AGC off
    add_search("agc_off", 5.3, 0.0, 1'b0, 1, 1'b0);

    // Add comparator offset
    add_search("comparator", 10.3, 6e-3);
    add_search("comparator", 10.3, -6e-3);
    add_search("comparator", -9.6, 20e-3);
    add_search("comparator", -9.6, -20e-3);

    // Turn noise on with fixed seeds
    add_search("noise", 4.7, 0.0, 1'b1, 1);
    add_search("noise", 4.7, 0.0, 1'b1, 2);
    add_search("noise", 4.7, 0.0, 1'b1, 3);
    add_search("noise", -17.6, 2e-3, 1'b1, 4);

    // Override with codes at both ends and inside
    add_override(6'd0, 12.0);
    add_override(6'd45, -3.0);
    add_override(6'd63, 40.0);

    // Take RATE at reset release only
    add_rate(5.3);
    add_rate(-8.2);

    // Move RATE at the release and one and two clocks after it
    add_rate_release(3.4, 0);
    add_rate_release(-6.1, 1);
    add_rate_release(9.7, 2);

    // Run every case of this part, once the model has read its parameters
    #1;
    $display("cal_sar_tb: part %0d of %0d, step %.4f uA, half step %.4f uA, systematic offset %.4f uA", part + 1,
             parts, range_step() * 1e6, range_half() * 1e6, range_systematic() * 1e6);
    $display("cal_sar_tb: %.4g V/A from the input to the comparator, noise %.1f nA", comparator_gain(),
             dut.noise_a * 1e9);
    foreach (case_group[index]) begin
      if (index % parts != part) continue;
      if (case_group[index] == "rate") rate_sequence(index);
      else if (case_group[index] == "rate_release") rate_release(index);
      else if (case_override[index]) overridden(index);
      else calibrate(index);
    end

    $display("cal_sar_tb: %0d of %0d cases run, worst residual without comparator offset or noise %.4f uA", cases_run,
             case_group.size(), worst_residual_steps * range_step() * 1e6);
    $display("cal_sar_tb: %0d releases with RATE low and %0d with RATE high", releases[0], releases[1]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
