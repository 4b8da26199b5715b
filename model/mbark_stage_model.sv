// mbark-stage real-number model

`timescale 1ns/1ps

module mbark_stage_model #(
    parameter real    VREF            = 0.4,
    parameter real    VCM             = 0.6,
    parameter real    UNIT_CAP        = 123e-15,
    // Sets beta = Cu / (8 Cu + Cp) = 0.105, the feedback factor with the OTA input and top plate.
    parameter real    TOP_PARASITIC   = 188e-15,
    // A gain this large leaves an error far below a 10-bit LSB, so the default reads as ideal.
    parameter real    OPEN_LOOP_GAIN  = 1.0e12,
    // A tau of 0 is a settled loop.
    parameter real    LOOP_TAU        = 0.0,
    parameter real    SETTLING_WINDOW = 40e-9,
    parameter real    TRIM_STEP       = 2e-3,
    parameter real    NOISE_RMS       = 0.0,
    parameter integer NOISE_SEED      = 1
);

  localparam integer CAPS = 8;
  localparam integer COMPARATORS = 14;
  localparam integer TRIM_BITS = 7;
  localparam integer TRIM_NONE = 64;

  // operating values, set by the testbench
  real    vref            = VREF;
  real    vcm             = VCM;
  real    unit_cap        = UNIT_CAP;
  real    top_parasitic   = TOP_PARASITIC;
  real    open_loop_gain  = OPEN_LOOP_GAIN;
  real    loop_tau        = LOOP_TAU;
  real    settling_window = SETTLING_WINDOW;
  real    trim_step       = TRIM_STEP;
  real    noise_rms       = NOISE_RMS;
  integer noise_seed      = NOISE_SEED;

  // capacitor errors, epsilon_i of C_i = C (1 + epsilon_i)
  real cap_error_p [1:CAPS];
  real cap_error_n [1:CAPS];

  // comparator offsets referred to the input, and trim codes
  real    comparator_offset [1:COMPARATORS];
  integer trim [1:COMPARATORS];

  // static residue errors for D >= 0 and D < 0
  real offset_positive     = 0.0;
  real gain_error_positive = 0.0;
  real offset_negative     = 0.0;
  real gain_error_negative = 0.0;

  // tracking of the sampling network, tau(v) = tau0 + tau1 v + tau2 v^2 (s, s/V, s/V^2)
  real sampling_tau0 = 0.0;
  real sampling_tau1 = 0.0;
  real sampling_tau2 = 0.0;

  // OTA input offset: its inp less inn where the outputs balance
  real ota_offset = 0.0;

  // decoder
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [14:1] q = '0;
  wire  [8:1]  fb, selp, seln, selcm;
  wire  [3:0]  code;

  mcs_decoder decoder (
      .clk(clk), .rst_n(rst_n), .q(q),
      .fb(fb), .selp(selp), .seln(seln), .selcm(selcm), .code(code)
  );

  // clear the errors and trims
  initial begin : clear
    integer i;
    for (i = 1; i <= CAPS; i = i + 1) begin
      cap_error_p[i] = 0.0;
      cap_error_n[i] = 0.0;
    end
    for (i = 1; i <= COMPARATORS; i = i + 1) begin
      comparator_offset[i] = 0.0;
      trim[i] = TRIM_NONE;
    end
  end

  // Trip point of comparator k at a trim code, about its threshold (2k - 15) vref / 16. A positive
  // offset lowers it and codes above 64 raise it, which is the sign that the calibration search
  // assumes when it keeps a bit on q = 1. A negative step gives the opposite sign, as a slip would.
  // In cal mode the bank's half unit lowers it by half a step, so the conversion-mode trip that
  // the search leaves ends within half a step of the threshold.
  function real trip_at(input integer k, input integer code, input bit cal);
    trip_at = threshold(k) - comparator_offset[k] + (code - TRIM_NONE) * trim_step - (cal ? trim_step / 2.0 : 0.0);
  endfunction

  function real trip_point(input integer k);
    trip_point = trip_at(k, trim[k], 1'b0);
  endfunction

  // take one real plusarg, which must be given when required
  task automatic take(input string key, inout real target, input bit required);
    real given;
    if ($value$plusargs({key, "=%g"}, given))
      target = given;
    else if (required)
      $fatal(1, "mbark_stage_model: +%s= is required", key);
  endtask

  // Take the operating values given as plusargs. With required set, the circuit's values must all
  // be given; the noise, the static terms, the tracking and the OTA's offset keep their defaults
  // when they are not.
  task take_settings(input bit required);
    integer seed;
    take("vref", vref, required);
    take("unit_cap", unit_cap, required);
    take("top_parasitic", top_parasitic, required);
    take("open_loop_gain", open_loop_gain, required);
    take("loop_tau", loop_tau, required);
    take("settling_window", settling_window, required);
    take("trim_step", trim_step, required);
    take("noise_rms", noise_rms, 1'b0);
    take("offset_positive", offset_positive, 1'b0);
    take("offset_negative", offset_negative, 1'b0);
    take("gain_error_positive", gain_error_positive, 1'b0);
    take("gain_error_negative", gain_error_negative, 1'b0);
    take("sampling_tau0", sampling_tau0, 1'b0);
    take("sampling_tau1", sampling_tau1, 1'b0);
    take("sampling_tau2", sampling_tau2, 1'b0);
    take("ota_offset", ota_offset, 1'b0);
    if ($value$plusargs("noise_seed=%d", seed))
      noise_seed = seed;
  endtask

  // Threshold of comparator k, its two ladder taps' difference
  function real threshold(input integer k);
    threshold = (2 * k - 15) * vref / 16.0;
  endfunction

  // Calibrate as the engine does: each comparator tied to its taps in cal mode, a SAR on its trim
  // from the top bit, a bit kept on q = 1. With a negative step the search runs to an end.
  task calibrate();
    integer k, position;
    for (k = 1; k <= COMPARATORS; k = k + 1) begin
      trim[k] = 0;
      for (position = TRIM_BITS - 1; position >= 0; position = position - 1) begin
        trim[k] = trim[k] | (1 << position);
        if (!(threshold(k) > trip_at(k, trim[k], 1'b1)))
          trim[k] = trim[k] & ~(1 << position);
      end
    end
  endtask

  // draw a unit Gaussian (Box-Muller)
  function real gaussian();
    real u1, u2;
    u1 = (($random(noise_seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = ($random(noise_seed) & 32'h7fffffff) / 2147483648.0;
    gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // Charge on one summing node, x K = sum C_i (v_i - vin) + Cf (vcm - vin), with x the node's
  // move from vcmi and the output half-swing vod / 2 left out. On side n the references swap.
  // A cap with no select floats and keeps its charge, so it drops out of both sides.
  task side_charge(input integer side_p, input real vin_side,
                   output real charge, output real feedback, output real total);
    integer i;
    real cap, high, low;
    high = side_p ? vcm + vref / 2.0 : vcm - vref / 2.0;
    low  = side_p ? vcm - vref / 2.0 : vcm + vref / 2.0;
    charge = 0.0;
    feedback = 0.0;
    total = top_parasitic;
    for (i = 1; i <= CAPS; i = i + 1) begin
      cap = unit_cap * (1.0 + (side_p ? cap_error_p[i] : cap_error_n[i]));
      if (fb[i]) begin
        charge = charge + cap * (vcm - vin_side);
        feedback = feedback + cap;
        total = total + cap;
      end else if (selp[i]) begin
        charge = charge + cap * (high - vin_side);
        total = total + cap;
      end else if (seln[i]) begin
        charge = charge + cap * (low - vin_side);
        total = total + cap;
      end else if (selcm[i]) begin
        charge = charge + cap * (vcm - vin_side);
        total = total + cap;
      end
    end
  endtask

  // The sampled charge lags the input by the network's tracking time constant, which moves with
  // the input as the switches' resistance does: sample = v - tau(v) dv/dt.
  function real tracked(input real vin, input real slope);
    tracked = vin - (sampling_tau0 + sampling_tau1 * vin + sampling_tau2 * vin * vin) * slope;
  endfunction

  // flash decision
  task decide(input real vin);
    integer k;
    logic [14:1] decision;
    for (k = 1; k <= COMPARATORS; k = k + 1)
      decision[k] = vin > trip_point(k);
    q = decision;
  endtask

  // Amplify with the selects of q. Side p's summing node drives the OTA's negative input, so with
  // the OTA's offset Vos (its inp less inn at balance):
  //   x_p K_p = A_p + Cf_p vod / 2,  x_n K_n = A_n - Cf_n vod / 2,  vod = -A0 (x_p - x_n + Vos)
  //   vod = -(A_p / K_p - A_n / K_n + Vos) / (1 / A0 + (beta_p + beta_n) / 2)
  task amplify(input real vin, input integer d, output real residue);
    real charge_p, feedback_p, total_p, charge_n, feedback_n, total_n;
    real beta_p, beta_n, settled, settling_error;
    side_charge(1, vcm + vin / 2.0, charge_p, feedback_p, total_p);
    side_charge(0, vcm - vin / 2.0, charge_n, feedback_n, total_n);
    beta_p = feedback_p / total_p;
    beta_n = feedback_n / total_n;
    settled = -(charge_p / total_p - charge_n / total_n + ota_offset)
              / (1.0 / open_loop_gain + (beta_p + beta_n) / 2.0);

    // settle from the reset output over the window
    settling_error = loop_tau > 0.0 ? $exp(-settling_window / loop_tau) : 0.0;
    residue = settled * (1.0 - settling_error);

    // add the static errors of each sign of D
    if (d >= 0)
      residue = residue * (1.0 + gain_error_positive) + offset_positive;
    else
      residue = residue * (1.0 + gain_error_negative) + offset_negative;
  endtask

  // Register the decoder's code and read D
  task register_level(output integer d);
    #1;
    clk = 1'b1;
    #1;
    clk = 1'b0;
    d = code - 7;
  endtask

  // One conversion of an input moving at slope (V/s): sample, decide, amplify. The noise draw
  // stands for kT/C and the OTA's noise referred to the input; its rms comes from .noise in the
  // model bench. Noise and tracking enter the MDAC's sample only, because the flash's own error is
  // inside the redundancy.
  task convert_moving(input real vin, input real slope, output integer d, output real residue);
    real sample;
    sample = tracked(vin, slope);
    if (noise_rms > 0.0)
      sample = sample + noise_rms * gaussian();
    decide(vin);
    register_level(d);
    amplify(sample, d, residue);
  endtask

  // convert a held input
  task convert(input real vin, output integer d, output real residue);
    convert_moving(vin, 0.0, d, residue);
  endtask

  // Amplify a given level, as the agreement bench does with the transistors' decided code.
  task convert_at(input real vin, input integer level, output integer d, output real residue);
    integer k;
    logic [14:1] decision;
    for (k = 1; k <= COMPARATORS; k = k + 1)
      decision[k] = k <= level;
    q = decision;
    register_level(d);
    amplify(vin, d, residue);
  endtask

endmodule
