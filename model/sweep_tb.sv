// Ingmix model sweep runner

`timescale 1ns/1fs

module sweep_tb;

  localparam real STEP_NS = 0.005;  // the model's update step
  localparam real PI = 3.14159265358979323846;

  real rf_in, lo_in, vdd;
  logic range_select;
  real if_p, if_n;

  ingmix #(.STEP_NS(STEP_NS)) model (
      .RF_IN(rf_in),
      .LO_IN(lo_in),
      .VDD(vdd),
      .RANGE(range_select),
      .IF_P(if_p),
      .IF_N(if_n)
  );

  real rf_amplitude_v, rf_hz, rf2_amplitude_v, rf2_hz, rf_dc_v, lo_hz, lo_amplitude_v, vdd_ripple_v, ripple_hz;
  real settle_ns, window_ns, if_hz, if2_hz, lower_hz, upper_hz;
  integer range_value;

  real t, v, window_start_ns, window_end_ns;
  real if_cos, if_sin, ripple_cos, ripple_sin, common_cos, common_sin;
  real if2_cos, if2_sin, lower_cos, lower_sin, upper_cos, upper_sin;
  integer samples, bad_samples;

  // Read a real plusarg with its default
  function automatic real option(input string name, input real fallback);
    real x;
    if ($value$plusargs({name, "=%f"}, x)) return x;
    return fallback;
  endfunction

  // Take the IF of an RF frequency
  function automatic real intermediate(input real hz);
    return (hz > lo_hz) ? hz - lo_hz : lo_hz - hz;
  endfunction

  // Read the settings
  // The DFT sums are coherent only when the IF, the second tone's products
  // and the ripple lie on the window's grid of 1/window_ns, as the defaults
  // do.
  initial begin
    range_value = 1;
    if ($value$plusargs("range=%d", range_value) && range_value != 0 && range_value != 1)
      $fatal(1, "sweep: +range must be 1 or 0");
    range_select = (range_value == 1) ? 1'b1 : 1'b0;
    rf_amplitude_v = option("rf_amplitude_v", 0.01);
    rf_hz = option("rf_hz", 932e6);
    rf2_amplitude_v = option("rf2_amplitude_v", 0.0);
    rf2_hz = option("rf2_hz", 936e6);
    rf_dc_v = option("rf_dc_v", 0.0);
    lo_hz = option("lo_hz", 888e6);
    lo_amplitude_v = option("lo_amplitude_v", 0.3);
    vdd_ripple_v = option("vdd_ripple_v", 0.0);
    ripple_hz = option("ripple_hz", 40e6);
    settle_ns = option("settle_ns", 400.0);
    window_ns = option("window_ns", 250.0);
    if_hz = intermediate(rf_hz);
    if2_hz = intermediate(rf2_hz);
    lower_hz = intermediate(2.0 * rf_hz - rf2_hz);
    upper_hz = intermediate(2.0 * rf2_hz - rf_hz);
    window_start_ns = settle_ns;
    window_end_ns = settle_ns + window_ns;
    $display("sweep: %s range, RF %g V at %g Hz, LO %g V at %g Hz, ripple %g V at %g Hz",
             (range_value == 1) ? "high" : "low", rf_amplitude_v, rf_hz, lo_amplitude_v, lo_hz,
             vdd_ripple_v, ripple_hz);
    if (rf2_amplitude_v > 0)
      $display("sweep: second RF tone %g V at %g Hz, RF driver at %g V DC", rf2_amplitude_v, rf2_hz, rf_dc_v);
    $display("sweep: window %g ns after %g ns of settling", window_ns, settle_ns);
  end

  // Drive and sample half a step after each model update
  initial begin
    if_cos = 0.0;
    if_sin = 0.0;
    ripple_cos = 0.0;
    ripple_sin = 0.0;
    common_cos = 0.0;
    common_sin = 0.0;
    if2_cos = 0.0;
    if2_sin = 0.0;
    lower_cos = 0.0;
    lower_sin = 0.0;
    upper_cos = 0.0;
    upper_sin = 0.0;
    samples = 0;
    bad_samples = 0;
    rf_in = 0.0;
    lo_in = 0.0;
    vdd = 0.0;
    #(STEP_NS / 2.0);
    while ($realtime < window_end_ns) begin
      t = $realtime * 1e-9;

      // Drive the pins
      // The model drops the RF driver's DC, so rf_dc_v is any level.
      rf_in = rf_dc_v + rf_amplitude_v * $sin(2.0 * PI * rf_hz * t);
      if (rf2_amplitude_v > 0) rf_in += rf2_amplitude_v * $sin(2.0 * PI * rf2_hz * t);
      lo_in = model.lo_dc_v + lo_amplitude_v * $sin(2.0 * PI * lo_hz * t);
      vdd = model.vdd_v + vdd_ripple_v * $sin(2.0 * PI * ripple_hz * t);

      // Check every output sample
      // x - x is 0 for every finite x and NaN for NaN or infinity.
      v = if_p - if_n;
      if ((v - v) != 0.0) bad_samples++;

      // Sum the window's DFT terms
      if ($realtime >= window_start_ns) begin
        samples++;
        if_cos += v * $cos(2.0 * PI * if_hz * t);
        if_sin += v * $sin(2.0 * PI * if_hz * t);
        if (rf2_amplitude_v > 0) begin
          if2_cos += v * $cos(2.0 * PI * if2_hz * t);
          if2_sin += v * $sin(2.0 * PI * if2_hz * t);
          lower_cos += v * $cos(2.0 * PI * lower_hz * t);
          lower_sin += v * $sin(2.0 * PI * lower_hz * t);
          upper_cos += v * $cos(2.0 * PI * upper_hz * t);
          upper_sin += v * $sin(2.0 * PI * upper_hz * t);
        end
        if (vdd_ripple_v > 0) begin
          ripple_cos += v * $cos(2.0 * PI * ripple_hz * t);
          ripple_sin += v * $sin(2.0 * PI * ripple_hz * t);
          common_cos += (if_p + if_n) / 2.0 * $cos(2.0 * PI * ripple_hz * t);
          common_sin += (if_p + if_n) / 2.0 * $sin(2.0 * PI * ripple_hz * t);
        end
      end
      #(STEP_NS);
    end
    report();
  end

  // Take a DFT sum's peak amplitude
  function automatic real peak(input real c, input real s);
    return 2.0 * $sqrt(c * c + s * s) / samples;
  endfunction

  // Print the figures
  task automatic report;
    real if_amplitude_v, supply_ratio;
    if (bad_samples > 0)
      $fatal(1, "sweep: %0d output samples were NaN or infinite", bad_samples);
    if_amplitude_v = peak(if_cos, if_sin);
    $display("if_hz = %.6g", if_hz);
    $display("if_amplitude_v = %.6g", if_amplitude_v);
    if (rf_amplitude_v > 0)
      $display("gain_db = %.4f", 20.0 * $log10(if_amplitude_v / rf_amplitude_v));
    if (rf2_amplitude_v > 0) begin
      $display("if2_amplitude_v = %.6g", peak(if2_cos, if2_sin));
      $display("im3_lower_amplitude_v = %.6g", peak(lower_cos, lower_sin));
      $display("im3_upper_amplitude_v = %.6g", peak(upper_cos, upper_sin));
    end
    if (vdd_ripple_v > 0) begin
      supply_ratio = peak(ripple_cos, ripple_sin) / vdd_ripple_v;
      $display("supply_ratio = %.6g", supply_ratio);
      $display("supply_rejection_db = %.4f", -20.0 * $log10(supply_ratio));
      $display("common_ratio = %.6g", peak(common_cos, common_sin) / vdd_ripple_v);
    end
    $finish;
  endtask

endmodule
