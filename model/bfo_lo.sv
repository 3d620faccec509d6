// Real-number model of bfo_lo: tank, pairs, detector and comparator, driven by lo_cal itself.
`timescale 1ns/1ps

module bfo_lo_analog (
    input  logic       clk,
    input  logic       osc_en,
    input  logic [4:0] code,
    input  logic [6:0] therm,
    input  logic       det_rst,
    input  logic       cmp_en,
    output logic       cmp,
    output real        tail,       // tail current of both pairs, A
    output real        freq,       // oscillation frequency, Hz
    output real        swing,      // differential peak swing at lo_p, lo_n, V
    output real        hold,
    output real        rep
);

  // PARAMETERS
  // Defaults are the model bench's fit at typical in the CI run of 2026-12-21; a bench that
  // fits its own corner passes them as plusargs of the same names.
  real vdd        = 1.8;
  real vref_above = 0.24;        // vref - vdd, V
  real i_floor    = 1.457e-3;    // tail current at code 0, A
  real i_lsb      = 70.36e-6;    // tail current per code, A
  real f_top      = 4.2423e9;    // band 7 at the reference current, Hz
  real c_ratio    = 0.03072;     // one bank segment over the rest of the tank capacitance
  real pushing    = 8.267;       // relative frequency change per ampere of tail
  real pushing2   = -2120.0;     // and per ampere squared
  real i_ref      = 2.440e-3;    // reference current of f_top, A
  real r_top      = 209.1;       // tank resistance at band 7, Ohm
  real r_exponent = 2.630;       // tank resistance against frequency across the bands
  real i_loss     = 0.1606e-3;   // tail current that does not reach the tank, A
  real gain       = 1.033;       // hold step over single-ended peak step
  real vgs_hold   = 0.7009;      // follower Vgs at the peak, gain error included, V
  real vgs_rep    = 0.6343;      // replica Vgs, V
  real cmp_offset = -0.105e-3;   // input offset of the comparator, V
  real t_decide   = 0.652;       // comparator decision time, ns
  // Not fitted. The search reads the detector 50 ns after each code change and 40 ns
  // after each reset ends, when the model's hold is within about 5 uV of its settled
  // level; on transistors it is still up to about 1.5 mV short at ibias 20 uA (the calib
  // bench's trial_missing_mv), so a trial that close to the trip can go either way there.
  real tau_env    = 1.0;         // envelope time constant, ns
  real tau_acq    = 4.0;         // hold acquisition time constant, ns
  real reset_drop = 0.1;         // hold below its settled level while det_rst is high, V

  localparam real STEP = 0.05; // ns

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vref_above=%f", vref_above));
    void'($value$plusargs("i_floor=%f", i_floor));
    void'($value$plusargs("i_lsb=%f", i_lsb));
    void'($value$plusargs("f_top=%f", f_top));
    void'($value$plusargs("c_ratio=%f", c_ratio));
    void'($value$plusargs("pushing=%f", pushing));
    void'($value$plusargs("pushing2=%f", pushing2));
    void'($value$plusargs("i_ref=%f", i_ref));
    void'($value$plusargs("r_top=%f", r_top));
    void'($value$plusargs("r_exponent=%f", r_exponent));
    void'($value$plusargs("i_loss=%f", i_loss));
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("vgs_hold=%f", vgs_hold));
    void'($value$plusargs("vgs_rep=%f", vgs_rep));
    void'($value$plusargs("cmp_offset=%f", cmp_offset));
    void'($value$plusargs("t_decide=%f", t_decide));
    void'($value$plusargs("tau_env=%f", tau_env));
    void'($value$plusargs("tau_acq=%f", tau_acq));
    void'($value$plusargs("reset_drop=%f", reset_drop));
  end

  // TAIL DAC
  function automatic real tail_current(input logic enabled, input logic [4:0] value);
    return enabled ? i_floor + i_lsb * value : 0.0;
  endfunction

  // TANK
  // Each segment that therm switches in adds c_ratio of the fixed capacitance, and the
  // pairs' capacitance moves with the tail current (pushing).
  function automatic real band_frequency(input int segments);
    return f_top / $sqrt(1.0 + c_ratio * segments);
  endfunction

  function automatic real tank_frequency(input int segments, input real current);
    real excess;
    excess = current - i_ref;
    return band_frequency(segments) * (1.0 + pushing * excess + pushing2 * excess ** 2);
  endfunction

  // PAIRS
  // The pairs switch the whole tail current, so the fundamental of the tank current is
  // 4/pi of it, less what the pairs lose before they switch fully. The tank resistance
  // falls with frequency across the bands.
  function automatic real settled_swing(input int segments, input real current);
    real resistance;
    resistance = r_top * $pow(band_frequency(segments) / f_top, r_exponent);
    return current > i_loss ? 4.0 / 3.14159265 * resistance * (current - i_loss) : 0.0;
  endfunction

  // DETECTOR
  function automatic real settled_hold(input real peak);
    return vdd + gain * peak / 2.0 - vgs_hold;
  endfunction

  // TIME STEP
  real target, hold_target;
  initial begin
    swing = 0.0;
    hold  = vdd - vgs_hold;
    cmp   = 1'b0;
    forever begin
      #(STEP);
      tail   = tail_current(osc_en, code);
      freq   = tank_frequency($countones(therm), tail);
      target = osc_en ? settled_swing($countones(therm), tail) : 0.0;
      swing  = swing + (target - swing) * (1.0 - $exp(-STEP / tau_env));
      rep    = vdd + vref_above - vgs_rep;
      hold_target = settled_hold(swing) - (det_rst ? reset_drop : 0.0);
      hold   = hold + (hold_target - hold) * (1.0 - $exp(-STEP / tau_acq));
    end
  end

  // COMPARATOR
  // Fires on the clk high phase that cmp_en covers; the output latch keeps the
  // decision until the next firing.
  logic decision;
  always @(posedge clk) begin
    if (cmp_en) begin
      decision = (hold - rep + cmp_offset) > 0.0;
      #(t_decide) cmp = decision;
    end
  end

endmodule

module bfo_lo (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] band,
    output logic [4:0] code,
    output logic       done,
    output logic       fail,
    output real        freq,
    output real        swing
);

  logic       osc_en, det_rst, cmp_en, cmp;
  logic [6:0] therm;
  real        tail, hold, rep;

  lo_cal cal (
      .clk, .rst_n, .en, .band, .cmp,
      .osc_en, .code, .therm, .det_rst, .cmp_en, .done, .fail
  );

  bfo_lo_analog ana (
      .clk, .osc_en, .code, .therm, .det_rst, .cmp_en,
      .cmp, .tail, .freq, .swing, .hold, .rep
  );

endmodule
