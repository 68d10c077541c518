// Calibration logic for d_cosim
`timescale 1ns / 1ps

// Keep exactly one input and one output vector, because the co-simulation
// shims map ports by position. The first node of a d_cosim list is the MSB of
// its vector, so the node lists read in the order of the concatenations below.
//
//   din   bits     signal          dout  bits    signal
//   [10]           rate            [9]           rate_q
//   [9:4]          trim_in[5:0]    [8]           cal_done
//   [3]            trim_override   [7]           cclk
//   [2]            comp            [6]           half
//   [1]            rst_n           [5:0]         trim[5:0]
//   [0]            clk
module cal_sar_cosim (
    input  logic [10:0] din,
    output logic [9:0] dout
);

  logic [5:0] trim;
  logic       half;
  logic       cclk;
  logic       cal_done;
  logic       rate_q;

  cal_sar logic_core (
      .clk          (din[0]),
      .rst_n        (din[1]),
      .comp         (din[2]),
      .trim_override(din[3]),
      .trim_in      (din[9:4]),
      .rate         (din[10]),
      .trim         (trim),
      .half         (half),
      .cclk         (cclk),
      .cal_done     (cal_done),
      .rate_q       (rate_q)
  );

  assign dout = {rate_q, cal_done, cclk, half, trim};

endmodule
