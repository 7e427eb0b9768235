// fortrim_dsm real-number model

`timescale 1ns / 1ps

// Each integrator moves once a phase by slew, then exponential settling toward
// its charge-transfer target, after "Ultra low-power delta-sigma modulator for
// biomedical sensing applications" (IEICE Transactions C, vol. J90-C, no. 10),
// appendix, the switched-capacitor circuit model used in its simulations,
// equations A.1 to A.7. Every parameter is a plusarg, and a parameter left out
// takes its ideal value.
module fortrim_dsm_model (
  input  logic       clk,    // 64 kHz bench clock; phase 1 while clk is high
  input  real        vin,    // differential input, volts (full scale +-0.4 V)
  input  logic [5:0] trim,   // trim code, bit 0 = t0 (LSB); offset term is step*(code-32)
  output logic       y       // 1 for +1; changes only at the rising edge of clk (p1)
);

  // loop coefficients, Cs1/Cf1, Cs2/Cf2 and Cd2/Cf2
  localparam real A1 = 0.25;
  localparam real A2 = 0.5;
  localparam real B2 = 0.25;

  // parameters, ideal unless given
  real vref             = 0.4;        // DAC level, vrefp - vrefn
  real gain1_db         = 400.0;      // ota_ac gain_db, stage 1 phase 2
  real gain1_swing_db   = 400.0;      // ota_cm gain_swing_db, stage 1
  real gain2_db         = 400.0;      // ota_ac gain_db, stage 2 phase 2
  real gain2_swing_db   = 400.0;      // ota_cm gain_swing_db, stage 2
  real swing_gain_v     = 0.27;       // ota_cm held output
  real slew1            = 1.0e30;     // int1_step, V/s
  real slew2            = 1.0e30;     // int1_step, scaled by the ota_ac crossovers
  real tau1             = 0.0;        // int1_step, s
  real tau2             = 0.0;        // int1_step, scaled by the ota_ac crossovers
  real offset_v         = 0.0;        // int1_offset
  real trim_step_v      = 0.0;        // int1_trim
  real noise_v          = 0.0;        // int1_noise, rms a sample, estimate from .noise
  real swing_v          = 1.0e30;     // output clipping, differential
  integer seed          = 1;
  real v1_init          = 0.0;
  real v2_init          = 0.0;

  // state
  real v1, v2;
  real v1_held;
  real x_held;
  real t_fall;
  bit  seen_fall;
  integer noise_seed;

  // gain linear in dB between zero output and the held swing
  function automatic real gain_at(input real level, input real gain_db, input real swing_db);
    real db;
    db = gain_db + (swing_db - gain_db) * ((level < 0.0 ? -level : level) / swing_gain_v);
    if (db < 0.0) db = 0.0;
    return 10.0 ** (db / 20.0);
  endfunction

  // finite-gain charge transfer, equation A.1 in units of Cf
  function automatic real transfer(input real v, input real charge, input real cin, input real gain);
    return (gain * charge + (gain + 1.0) * v) / (gain + 1.0 + cin);
  endfunction

  // slew, then exponential settling over one phase, equations A.4 to A.7
  function automatic real settle(input real v, input real target, input real slew,
                                 input real tau, input real phase);
    real delta, size, t0, moved;
    delta = target - v;
    size = delta < 0.0 ? -delta : delta;
    if (size == 0.0 || phase <= 0.0) return (phase <= 0.0) ? v : target;
    if (tau <= 0.0) begin
      moved = slew * phase;
      return (moved >= size) ? target : v + (delta < 0.0 ? -moved : moved);
    end
    if (slew * tau >= size) begin
      moved = size * (1.0 - $exp(-phase / tau));
    end else begin
      t0 = tau * $ln(size / (slew * tau));
      if (t0 >= phase) moved = slew * phase;
      else moved = slew * t0 + (size - slew * t0) * (1.0 - $exp(-(phase - t0) / tau));
    end
    return v + (delta < 0.0 ? -moved : moved);
  endfunction

  function automatic real clip(input real v);
    if (v > swing_v) return swing_v;
    if (v < -swing_v) return -swing_v;
    return v;
  endfunction

  // read the parameters
  initial begin
    void'($value$plusargs("vref=%g", vref));
    void'($value$plusargs("gain1_db=%g", gain1_db));
    gain1_swing_db = gain1_db;
    void'($value$plusargs("gain1_swing_db=%g", gain1_swing_db));
    void'($value$plusargs("gain2_db=%g", gain2_db));
    gain2_swing_db = gain2_db;
    void'($value$plusargs("gain2_swing_db=%g", gain2_swing_db));
    void'($value$plusargs("swing_gain_v=%g", swing_gain_v));
    void'($value$plusargs("slew1=%g", slew1));
    void'($value$plusargs("slew2=%g", slew2));
    void'($value$plusargs("tau1=%g", tau1));
    void'($value$plusargs("tau2=%g", tau2));
    void'($value$plusargs("offset_v=%g", offset_v));
    void'($value$plusargs("trim_step_v=%g", trim_step_v));
    void'($value$plusargs("noise_v=%g", noise_v));
    void'($value$plusargs("swing_v=%g", swing_v));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("v1_init=%g", v1_init));
    void'($value$plusargs("v2_init=%g", v2_init));
    if (slew1 <= 0.0 || slew2 <= 0.0) $fatal(1, "fortrim_dsm_model: slew rate must be positive");
    noise_seed = seed;
    v1 = v1_init;
    v2 = v2_init;
    v1_held = v1;
    x_held = 0.0;
    seen_fall = 0;
    y = (v2 >= 0.0);
  end

  // input-referred input of int1: signal, offset, trim and noise
  function automatic real sampled_input();
    real x;
    if ($isunknown(trim) && trim_step_v != 0.0)
      $fatal(1, "fortrim_dsm_model: trim code is unknown at %0t", $time);
    x = vin + offset_v;
    if (!$isunknown(trim)) x = x + trim_step_v * ($itor(trim) - 32.0);
    if (noise_v > 0.0) x = x + noise_v * $itor($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
    return x;
  endfunction

  // end of phase 2: both integrators integrate, then the comparator decides
  always @(posedge clk) begin
    real dac, gain, target;
    if (seen_fall) begin
      dac = y ? vref : -vref;

      gain = gain_at(v1 + A1 * (x_held - dac), gain1_db, gain1_swing_db);
      target = transfer(v1, A1 * (x_held - dac), A1, gain);
      v1 = clip(settle(v1, target, slew1, tau1, $realtime * 1.0e-9 - t_fall));

      gain = gain_at(v2 + A2 * v1_held - B2 * dac, gain2_db, gain2_swing_db);
      target = transfer(v2, A2 * v1_held - B2 * dac, A2 + B2, gain);
      v2 = clip(settle(v2, target, slew2, tau2, $realtime * 1.0e-9 - t_fall));
    end
    y <= (v2 >= 0.0);
  end

  // end of phase 1: Cs2 samples v1 and Cs1 the input
  always @(negedge clk) begin
    v1_held = v1;
    x_held = sampled_input();
    t_fall = $realtime * 1.0e-9;
    seen_fall = 1;
  end

endmodule
