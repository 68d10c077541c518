// hubward-rx model on long PRBS runs
`timescale 1ns / 1ps

module prbs_run_tb;

  localparam real BIT_NS = 1.0e3 / 150.0;
  localparam real FAST_BIT_NS = 1.0e3 / 250.0;
  localparam real FIRST_BIT_NS = 1000.0;
  localparam real EDGE_NS = 1.0;
  localparam real EDGE_STEP_NS = 0.01;
  localparam real RELEASE_NS = 100.1;
  localparam int CAL_WATCHDOG_NS = 1000;

  real ipp;
  real i_pd = 0.0;
  real row_ns;
  real end_ns;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] trim;
  logic cal_done, cclk;
  real v_out;
  int order, bits, noise_on, seed, rate_arg;
  real bit_ns = BIT_NS;
  string path;
  int table_file;
  bit sent[];

  logic rate = 1'b0;
  logic rate_q;

  hubward_rx_model dut (
      .i_pd(i_pd), .clk(clk), .rst_n(rst_n), .agc_en(1'b1), .trim_override(1'b0), .trim_in(6'd32),
      .rate(rate), .v_out(v_out), .trim(trim), .cal_done(cal_done), .cclk(cclk), .rate_q(rate_q)
  );

  // Generate PRBS7 or PRBS15 from a register of all ones, shifting the new bit in at the bottom
  function automatic void generate_prbs();
    logic [14:0] register;
    logic bit_value;
    register = '1;
    sent = new[bits];
    for (int index = 0; index < bits; index++) begin
      bit_value = order == 7 ? register[6] ^ register[5] : register[14] ^ register[13];
      sent[index] = bit_value;
      register = {register[13:0], bit_value};
    end
  endfunction

  // Clock at 25 MHz, first rising edge at 20.1 ns
  initial begin
    #20.1;
    forever begin
      clk = 1'b1;
      #20;
      clk = 1'b0;
      #20;
    end
  end

  // Drive the light bit by bit, with 1 ns linear edges
  // Each bit starts at its own absolute time, so the 1 ps time grid never accumulates drift.
  task automatic drive_light();
    real previous, level;
    previous = 0.0;
    #(FIRST_BIT_NS - $realtime);
    for (int index = 0; index < bits; index++) begin
      level = sent[index];
      if (level != previous)
        for (int count = 1; count <= int'(EDGE_NS / EDGE_STEP_NS); count++) begin
          i_pd = ipp * (previous + (level - previous) * count * EDGE_STEP_NS / EDGE_NS);
          #(EDGE_STEP_NS);
        end
      previous = level;
      #(FIRST_BIT_NS + (index + 1) * bit_ns - $realtime);
    end
  endtask

  initial begin
    if (!$value$plusargs("ipp=%f", ipp)) ipp = 20.0e-6;
    if ($value$plusargs("rate=%d", rate_arg)) rate = rate_arg != 0;
    if (rate) bit_ns = FAST_BIT_NS;
    if (!$value$plusargs("order=%d", order)) order = 7;
    if (!$value$plusargs("bits=%d", bits)) bits = rate ? 376 : 226;
    if (!$value$plusargs("row_ps=%f", row_ns)) row_ns = 50.0;
    row_ns = row_ns / 1000.0;
    if (!$value$plusargs("end_ns=%f", end_ns)) end_ns = FIRST_BIT_NS + bits * bit_ns;
    if (!$value$plusargs("out=%s", path)) path = "prbs_run.dat";
    if ($value$plusargs("noise_on=%d", noise_on)) dut.noise_on = noise_on != 0;
    if ($value$plusargs("seed=%d", seed)) dut.seed = seed;
    if (order != 7 && order != 15) $fatal(1, "prbs_run_tb: order %0d, not 7 or 15", order);
    generate_prbs();

    table_file = $fopen(path, "w");
    if (table_file == 0) $fatal(1, "prbs_run_tb: cannot write %s", path);
    $display("prbs_run_tb: PRBS%0d, %0d bits at %g Mb/s, %g A peak-to-peak, noise %0s, table %s", order, bits,
             1.0e3 / bit_ns, ipp, dut.noise_on ? "on" : "off", path);

    // Release reset as the link bench does, then send the light
    #(RELEASE_NS) rst_n = 1'b1;
    drive_light();
  end

  // Check that calibration ends before the light
  initial begin
    #(RELEASE_NS + CAL_WATCHDOG_NS);
    if (cal_done !== 1'b1) $fatal(1, "prbs_run_tb: no CAL_DONE %0d ns after release", CAL_WATCHDOG_NS);
    $display("prbs_run_tb: CAL_DONE, trim %0d, rate_q %b", trim, rate_q);
  end

  // Write the differential output, vref and the AGC's scale of the transimpedance
  initial begin
    #1;
    $fdisplay(table_file, "# tia_zt_ohm %.6e", rate ? dut.tia_zt_ohm_fast : dut.tia_zt_ohm);
    $fdisplay(table_file, "time v_out v_ref agc_gain");
    forever begin
      $fdisplay(table_file, "%.6e %.6e %.7e %.6e", $realtime * 1.0e-9, v_out, dut.v_ref, dut.agc_gain);
      if ($realtime >= end_ns) break;
      #(row_ns);
    end
    $fclose(table_file);
    $display("prbs_run_tb: done at %.3f us", $realtime / 1000.0);
    $finish;
  end

endmodule
