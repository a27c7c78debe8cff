// Ingmix real-number model

`timescale 1ns/1fs

module ingmix #(
    parameter real STEP_NS = 0.005  // update step, a simulation setting
) (
    input  real  RF_IN,
    input  real  LO_IN,
    input  real  VDD,
    input  logic RANGE,
    output real  IF_P,
    output real  IF_N
);

  localparam integer FIGURES = 25;
  localparam integer LINE_CHARS = 1024;
  localparam real PI = 3.14159265358979323846;

  // RF coupling corner
  // The pin is AC coupled as on every bench, 100 pF from the 50 ohm source
  // into the 50 ohm match, so the model drops the driver's DC and its corner
  // lies at 1/(2 pi 100 pF 100 ohm).
  localparam real RF_COUPLING_HZ = 1.0 / (2.0 * PI * 100e-12 * 100.0);

  // Bounds of the nonlinear terms
  // A c3 of 1e4 per V2 would flatten the input at 5.8 mV, -36 dBm, far below
  // any mixer's compression. A c5 of 1e8 per V4 matches the linear term at
  // 10 mV.
  localparam real C3_MOST = 1e4;
  localparam real C5_MOST = 1e8;

  // Smallest normal double
  localparam real SMALLEST = 2.2250738585072014e-308;

  // Figures of the parameter file, in the file's units
  // Arrays indexed by range hold the low range at 0 and the high range at 1.
  real lo_dc_v, vdd_v, if_cm_v;
  real switching_gain, buffer_gain, buffer_highpass_hz, supply_imbalance;
  real frontend_s[0:1], c3_per_v2[0:1], c5_per_v4[0:1], load_ohm[0:1];
  real load_zero_hz[0:1], load_pole_hz[0:1], if_pole_hz[0:1];
  real supply_dm[0:1], supply_cm[0:1];

  // Knee of the polynomial and its output there, 0 when it has none
  real knee_v[0:1], knee_out_v[0:1];

  // Parameter table
  string names[0:FIGURES-1];
  real values[0:FIGURES-1];
  integer counts[0:FIGURES-1];

  // Section coefficients, y = b0 x + b1 x_prev - a1 y_prev
  real lead_b0[0:1], lead_b1[0:1], lead_a1[0:1];
  real pole_b0[0:1], pole_b1[0:1], pole_a1[0:1];
  real highpass_b0, highpass_b1, highpass_a1;
  real coupling_b0, coupling_b1, coupling_a1;

  // Section states of both ranges and of the shared sections
  real lead_x[0:1], lead_y[0:1], pole_x[0:1], pole_y[0:1];
  real highpass_x, highpass_y, coupling_x, coupling_y;
  bit coupling_started = 0;

  // LO state, the last step's LO_IN - lo_dc_v and its sign
  real lo_last, lo_sign;
  bit lo_started = 0;

  // Test a real for NaN or infinity
  function automatic bit finite(input real x);
    reg [63:0] bits;
    bits = $realtobits(x);
    return bits[62:52] != 11'h7ff;
  endfunction

  // Hold a quiet NaN
  real not_a_number;

  // Test a character for white space
  // The codes are numbers because Icarus reads "\r" as a plain r.
  function automatic bit blank(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // Strip white space from both ends
  function automatic string trim(input string text);
    integer first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // Lower the case of a word
  function automatic string lower(input string text);
    string result;
    byte c;
    result = "";
    for (integer k = 0; k < text.len(); k++) begin
      c = text[k];
      if (c >= "A" && c <= "Z") c = c + 8'd32;
      result = $sformatf("%s%c", result, c);
    end
    return result;
  endfunction

  // Test a name for letters, digits and underscores only
  function automatic bit word(input string text);
    byte c;
    if (text.len() == 0) return 0;
    for (integer k = 0; k < text.len(); k++) begin
      c = text[k];
      if (!((c >= "a" && c <= "z") || (c >= "A" && c <= "Z") ||
            (c >= "0" && c <= "9") || c == "_"))
        return 0;
    end
    return 1;
  endfunction

  // Test a decimal number's syntax
  // It takes an optional sign, digits with an optional point, and an
  // optional exponent, and nothing else.
  function automatic bit number(input string text);
    integer k, digits, exponent_digits;
    byte c;
    k = 0;
    digits = 0;
    exponent_digits = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
      k++;
      digits++;
    end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
        k++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
        k++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return k == text.len();
  endfunction

  // Test a number's digits before its exponent for one that is not 0
  function automatic bit nonzero(input string text);
    for (integer k = 0; k < text.len(); k++) begin
      if (text[k] == "e" || text[k] == "E") return 0;
      if (text[k] >= "1" && text[k] <= "9") return 1;
    end
    return 0;
  endfunction

  // Find a name in the table
  function automatic integer find(input string name);
    for (integer k = 0; k < FIGURES; k++)
      if (names[k] == name) return k;
    return -1;
  endfunction

  // Fetch a figure by name
  function automatic real figure(input string name);
    return values[find(name)];
  endfunction

  // Stop on a parameter error
  task automatic fail(input string message);
    $display("ingmix: error: %s", message);
    $fatal(1, "ingmix: stopped on a parameter error");
  endtask

  // List the figures the file must hold
  // supply_imbalance alone may be left out, and then it is 0.
  task automatic list_names;
    names[0] = "lo_dc_v";
    names[1] = "vdd_v";
    names[2] = "if_cm_v";
    names[3] = "frontend_high_s";
    names[4] = "frontend_low_s";
    names[5] = "switching_gain";
    names[6] = "c3_high_per_v2";
    names[7] = "c3_low_per_v2";
    names[8] = "c5_high_per_v4";
    names[9] = "c5_low_per_v4";
    names[10] = "load_ohm_high";
    names[11] = "load_ohm_low";
    names[12] = "load_zero_high_hz";
    names[13] = "load_zero_low_hz";
    names[14] = "load_pole_high_hz";
    names[15] = "load_pole_low_hz";
    names[16] = "if_pole_high_hz";
    names[17] = "if_pole_low_hz";
    names[18] = "buffer_gain";
    names[19] = "buffer_highpass_hz";
    names[20] = "supply_dm_high";
    names[21] = "supply_dm_low";
    names[22] = "supply_cm_high";
    names[23] = "supply_cm_low";
    names[24] = "supply_imbalance";
    for (integer k = 0; k < FIGURES; k++) counts[k] = 0;
  endtask

  // Take one line of the parameter file
  task automatic take_line(input string line, input string where);
    string name, text, magnitude;
    integer mark, index;
    real x;

    // Split at the equals sign
    mark = 0;
    while (mark < line.len() && line[mark] != "=") mark++;
    if (mark == 0 || mark >= line.len() - 1)
      fail($sformatf("%s is not \"name = value\": %s", where, line));
    name = trim(line.substr(0, mark - 1));
    text = trim(line.substr(mark + 1, line.len() - 1));

    // Check the name
    index = word(name) ? find(name) : -1;
    if (index < 0) fail($sformatf("%s has the unknown name \"%s\"", where, name));
    counts[index]++;
    if (counts[index] > 1) fail($sformatf("%s repeats the name %s", where, name));

    // Check the value
    magnitude = lower(text);
    if (magnitude.len() > 1 && (magnitude[0] == "+" || magnitude[0] == "-"))
      magnitude = magnitude.substr(1, magnitude.len() - 1);
    if (magnitude == "nan") fail($sformatf("%s gives %s the value NaN", where, name));
    if (magnitude == "inf" || magnitude == "infinity")
      fail($sformatf("%s gives %s an infinite value", where, name));
    if (!number(text))
      fail($sformatf("%s gives %s the unparsable value \"%s\"", where, name, text));
    x = text.atoreal();
    if (!finite(x))
      fail($sformatf("%s gives %s the value %s, which is not finite", where, name, text));
    if (x != 0.0 && x < SMALLEST && x > -SMALLEST)
      fail($sformatf("%s gives %s the value %s, which underflows a double", where, name, text));
    if (x == 0.0 && nonzero(text))
      fail($sformatf("%s gives %s the value %s, which underflows to zero", where, name, text));
    values[index] = x;
  endtask

  // Read the parameter file
  task automatic read_parameters;
    string path, line, where;
    reg [8*LINE_CHARS-1:0] buffer;
    integer file, line_number, status, mark;

    // Open the file
    if (!$value$plusargs("ingmix_params=%s", path))
      fail("no parameter file, give +ingmix_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("can't open the parameter file %s", path));
    $display("ingmix: reading %s", path);

    // Read one figure a line
    line_number = 0;
    status = 1;
    while (status != 0) begin
      buffer = 0;
      status = $fgets(buffer, file);
      if (status != 0) begin
        line_number++;
        where = $sformatf("%s line %0d", path, line_number);
        line = $sformatf("%0s", buffer);
        if (status >= LINE_CHARS - 1 && line[line.len()-1] != 8'd10)
          fail($sformatf("%s is longer than %0d characters", where, LINE_CHARS - 2));

        // Drop the comment
        mark = 0;
        while (mark < line.len() && line[mark] != "#") mark++;
        if (mark == 0) line = "";
        else if (mark < line.len()) line = line.substr(0, mark - 1);
        line = trim(line);
        if (line.len() > 0) take_line(line, where);
      end
    end
    $fclose(file);

    // Check that every figure is there
    if (counts[find("supply_imbalance")] == 0) values[find("supply_imbalance")] = 0.0;
    for (integer k = 0; k < FIGURES; k++)
      if (counts[k] == 0 && names[k] != "supply_imbalance")
        fail($sformatf("%s has no value for %s", path, names[k]));
  endtask

  // Name the figures
  task automatic name_figures;
    lo_dc_v = figure("lo_dc_v");
    vdd_v = figure("vdd_v");
    if_cm_v = figure("if_cm_v");
    switching_gain = figure("switching_gain");
    buffer_gain = figure("buffer_gain");
    buffer_highpass_hz = figure("buffer_highpass_hz");
    supply_imbalance = figure("supply_imbalance");
    frontend_s[1] = figure("frontend_high_s");
    frontend_s[0] = figure("frontend_low_s");
    c3_per_v2[1] = figure("c3_high_per_v2");
    c3_per_v2[0] = figure("c3_low_per_v2");
    c5_per_v4[1] = figure("c5_high_per_v4");
    c5_per_v4[0] = figure("c5_low_per_v4");
    load_ohm[1] = figure("load_ohm_high");
    load_ohm[0] = figure("load_ohm_low");
    load_zero_hz[1] = figure("load_zero_high_hz");
    load_zero_hz[0] = figure("load_zero_low_hz");
    load_pole_hz[1] = figure("load_pole_high_hz");
    load_pole_hz[0] = figure("load_pole_low_hz");
    if_pole_hz[1] = figure("if_pole_high_hz");
    if_pole_hz[0] = figure("if_pole_low_hz");
    supply_dm[1] = figure("supply_dm_high");
    supply_dm[0] = figure("supply_dm_low");
    supply_cm[1] = figure("supply_cm_high");
    supply_cm[0] = figure("supply_cm_low");
  endtask

  // Refuse a figure that is not positive
  task automatic need_positive(input string name, input real x);
    if (!(x > 0.0)) fail($sformatf("%s must be positive, not %g", name, x));
  endtask

  // Check the figures' ranges
  // A zero or negative gain or load makes no device, and a negative one
  // would turn the IF over unseen. A zero frequency has no bilinear section.
  task automatic check_figures;
    string range_name;
    if (!(STEP_NS > 0)) fail("STEP_NS must be positive");
    need_positive("vdd_v", vdd_v);
    if (!(if_cm_v > 0.0 && if_cm_v < vdd_v))
      fail($sformatf("if_cm_v must lie between 0 and vdd_v, not %g", if_cm_v));
    need_positive("switching_gain", switching_gain);
    need_positive("buffer_gain", buffer_gain);
    need_positive("buffer_highpass_hz", buffer_highpass_hz);
    if (!(supply_imbalance >= -1.0 && supply_imbalance <= 1.0))
      fail($sformatf("supply_imbalance must lie between -1 and 1, not %g", supply_imbalance));
    for (integer r = 0; r < 2; r++) begin
      range_name = (r == 1) ? "high" : "low";
      need_positive($sformatf("frontend_%s_s", range_name), frontend_s[r]);
      need_positive($sformatf("load_ohm_%s", range_name), load_ohm[r]);
      if (!(c3_per_v2[r] >= 0.0 && c3_per_v2[r] <= C3_MOST))
        fail($sformatf("c3_%s_per_v2 must lie between 0 and %g, not %g", range_name, C3_MOST, c3_per_v2[r]));
      if (!(c5_per_v4[r] >= -C5_MOST && c5_per_v4[r] <= C5_MOST))
        fail($sformatf("c5_%s_per_v4 must lie between %g and %g, not %g", range_name, -C5_MOST, C5_MOST,
                       c5_per_v4[r]));
      if (c5_per_v4[r] > 0.0 && c3_per_v2[r] == 0.0)
        fail($sformatf("a positive c5_%s_per_v4 needs a positive c3_%s_per_v2, or the input expands",
                       range_name, range_name));
      need_positive($sformatf("load_zero_%s_hz", range_name), load_zero_hz[r]);
      if (!(load_pole_hz[r] > load_zero_hz[r]))
        fail($sformatf("load_pole_%s_hz must lie above load_zero_%s_hz", range_name, range_name));
      need_positive($sformatf("if_pole_%s_hz", range_name), if_pole_hz[r]);
      if (!(supply_dm[r] >= 0.0)) fail($sformatf("supply_dm_%s must not be negative", range_name));
      if (!(supply_cm[r] >= 0.0)) fail($sformatf("supply_cm_%s must not be negative", range_name));
    end
  endtask

  // Map (n1 s + n0)/(d1 s + d0) to z by the bilinear transform
  task automatic bilinear(input real n1, input real n0, input real d1, input real d0,
                          output real b0, output real b1, output real a1);
    real k, norm;
    k = 2.0 / (STEP_NS * 1e-9);
    norm = d0 + d1 * k;
    b0 = (n0 + n1 * k) / norm;
    b1 = (n0 - n1 * k) / norm;
    a1 = (d0 - d1 * k) / norm;
  endtask

  // Place the knee of u - c3 u^3 + c5 u^5
  // The knee is the first input where the slope 1 - 3 c3 u^2 + 5 c5 u^4
  // reaches zero. When it never does (c5 above 0.45 c3^2), the knee is the
  // slope's lowest point, and the output stays flat past it either way.
  task automatic place_knee(input integer r);
    real c3, c5, w, u;
    c3 = c3_per_v2[r];
    c5 = c5_per_v4[r];
    if (c3 == 0.0 && c5 == 0.0) begin
      knee_v[r] = 0.0;
      knee_out_v[r] = 0.0;
    end else begin
      if (9.0 * c3 * c3 - 20.0 * c5 >= 0.0) w = 2.0 / (3.0 * c3 + $sqrt(9.0 * c3 * c3 - 20.0 * c5));
      else w = 3.0 * c3 / (10.0 * c5);
      u = $sqrt(w);
      knee_v[r] = u;
      knee_out_v[r] = u - c3 * u * w + c5 * u * w * w;
    end
  endtask

  // Design the sections of both ranges
  // The outputs go through plain reals, because Icarus crashes when a task
  // writes an array element through an output argument.
  task automatic design_sections;
    real wz, wp, wif, wh, b0, b1, a1;
    for (integer r = 0; r < 2; r++) begin
      place_knee(r);
      wz = 2.0 * PI * load_zero_hz[r];
      wp = 2.0 * PI * load_pole_hz[r];
      wif = 2.0 * PI * if_pole_hz[r];
      bilinear(1.0 / wz, 1.0, 1.0 / wp, 1.0, b0, b1, a1);
      lead_b0[r] = b0;
      lead_b1[r] = b1;
      lead_a1[r] = a1;
      bilinear(0.0, 1.0, 1.0 / wif, 1.0, b0, b1, a1);
      pole_b0[r] = b0;
      pole_b1[r] = b1;
      pole_a1[r] = a1;
    end
    wh = 2.0 * PI * buffer_highpass_hz;
    bilinear(1.0, 0.0, 1.0, wh, highpass_b0, highpass_b1, highpass_a1);
    bilinear(1.0, 0.0, 1.0, 2.0 * PI * RF_COUPLING_HZ, coupling_b0, coupling_b1, coupling_a1);
  endtask

  // Advance the model one step
  // The step is written out in one static task, because each function call
  // costs Icarus about as much as the whole step.
  task update;
    integer r, selected;
    real u, u2, bent, lo, s, fraction, s_mean, i, v_ohm, v_lead, v_buffer, v, ripple;
    real v_load[0:1];

    // Check the inputs
    // x - x is 0 for every finite x and NaN for NaN or infinity. An invalid
    // step holds every state, so the outputs recover with the inputs.
    if ((RANGE !== 1'b1 && RANGE !== 1'b0) ||
        (RF_IN - RF_IN) != 0.0 || (LO_IN - LO_IN) != 0.0 || (VDD - VDD) != 0.0) begin
      IF_P = not_a_number;
      IF_N = not_a_number;
    end else begin
      selected = (RANGE === 1'b1) ? 1 : 0;

      // Couple the RF pin
      // The first step takes the driver's DC as the coupling's state, so a
      // driver off 0 V starts without a step.
      if (!coupling_started) begin
        coupling_x = RF_IN;
        coupling_started = 1;
      end
      u = coupling_b0 * RF_IN + coupling_b1 * coupling_x - coupling_a1 * coupling_y;
      coupling_x = RF_IN;
      coupling_y = u;
      u2 = u * u;

      // Switch by the LO sign
      // A step that holds an LO crossing takes the sign's average over the
      // step, with the crossing placed by linear interpolation. A plain
      // sampled sign puts every edge on the 5 ps grid, whose jitter leaves LO
      // spurs up to -53 dBc that mix onto the IF and move a -50 dBc IM3 tone
      // by 5 %.
      lo = LO_IN - lo_dc_v;
      s = (lo > 0.0) ? 1.0 : -1.0;
      if (s != lo_sign && lo_started) begin
        fraction = lo_last / (lo_last - lo);
        s_mean = lo_sign * fraction + s * (1.0 - fraction);
      end else begin
        s_mean = s;
      end
      lo_last = lo;
      lo_sign = s;
      lo_started = 1;

      // Run both ranges' paths
      // Both stay settled, so a RANGE change switches between two running
      // filters and puts no step on the IF.
      for (r = 0; r < 2; r++) begin

        // Bend the input, flat past the knee
        if (knee_v[r] == 0.0 || (u <= knee_v[r] && u >= -knee_v[r]))
          bent = u * (1.0 - c3_per_v2[r] * u2 + c5_per_v4[r] * u2 * u2);
        else if (u > 0.0) bent = knee_out_v[r];
        else bent = -knee_out_v[r];
        i = PI / 2.0 * switching_gain * frontend_s[r] * bent * s_mean;

        // Filter the current through the load
        v_ohm = load_ohm[r] * i;
        v_lead = lead_b0[r] * v_ohm + lead_b1[r] * lead_x[r] - lead_a1[r] * lead_y[r];
        lead_x[r] = v_ohm;
        lead_y[r] = v_lead;
        v_load[r] = pole_b0[r] * v_lead + pole_b1[r] * pole_x[r] - pole_a1[r] * pole_y[r];
        pole_x[r] = v_lead;
        pole_y[r] = v_load[r];
      end

      // Buffer the selected load and add the supply ripple
      // The matched coefficient and the imbalance's share of the common mode
      // both take the ripple in phase.
      ripple = VDD - vdd_v;
      v_buffer = buffer_gain * v_load[selected] +
          (supply_dm[selected] + supply_imbalance * supply_cm[selected]) * ripple;

      // Couple through the buffer's high-pass
      v = highpass_b0 * v_buffer + highpass_b1 * highpass_x - highpass_a1 * highpass_y;
      highpass_x = v_buffer;
      highpass_y = v;

      // Drive the IF pins about the rippled common mode
      IF_P = if_cm_v + supply_cm[selected] * ripple + v / 2.0;
      IF_N = if_cm_v + supply_cm[selected] * ripple - v / 2.0;
    end
  endtask

  // Read the figures, then step
  initial begin
    list_names();
    read_parameters();
    name_figures();
    check_figures();
    design_sections();
    not_a_number = $bitstoreal(64'h7ff8000000000000);
    for (integer r = 0; r < 2; r++) begin
      lead_x[r] = 0.0;
      lead_y[r] = 0.0;
      pole_x[r] = 0.0;
      pole_y[r] = 0.0;
    end
    coupling_x = 0.0;
    coupling_y = 0.0;
    highpass_x = 0.0;
    highpass_y = 0.0;
    lo_last = 0.0;
    lo_sign = -1.0;
    IF_P = if_cm_v;
    IF_N = if_cm_v;
    forever begin
      #(STEP_NS);
      update();
    end
  end

endmodule
