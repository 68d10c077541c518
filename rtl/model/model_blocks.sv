// Receiver model blocks
`timescale 1ns / 1ps

// Photodiode and TIA: two poles from photocurrent to vtia
module model_tia (
    input  logic tick,
    input  real  step_s,
    input  real  i_in,
    input  real  gain,
    input  real  zt_ohm,
    input  real  f0_hz,
    input  real  q,
    input  real  dark_v,
    output real  i_seen,
    output real  v_tia
);

  real omega, slope;

  // Step the second-order low-pass of the photocurrent
  // Semi-implicit Euler: omega * step stays near 0.01 at the 10 ps step, far inside its stable range.
  always @(posedge tick) begin
    omega = 2.0 * 3.141592653589793 * f0_hz;
    slope = slope + step_s * (omega * omega * (i_in - i_seen) - omega / q * slope);
    i_seen <= i_seen + step_s * slope;
  end

  assign v_tia = dark_v - gain * zt_ohm * i_seen;

endmodule


// AGC: transimpedance scale against the held peak photocurrent
module model_agc (
    input  logic tick,
    input  real  step_s,
    input  logic run,
    input  real  i_seen,
    input  real  engage_a,
    input  real  slope_ohm,
    input  real  zt_ohm,
    input  real  tau_s,
    input  real  droop_s,
    output real  gain
);

  real peak, target;

  initial gain = 1.0;

  always @(posedge tick) begin
    // Hold the peak, with droop
    if (!run) peak = 0.0;
    else if (i_seen > peak) peak = i_seen;
    else peak = peak - peak * step_s / droop_s;

    // Swing rises as zt up to the engagement current, then as the slope
    if (peak <= engage_a) target = 1.0;
    else target = (zt_ohm * engage_a + slope_ohm * (peak - engage_a)) / (zt_ohm * peak);

    // Settle towards the target, and reset to Mf off
    if (!run) gain <= 1.0;
    else gain <= gain + (target - gain) * (1.0 - $exp(-step_s / tau_s));
  end

endmodule


// Reference RC, shorted while reset is asserted
module model_reference (
    input  logic tick,
    input  real  step_s,
    input  logic rst_n,
    input  real  v_tia,
    input  real  tau_s,
    output real  v_ref
);

  always @(posedge tick) begin
    if (!rst_n) v_ref <= v_tia;
    else v_ref <= v_ref + (v_tia - v_ref) * (1.0 - $exp(-step_s / tau_s));
  end

endmodule


// Gain stage with tanh clipping and one pole
module model_stage (
    input  logic tick,
    input  real  step_s,
    input  real  v_in,
    input  real  gain,
    input  real  clip_v,
    input  real  pole_hz,
    output real  v_out
);

  real target;

  always @(posedge tick) begin
    target = clip_v * $tanh(gain * v_in / clip_v);
    v_out <= v_out + (target - v_out) * (1.0 - $exp(-2.0 * 3.141592653589793 * pole_hz * step_s));
  end

endmodule


// StrongARM: sign of the output at the clock edge
module model_comparator (
    input  logic cclk,
    input  real  v_in,
    input  real  offset_v,
    output logic comp
);

  initial comp = 1'b0;

  always @(posedge cclk) comp <= (v_in - offset_v) > 0.0;

endmodule
