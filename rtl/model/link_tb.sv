// hubward-rx model on the link timeline
`timescale 1ns / 1ps

module link_tb;

  localparam real BIT_NS = 1.0e3 / 150.0;
  localparam real FAST_BIT_NS = 1.0e3 / 250.0;
  localparam real FIRST_BIT_NS = 1000.0;
  localparam real EDGE_NS = 1.0;
  localparam real END_NS = 2500.0;
  localparam realtime ROW = 50ps;
  localparam int BITS = 376;

  real ipp = 20.0e-6;
  real i_pd = 0.0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] trim;
  logic cal_done, cclk;
  real v_out;
  bit [BITS-1:0] sent;
  string path;
  int table_file;
  int noise_on, seed, rate_arg;
  real bit_ns = BIT_NS;

  logic rate = 1'b0;
  logic rate_q;

  hubward_rx_model dut (
      .i_pd(i_pd), .clk(clk), .rst_n(rst_n), .agc_en(1'b1), .trim_override(1'b0), .trim_in(6'd32),
      .rate(rate), .v_out(v_out), .trim(trim), .cal_done(cal_done), .cclk(cclk), .rate_q(rate_q)
  );

  // Generate PRBS7 as measure/prbs.py does, from a register of all ones
  initial begin
    logic [6:0] register;
    logic bit_value;
    register = 7'h7f;
    for (int index = 0; index < BITS; index++) begin
      bit_value = register[6] ^ register[5];
      sent[index] = bit_value;
      register = {register[5:0], bit_value};
    end
  end

  // Clock at 25 MHz, first rising edge at 20 ns as the bench's pulse source
  initial begin
    #20.1;
    forever begin
      clk = 1'b1;
      #20;
      clk = 1'b0;
      #20;
    end
  end

  // Light of ipp peak-to-peak, with 1 ns linear edges between bits
  always #0.01 i_pd = ipp * light($realtime);

  function automatic real light(input real time_ns);
    int index;
    real into, previous, present;
    if (time_ns < FIRST_BIT_NS) return 0.0;
    index = int'($floor((time_ns - FIRST_BIT_NS) / bit_ns));
    if (index >= BITS) index = BITS - 1;
    into = time_ns - FIRST_BIT_NS - index * bit_ns;
    present = sent[index];
    previous = index > 0 ? sent[index-1] : 0.0;
    return into >= EDGE_NS ? present : previous + (present - previous) * into / EDGE_NS;
  endfunction

  initial begin
    if (!$value$plusargs("ipp=%f", ipp)) ipp = 20.0e-6;
    if (!$value$plusargs("out=%s", path)) path = "link.dat";
    if ($value$plusargs("noise_on=%d", noise_on)) dut.noise_on = noise_on != 0;
    if ($value$plusargs("seed=%d", seed)) dut.seed = seed;
    if ($value$plusargs("rate=%d", rate_arg)) rate = rate_arg != 0;
    if (rate) bit_ns = FAST_BIT_NS;
    table_file = $fopen(path, "w");
    if (table_file == 0) $fatal(1, "link_tb: cannot write %s", path);
    $display("link_tb: %g A peak-to-peak at %g Mb/s, noise %0s, table %s", ipp, 1.0e3 / bit_ns,
             dut.noise_on ? "on" : "off", path);

    // Release reset at 0.1 us, as the bench's 200 ps edge crosses VDD/2
    #100.1 rst_n = 1'b1;
  end

  // Write outp and outn about the buffer's common mode
  // The first row waits for the inactive region, after the model has read its parameter file.
  initial begin
    #0;
    $fdisplay(table_file, "time outp outn");
    forever begin
      $fdisplay(table_file, "%.9e %.9e %.9e", $realtime * 1.0e-9, dut.buffer_cm_v + v_out / 2.0,
                dut.buffer_cm_v - v_out / 2.0);
      if ($realtime >= END_NS) break;
      #(ROW);
    end
    $fclose(table_file);
    $display("link_tb: CAL_DONE %b, trim %0d, done", cal_done, trim);
    $finish;
  end

  always @(posedge cal_done) $display("link_tb: CAL_DONE at %.3f us, trim %0d, rate_q %b", $realtime / 1000.0, trim, rate_q);

endmodule
