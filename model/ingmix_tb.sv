// Ingmix model testbench

`timescale 1ns/1fs

module ingmix_tb;

  localparam real STEP_NS = 0.005;  // the model's update step
  localparam real WINDOW_NS = 250.0;  // one coherent window of the 4 MHz grid
  localparam integer WINDOW_SAMPLES = 50000;  // WINDOW_NS / STEP_NS
  localparam real PI = 3.14159265358979323846;

  // LO bias and supply of the parameter file
  localparam real LO_DC_V = 0.0;
  localparam real VDD_V = 1.8;

  // RF driver bias of the DC check, off the pin's own
  localparam real RF_OFFSET_V = 0.5;

  // IF period and the largest mean step at a range change
  localparam real IF_PERIOD_NS = 1e9 / 44e6;
  localparam real STEP_MOST_V = 0.002;
  localparam integer PHASES = 8;

  // RF level of the range changes, near the top of the linear range
  // A shared-state model steps the IF mean by about a tenth of the IF
  // amplitude with these figures' fast load, so the level is 30 mV.
  localparam real CHANGE_V = 0.03;

  // Largest LO-rate tone at the IF with an RF driver off 0 V, in dBc
  localparam real LO_TONE_MOST_DBC = -80.0;

  // LO drive
  localparam real LO_HZ = 888e6;
  localparam real LO_AMPLITUDE_V = 0.3;

  // Small-signal test level at the RF pin
  localparam real SMALL_V = 0.01;

  // Known answers
  // Each was computed once from the model's continuous-time equations and the
  // figures of tests/cases/model_params.txt, so the bench shares no code with
  // the model.
  // G(f) = sg gm_r |Z_r(j2 pi f)| bg |HP(j2 pi f)| |C(j2 pi f_RF)|, where the pi/2
  // cancels a square wave's 2/pi and C is the RF coupling's high-pass at
  // 1/(2 pi 100 pF 100 ohm), -0.0013 dB at 932 MHz.
  // Below the knee a sine of amplitude A gains 1 - 0.75 c3 A^2 + 0.625 c5 A^4.
  // Gain at 44 MHz, 10 mV: G(44 MHz) = 5.816210, c3 = 60, c5 = 2000
  localparam real GAIN_HIGH_DB = 15.2537;
  // Gain at 44 MHz, 10 mV: as above with G = 3.136712, c3 = 40, c5 = 500
  localparam real GAIN_LOW_DB = 9.9034;
  // Step: the difference of the two gains above
  localparam real STEP_DB = 5.3503;
  // Low-range G at 40, 44, 48 and 52 MHz, from the same expression
  localparam real GAIN_LOW_40 = 3.048515;
  localparam real GAIN_LOW_44 = 3.136712;
  localparam real GAIN_LOW_48 = 3.208268;
  localparam real GAIN_LOW_52 = 3.266289;
  // Low-range IIP3 amplitude: 20 log10(sqrt(4/(3 40))), 0.182574 V
  // The c5 term and the two tones' own compression move the reading at 10 mV
  // to -14.7877 dBV.
  localparam real IIP3_LOW_DBV = -14.7712;
  // High-range 1 dB compression: the amplitude where the sine's gain of
  // y = u - 60 u^3 + 2000 u^5, flat past its slope's lowest point at
  // 94.87 mV, falls 1 dB under its gain at 1 mV, 0.051051 V
  localparam real A1DB_HIGH_DBV = -25.8399;
  // High-range gain at 4 MHz IF, 10 mV: G(4 MHz) at 892 MHz RF, likewise
  localparam real GAIN_HIGH_4MHZ_DB = 4.5794;
  // High-range gain at 200 MHz IF, 10 mV: G(200 MHz) at 1088 MHz RF, likewise
  localparam real GAIN_HIGH_200MHZ_DB = 14.3330;
  // Supply coefficient at 40 MHz: 20 log10(0.005 |HP(j2 pi 40 MHz)|)
  localparam real SUPPLY_HIGH_DB = -46.0208;
  // Supply coefficient at 40 MHz: 20 log10(0.004 |HP(j2 pi 40 MHz)|)
  localparam real SUPPLY_LOW_DB = -47.9590;
  // Common-mode ripple at 40 MHz: 20 log10(0.7), with no high-pass
  localparam real COMMON_HIGH_DB = -3.0980;

  // Model pins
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

  // Stimulus
  real tone_hz[0:1], tone_v[0:1];
  real ripple_hz, ripple_v, rf_dc_v;
  bit rf_nan, common;

  // Mean of the differential IF while averaging
  bit averaging;
  real mean_sum;
  integer mean_count;

  // DFT bins of the current window
  integer bin_count;
  real bin_hz[0:3], bin_cos[0:3], bin_sin[0:3], amplitude[0:3];
  bit summing;
  integer samples;

  // Sample checks
  // FINITE counts NaN or infinite samples as failures, NAN counts finite
  // samples as misses, and IGNORE skips the samples while an input changes.
  localparam integer FINITE = 0, NAN = 1, IGNORE = 2;
  integer nan_mode;
  integer all_samples, bad_samples, finite_misses;

  // Check record
  integer checks, failures;
  string failed;

  // Drive and sample half a step after each model update
  real t, v;
  initial begin
    tone_hz[0] = 932e6;
    tone_hz[1] = 936e6;
    tone_v[0] = 0.0;
    tone_v[1] = 0.0;
    ripple_hz = 40e6;
    ripple_v = 0.0;
    rf_dc_v = 0.0;
    rf_nan = 0;
    common = 0;
    averaging = 0;
    bin_count = 0;
    summing = 0;
    samples = 0;
    nan_mode = FINITE;
    all_samples = 0;
    bad_samples = 0;
    finite_misses = 0;
    #(STEP_NS / 2.0);
    forever begin
      t = $realtime * 1e-9;

      // Drive the pins
      rf_in = rf_dc_v;
      if (tone_v[0] != 0.0) rf_in += tone_v[0] * $sin(2.0 * PI * tone_hz[0] * t);
      if (tone_v[1] != 0.0) rf_in += tone_v[1] * $sin(2.0 * PI * tone_hz[1] * t);
      if (rf_nan) rf_in = $bitstoreal(64'h7ff8000000000000);
      lo_in = LO_DC_V + LO_AMPLITUDE_V * $sin(2.0 * PI * LO_HZ * t);
      vdd = VDD_V;
      if (ripple_v != 0.0) vdd += ripple_v * $sin(2.0 * PI * ripple_hz * t);

      // Test every output sample
      // x - x is 0 for every finite x and NaN for NaN or infinity.
      all_samples++;
      if (nan_mode == FINITE && ((if_p - if_p) != 0.0 || (if_n - if_n) != 0.0)) bad_samples++;
      if (nan_mode == NAN && ((if_p - if_p) == 0.0 || (if_n - if_n) == 0.0)) finite_misses++;

      // Sum the window's DFT terms
      v = common ? (if_p + if_n) / 2.0 : if_p - if_n;
      if (averaging) begin
        mean_sum += if_p - if_n;
        mean_count++;
      end
      if (summing) begin
        samples++;
        for (integer k = 0; k < bin_count; k++) begin
          bin_cos[k] += v * $cos(2.0 * PI * bin_hz[k] * t);
          bin_sin[k] += v * $sin(2.0 * PI * bin_hz[k] * t);
        end
      end
      #(STEP_NS);
    end
  end

  // Settle, then take one window
  task measure(input real settle_ns);
    #(settle_ns);
    for (integer k = 0; k < bin_count; k++) begin
      bin_cos[k] = 0.0;
      bin_sin[k] = 0.0;
    end
    samples = 0;
    summing = 1;
    #(WINDOW_NS);
    summing = 0;
    if (samples != WINDOW_SAMPLES)
      $fatal(1, "model-test: the window took %0d samples, not %0d", samples, WINDOW_SAMPLES);
    for (integer k = 0; k < bin_count; k++)
      amplitude[k] = 2.0 * $sqrt(bin_cos[k] * bin_cos[k] + bin_sin[k] * bin_sin[k]) / samples;
  endtask

  // Judge one figure against its known answer
  task check(input string name, input real figure, input real known, input real tolerance,
             input string unit);
    bit pass;
    pass = (figure - known <= tolerance) && (known - figure <= tolerance);
    checks++;
    $display("model-test: %s %.4f %s, known %.4f, tolerance %.2f %s: %s", name, figure, unit, known,
             tolerance, unit, pass ? "PASS" : "FAIL");
    if (!pass) begin
      failures++;
      failed = {failed, "\n  ", name};
    end
  endtask

  // Judge a condition
  task check_that(input string name, input bit pass, input string detail);
    checks++;
    $display("model-test: %s (%s): %s", name, detail, pass ? "PASS" : "FAIL");
    if (!pass) begin
      failures++;
      failed = {failed, "\n  ", name};
    end
  endtask

  // Convert to decibels
  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // Set one RF tone
  task one_tone(input real hz, input real volts);
    tone_hz[0] = hz;
    tone_v[0] = volts;
    tone_v[1] = 0.0;
  endtask

  // Expect NaN outputs for 10 ns
  // The caller has just made an input invalid, and one settling nanosecond
  // is skipped first.
  task expect_nan(input string name);
    integer start;
    nan_mode = IGNORE;
    #(1.0);
    nan_mode = NAN;
    start = finite_misses;
    #(10.0);
    check_that(name, finite_misses == start, $sformatf("%0d finite samples in 10 ns", finite_misses - start));
  endtask

  // Run the checks
  // The supply checks run first, while the buffer's 300 kHz high-pass holds
  // no tail of an earlier tone, because their IF tone is only 0.1 mV. The
  // 4 MHz check runs last, because its own high-pass tail is the slowest.
  real gain_high_db, gain_low_db, iip3_lower_dbv, iip3_upper_dbv;
  real reference_db, level_v, compression_db, last_level_dbv, last_compression_db, a1db_dbv;
  real mean_v, worst_down_v, worst_up_v;
  initial begin
    checks = 0;
    failures = 0;
    failed = "";
    range_select = 1'b1;
    bin_count = 1;
    #0;

    // Check 5: supply coefficient, no RF
    $display("model-test: check 5, supply coefficient, 20 mV at 40 MHz on VDD, no RF");
    ripple_v = 0.02;
    bin_hz[0] = 40e6;
    measure(100.0);
    check("supply high", db(amplitude[0] / ripple_v), SUPPLY_HIGH_DB, 0.1, "dB");
    common = 1;
    measure(0.0);
    common = 0;
    check("common-mode ripple high", db(amplitude[0] / ripple_v), COMMON_HIGH_DB, 0.1, "dB");
    range_select = 1'b0;
    measure(100.0);
    check("supply low", db(amplitude[0] / ripple_v), SUPPLY_LOW_DB, 0.1, "dB");
    ripple_v = 0.0;

    // Check 1: small-signal gain in each range
    $display("model-test: check 1, small-signal conversion gain at 932 to 44 MHz, 10 mV");
    range_select = 1'b1;
    one_tone(932e6, SMALL_V);
    bin_hz[0] = 44e6;
    measure(150.0);
    gain_high_db = db(amplitude[0] / SMALL_V);
    check("gain high", gain_high_db, GAIN_HIGH_DB, 0.05, "dB");
    range_select = 1'b0;
    measure(150.0);
    gain_low_db = db(amplitude[0] / SMALL_V);
    check("gain low", gain_low_db, GAIN_LOW_DB, 0.05, "dB");
    check("gain step", gain_high_db - gain_low_db, STEP_DB, 0.05, "dB");

    // Check 2: low-range IIP3 from two tones
    // Each IF tone is referred to the pin by the low range's G at its own IF.
    // Two tones compress each fundamental by 1 - (9/4) c3 A^2, so the reading
    // at 10 mV lies 0.04 dB under the cubic's figure.
    $display("model-test: check 2, low-range IIP3 from 932 and 936 MHz at 10 mV each");
    tone_hz[0] = 932e6;
    tone_hz[1] = 936e6;
    tone_v[0] = SMALL_V;
    tone_v[1] = SMALL_V;
    bin_count = 4;
    bin_hz[0] = 40e6;
    bin_hz[1] = 44e6;
    bin_hz[2] = 48e6;
    bin_hz[3] = 52e6;
    measure(400.0);
    $display("model-test: IF tones at 40, 44, 48 and 52 MHz: %.4e %.4e %.4e %.4e V", amplitude[0],
             amplitude[1], amplitude[2], amplitude[3]);
    iip3_lower_dbv =
        db(SMALL_V * $sqrt((amplitude[1] / GAIN_LOW_44) / (amplitude[0] / GAIN_LOW_40)));
    iip3_upper_dbv =
        db(SMALL_V * $sqrt((amplitude[2] / GAIN_LOW_48) / (amplitude[3] / GAIN_LOW_52)));
    check("IIP3 low, lower IM3", iip3_lower_dbv, IIP3_LOW_DBV, 0.5, "dBV");
    check("IIP3 low, upper IM3", iip3_upper_dbv, IIP3_LOW_DBV, 0.5, "dBV");

    // Check 3: high-range 1 dB compression by level steps
    // The reference is 1 mV, where the cubic takes 0.0004 dB.
    $display("model-test: check 3, high-range 1 dB compression, 1 dB level steps from 35 mV");
    range_select = 1'b1;
    bin_count = 1;
    bin_hz[0] = 44e6;
    one_tone(932e6, 0.001);
    measure(400.0);
    reference_db = db(amplitude[0] / 0.001);
    $display("model-test: reference gain at 1 mV %.4f dB", reference_db);
    level_v = 0.035;
    last_level_dbv = 0.0;
    last_compression_db = 0.0;
    a1db_dbv = 0.0;
    for (integer n = 0; n < 8 && a1db_dbv == 0.0; n++) begin
      one_tone(932e6, level_v);
      measure(100.0);
      compression_db = reference_db - db(amplitude[0] / level_v);
      $display("model-test: level %.4f dBV, compression %.4f dB", db(level_v), compression_db);

      // Interpolate across 1 dB
      if (compression_db >= 1.0 && n > 0)
        a1db_dbv = last_level_dbv + (db(level_v) - last_level_dbv) *
            (1.0 - last_compression_db) / (compression_db - last_compression_db);
      last_level_dbv = db(level_v);
      last_compression_db = compression_db;
      level_v = level_v * $pow(10.0, 1.0 / 20.0);
    end
    check("1 dB compression high", a1db_dbv, A1DB_HIGH_DBV, 0.3, "dBV");

    // Check 4: IF response at 200 MHz, the LO fixed
    $display("model-test: check 4, IF response at 200 MHz, high range, 10 mV");
    one_tone(1088e6, SMALL_V);
    bin_hz[0] = 200e6;
    measure(150.0);
    check("gain at 200 MHz IF", db(amplitude[0] / SMALL_V), GAIN_HIGH_200MHZ_DB, 0.1, "dB");

    // Check 6: range changes at several IF phases, both ways
    // Both ranges' filters run all the time, so the mean differential IF over
    // the IF period after a change is the new range's settled mean, near 0.
    $display("model-test: check 6, mean IF over one IF period after a range change, %0d phases each way, %.0f mV",
             PHASES, 1e3 * CHANGE_V);
    one_tone(932e6, CHANGE_V);
    bin_count = 0;
    #(150.0);
    worst_down_v = 0.0;
    worst_up_v = 0.0;
    for (integer n = 0; n < 2 * PHASES; n++) begin
      // Wait for the phase, n mod PHASES eighths into an IF period
      #(IF_PERIOD_NS * ($ceil($realtime / IF_PERIOD_NS) + 2.0 + (n % PHASES) / (1.0 * PHASES)) - $realtime);
      range_select = ~range_select;
      mean_sum = 0.0;
      mean_count = 0;
      averaging = 1;
      #(IF_PERIOD_NS);
      averaging = 0;
      mean_v = mean_sum / mean_count;
      $display("model-test: change to the %s range at %.1f ns, mean IF %.4f mV over %0d samples",
               (range_select === 1'b1) ? "high" : "low", $realtime - IF_PERIOD_NS, 1e3 * mean_v, mean_count);
      if (range_select === 1'b1 && (mean_v > worst_up_v || -mean_v > worst_up_v)) worst_up_v = (mean_v > 0) ? mean_v : -mean_v;
      if (range_select === 1'b0 && (mean_v > worst_down_v || -mean_v > worst_down_v)) worst_down_v = (mean_v > 0) ? mean_v : -mean_v;
    end
    check("largest mean after a change to low", 1e3 * worst_down_v, 0.0, 1e3 * STEP_MOST_V, "mV");
    check("largest mean after a change to high", 1e3 * worst_up_v, 0.0, 1e3 * STEP_MOST_V, "mV");

    // Check 6: gain 150 ns after a change from high to low
    one_tone(932e6, SMALL_V);
    range_select = 1'b1;
    bin_count = 1;
    bin_hz[0] = 44e6;
    #(150.0);
    range_select = 1'b0;
    measure(150.0);
    check("gain after the change", db(amplitude[0] / SMALL_V), GAIN_LOW_DB, 0.05, "dB");

    // Check 8: an RF driver off 0 V
    // The model's coupling drops the driver's DC, so the gain holds and no
    // LO-rate tone appears. The 250 ns settling is 25 coupling time constants.
    $display("model-test: check 8, RF driver at %.1f V DC, high range, 10 mV", RF_OFFSET_V);
    range_select = 1'b1;
    rf_dc_v = RF_OFFSET_V;
    bin_count = 2;
    bin_hz[0] = 44e6;
    bin_hz[1] = 888e6;
    measure(250.0);
    check("gain with the driver off 0 V", db(amplitude[0] / SMALL_V), GAIN_HIGH_DB, 0.01, "dB");
    check_that("no LO-rate tone with the driver off 0 V",
               db(amplitude[1] / amplitude[0] + 1e-30) < LO_TONE_MOST_DBC,
               $sformatf("888 MHz at %.1f dBc, at most %.0f dBc", db(amplitude[1] / amplitude[0] + 1e-30),
                         LO_TONE_MOST_DBC));
    rf_dc_v = 0.0;
    measure(250.0);
    check("gain with the driver at 0 V", db(amplitude[0] / SMALL_V), GAIN_HIGH_DB, 0.01, "dB");
    check_that("no LO-rate tone with the driver at 0 V",
               db(amplitude[1] / amplitude[0] + 1e-30) < LO_TONE_MOST_DBC,
               $sformatf("888 MHz at %.1f dBc, at most %.0f dBc", db(amplitude[1] / amplitude[0] + 1e-30),
                         LO_TONE_MOST_DBC));
    bin_count = 1;

    // Check 4: IF response at 4 MHz, the LO fixed
    $display("model-test: check 4, IF response at 4 MHz, high range, 10 mV");
    range_select = 1'b1;
    one_tone(892e6, SMALL_V);
    bin_hz[0] = 4e6;
    measure(1000.0);
    check("gain at 4 MHz IF", db(amplitude[0] / SMALL_V), GAIN_HIGH_4MHZ_DB, 0.1, "dB");

    // Check 7: NaN and unknown inputs
    $display("model-test: check 7, unknown RANGE and NaN RF give NaN outputs, and they recover");
    bin_count = 0;
    range_select = 1'bx;
    expect_nan("RANGE x gives NaN");
    nan_mode = IGNORE;
    range_select = 1'b1;
    #(1.0);
    nan_mode = FINITE;
    #(10.0);
    rf_nan = 1;
    expect_nan("NaN on RF_IN gives NaN");
    nan_mode = IGNORE;
    rf_nan = 0;
    #(1.0);
    nan_mode = FINITE;
    #(10.0);
    check_that("every other sample finite", bad_samples == 0,
               $sformatf("%0d of %0d samples NaN or infinite", bad_samples, all_samples));

    // Report
    if (failures == 0) begin
      $display("model-test: %0d checks passed", checks);
      $display("model-test: PASS");
      $finish;
    end
    $display("model-test: %0d of %0d checks failed:%s", failures, checks, failed);
    $display("model-test: FAIL");
    $fatal(1, "model-test: failed");
  end

endmodule
