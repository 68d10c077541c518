// hubward-rx real-number model
`timescale 1ns / 1ps

module hubward_rx_model (
    input  real        i_pd,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       agc_en,
    input  logic       trim_override,
    input  logic [5:0] trim_in,
    input  logic       rate,
    output real        v_out,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cclk,
    output logic       rate_q
);

  localparam realtime STEP = 10ps;
  localparam int MID_CODE = 32;

  // Parameters at tt, overwritten by +model_params=FILE
  real tia_zt_ohm = 1785.0;
  real tia_f0_hz = 160.0e6;
  real tia_q = 0.604;
  real tia_dark_v = 0.619;
  real agc_engage_a = 85.0e-6;
  real agc_slope_ohm = 9.7;
  real agc_tau_s = 43.0e-9;
  real agc_droop_s = 1.0e-6;
  real ref_tau_s = 149.0e-9;
  real lim1_gain = 3.37;
  real lim1_clip_v = 0.364;
  real lim1_pole_hz = 898.0e6;
  real lim2_gain = 3.07;
  real lim2_clip_v = 0.404;
  real lim2_pole_hz = 917.0e6;
  real lim3_gain = 3.10;
  real lim3_clip_v = 0.401;
  real lim3_pole_hz = 1.35e9;
  real buffer_gain = 1.07;
  real buffer_swing_v = 0.321;
  real buffer_pole_hz = 4.58e9;
  real buffer_cm_v = 1.048;
  real dac_step_a = 0.254e-6;
  real dac_half_a = 0.120e-6;
  real systematic_offset_a = -0.011e-6;
  real noise_a = 71.0e-9;
  real noise_band_hz = 150.0e6;

  // Fast feedback range at tt, selected by rate_q
  real tia_zt_ohm_fast = 886.0;
  real tia_f0_hz_fast = 226.0e6;
  real tia_q_fast = 0.747;
  real tia_dark_v_fast = 0.620;
  real agc_engage_a_fast = 172.0e-6;
  real agc_slope_ohm_fast = 50.7;
  real agc_tau_s_fast = 143.0e-9;
  real dac_step_a_fast = 0.265e-6;
  real dac_half_a_fast = 0.125e-6;
  real systematic_offset_a_fast = -0.012e-6;
  real noise_a_fast = 118.0e-9;
  real noise_band_hz_fast = 250.0e6;

  // Parameters of the range in use
  logic fast;
  real zt_ohm, f0_hz, q, dark_v, engage_a, slope_ohm, agc_tau, dac_step, dac_half, systematic_offset, noise_rms,
      noise_band;

  // Mismatch and noise, set by a testbench before reset release
  real offset_a = 0.0;
  real comparator_offset_v = 0.0;
  bit noise_on = 1'b0;
  int seed = 1;

  // Observed
  real v_tia, v_ref, v_stage1, v_stage2, v_stage3;
  real i_seen, i_noise, agc_gain;

  real step_s;
  logic tick = 1'b0;
  logic half;
  logic comp;
  int noise_state;
  real v_input;

  // Load the parameter file
  initial begin
    string path, line, name, rest;
    real value;
    int file, count, number;

    step_s = STEP * 1.0e-9;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "hubward_rx_model: cannot open %s", path);
      number = 0;
      while ($fgets(line, file)) begin
        number++;
        count = $sscanf(line, "%s %f %s", name, value, rest);
        if (count <= 0 || name.substr(0, 0) == "#") continue;
        if (count != 2) $fatal(1, "hubward_rx_model: %s:%0d: not a 'name value' line: %s", path, number, line);
        set_parameter(name, value, path, number);
      end
      $fclose(file);
      $display("hubward_rx_model: parameters from %s", path);
    end
  end

  task automatic set_parameter(input string name, input real value, input string path, input int number);
    if (name == "tia_zt_ohm") tia_zt_ohm = value;
    else if (name == "tia_f0_hz") tia_f0_hz = value;
    else if (name == "tia_q") tia_q = value;
    else if (name == "tia_dark_v") tia_dark_v = value;
    else if (name == "agc_engage_a") agc_engage_a = value;
    else if (name == "agc_slope_ohm") agc_slope_ohm = value;
    else if (name == "agc_tau_s") agc_tau_s = value;
    else if (name == "agc_droop_s") agc_droop_s = value;
    else if (name == "ref_tau_s") ref_tau_s = value;
    else if (name == "lim1_gain") lim1_gain = value;
    else if (name == "lim1_clip_v") lim1_clip_v = value;
    else if (name == "lim1_pole_hz") lim1_pole_hz = value;
    else if (name == "lim2_gain") lim2_gain = value;
    else if (name == "lim2_clip_v") lim2_clip_v = value;
    else if (name == "lim2_pole_hz") lim2_pole_hz = value;
    else if (name == "lim3_gain") lim3_gain = value;
    else if (name == "lim3_clip_v") lim3_clip_v = value;
    else if (name == "lim3_pole_hz") lim3_pole_hz = value;
    else if (name == "buffer_gain") buffer_gain = value;
    else if (name == "buffer_swing_v") buffer_swing_v = value;
    else if (name == "buffer_pole_hz") buffer_pole_hz = value;
    else if (name == "buffer_cm_v") buffer_cm_v = value;
    else if (name == "dac_step_a") dac_step_a = value;
    else if (name == "dac_half_a") dac_half_a = value;
    else if (name == "noise_a") noise_a = value;
    else if (name == "noise_band_hz") noise_band_hz = value;
    else if (name == "systematic_offset_a") systematic_offset_a = value;
    else if (name == "tia_zt_ohm_fast") tia_zt_ohm_fast = value;
    else if (name == "tia_f0_hz_fast") tia_f0_hz_fast = value;
    else if (name == "tia_q_fast") tia_q_fast = value;
    else if (name == "tia_dark_v_fast") tia_dark_v_fast = value;
    else if (name == "agc_engage_a_fast") agc_engage_a_fast = value;
    else if (name == "agc_slope_ohm_fast") agc_slope_ohm_fast = value;
    else if (name == "agc_tau_s_fast") agc_tau_s_fast = value;
    else if (name == "dac_step_a_fast") dac_step_a_fast = value;
    else if (name == "dac_half_a_fast") dac_half_a_fast = value;
    else if (name == "systematic_offset_a_fast") systematic_offset_a_fast = value;
    else if (name == "noise_a_fast") noise_a_fast = value;
    else if (name == "noise_band_hz_fast") noise_band_hz_fast = value;
    else $fatal(1, "hubward_rx_model: %s:%0d: unknown parameter %s", path, number, name);
  endtask

  // Select the feedback range
  // rate_q follows RATE while reset is asserted and holds from its release, so the range changes only in reset.
  // It is unknown before the first clock, when the slow range stands in.
  assign fast = rate_q === 1'b1;
  assign zt_ohm = fast ? tia_zt_ohm_fast : tia_zt_ohm;
  assign f0_hz = fast ? tia_f0_hz_fast : tia_f0_hz;
  assign q = fast ? tia_q_fast : tia_q;
  assign dark_v = fast ? tia_dark_v_fast : tia_dark_v;
  assign engage_a = fast ? agc_engage_a_fast : agc_engage_a;
  assign slope_ohm = fast ? agc_slope_ohm_fast : agc_slope_ohm;
  assign agc_tau = fast ? agc_tau_s_fast : agc_tau_s;
  assign dac_step = fast ? dac_step_a_fast : dac_step_a;
  assign dac_half = fast ? dac_half_a_fast : dac_half_a;
  assign systematic_offset = fast ? systematic_offset_a_fast : systematic_offset_a;
  assign noise_rms = fast ? noise_a_fast : noise_a;
  assign noise_band = fast ? noise_band_hz_fast : noise_band_hz;

  // Step every block on one tick
  always #(STEP / 2) tick = ~tick;

  // Draw the input noise
  // White over the band that .noise integrates: a sample every step has a one-sided density of
  // 2 sigma^2 step, so sigma = noise_a / sqrt(2 step band).
  initial noise_state = seed;
  always @(posedge rst_n) noise_state = seed;

  always @(posedge tick)
    if (noise_on) i_noise <= noise_rms / $sqrt(2.0 * step_s * noise_band) * $dist_normal(noise_state, 0, 1000000) * 1.0e-6;
    else i_noise <= 0.0;

  // Front end
  model_tia tia (
      .tick(tick), .step_s(step_s), .i_in(i_pd + i_noise), .gain(agc_gain), .zt_ohm(zt_ohm),
      .f0_hz(f0_hz), .q(q), .dark_v(dark_v), .i_seen(i_seen), .v_tia(v_tia)
  );

  model_agc agc (
      .tick(tick), .step_s(step_s), .run(agc_en && rst_n), .i_seen(i_seen), .engage_a(engage_a),
      .slope_ohm(slope_ohm), .zt_ohm(zt_ohm), .tau_s(agc_tau), .droop_s(agc_droop_s), .gain(agc_gain)
  );

  model_reference reference (
      .tick(tick), .step_s(step_s), .rst_n(rst_n), .v_tia(v_tia), .tau_s(ref_tau_s), .v_ref(v_ref)
  );

  // Add the offsets and the DAC at stage 1, referred through the dark transimpedance
  // Light lowers vtia, and a code above mid-code adds to the light, so it corrects a negative offset.
  assign v_input = v_ref - v_tia + zt_ohm * (systematic_offset + offset_a
      + dac_step * (int'(trim) - MID_CODE) - (half ? dac_half : 0.0));

  // Limiter and buffer
  model_stage stage1 (
      .tick(tick), .step_s(step_s), .v_in(v_input), .gain(lim1_gain), .clip_v(lim1_clip_v),
      .pole_hz(lim1_pole_hz), .v_out(v_stage1)
  );

  model_stage stage2 (
      .tick(tick), .step_s(step_s), .v_in(v_stage1), .gain(lim2_gain), .clip_v(lim2_clip_v),
      .pole_hz(lim2_pole_hz), .v_out(v_stage2)
  );

  model_stage stage3 (
      .tick(tick), .step_s(step_s), .v_in(v_stage2), .gain(lim3_gain), .clip_v(lim3_clip_v),
      .pole_hz(lim3_pole_hz), .v_out(v_stage3)
  );

  model_stage buffer (
      .tick(tick), .step_s(step_s), .v_in(v_stage3), .gain(buffer_gain), .clip_v(buffer_swing_v / 2.0),
      .pole_hz(buffer_pole_hz), .v_out(v_out)
  );

  // Comparator and calibration logic
  model_comparator comparator (.cclk(cclk), .v_in(v_out), .offset_v(comparator_offset_v), .comp(comp));

  cal_sar logic_core (
      .clk          (clk),
      .rst_n        (rst_n),
      .comp         (comp),
      .trim_override(trim_override),
      .trim_in      (trim_in),
      .trim         (trim),
      .half         (half),
      .cclk         (cclk),
      .cal_done     (cal_done),
      .rate         (rate),
      .rate_q       (rate_q)
  );

endmodule
