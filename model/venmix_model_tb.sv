// Testbench that drives the receive chain model with one or two RF tones and records both IF paths.
`timescale 1fs / 1fs

module venmix_model_tb;

  localparam real    PI = 3.14159265358979323846;
  localparam real    MAX_STEP_S = 5e-12;
  localparam real    RECORD_STEP_S = 100e-12;  // default record grid
  localparam integer COUNT = 21;

  // PARAMETER FILE
  string names [0:COUNT-1];
  real   values [0:COUNT-1];
  bit    given [0:COUNT-1];

  // STIMULUS
  string  parameter_path, record_path;
  real    f1, a1, f2, a2, flo, tstart, tstop, step;
  integer decimate;

  // CHAIN
  bit       sample = 0;
  real      source = 0.0, lo = 0.0, lo_q = 0.0;
  real      lna_a1, lna_a3;
  real      balun_p_mag, balun_p_deg, balun_n_mag, balun_n_deg;
  real      mixer_a1, mixer_a3, mixer_if_pole_hz, lo_amplitude_v, lo_switch_v;
  real      ifbuf_a1, ifbuf_a3;
  real      mixer_q_a1, mixer_q_a3, mixer_q_if_pole_hz, mixer_q_phase_deg, lo_q_amplitude_v, lo_phase_deg;
  real      ifbuf_q_a1, ifbuf_q_a3;
  wire real out, rf_p, rf_n, mixer_if, vif, mixer_q_if, vif_q;

  venmix_lna_model lna (
      .x(source), .a1(lna_a1), .a3(lna_a3), .y(out)
  );

  venmix_balun_model balun (
      .sample(sample), .step_s(step), .x(out),
      .p_mag(balun_p_mag), .p_deg(balun_p_deg), .n_mag(balun_n_mag), .n_deg(balun_n_deg),
      .y_p(rf_p), .y_n(rf_n)
  );

  venmix_mixer_model mixer (
      .sample(sample), .step_s(step), .rf_p(rf_p), .rf_n(rf_n), .lo(lo),
      .a1(mixer_a1), .a3(mixer_a3), .if_pole_hz(mixer_if_pole_hz),
      .lo_amplitude_v(lo_amplitude_v), .lo_switch_v(lo_switch_v), .y(mixer_if)
  );

  venmix_ifbuf_model ifbuf (
      .x(mixer_if), .a1(ifbuf_a1), .a3(ifbuf_a3), .y(vif)
  );

  // Q PATH
  venmix_mixer_model mixer_q (
      .sample(sample), .step_s(step), .rf_p(rf_p), .rf_n(rf_n), .lo(lo_q),
      .a1(mixer_q_a1), .a3(mixer_q_a3), .if_pole_hz(mixer_q_if_pole_hz),
      .lo_amplitude_v(lo_q_amplitude_v), .lo_switch_v(lo_switch_v), .y(mixer_q_if)
  );

  venmix_ifbuf_model ifbuf_q (
      .x(mixer_q_if), .a1(ifbuf_q_a1), .a3(ifbuf_q_a3), .y(vif_q)
  );

  // NUMBER SYNTAX
  // A value must be a whole decimal or hexadecimal C floating constant. inf and nan are refused
  // because no parameter can take them.
  function automatic bit is_digit(input byte character, input bit hex);
    if (character >= "0" && character <= "9") return 1;
    if (!hex) return 0;
    return (character >= "a" && character <= "f") || (character >= "A" && character <= "F");
  endfunction

  function automatic bit is_exponent(input byte character, input bit hex);
    return hex ? character == "p" || character == "P" : character == "e" || character == "E";
  endfunction

  function automatic bit is_number(input string token);
    int  i, digits, exponent_digits;
    bit  hex;
    i = 0;
    if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
    hex = i + 1 < token.len() && token[i] == "0" && (token[i+1] == "x" || token[i+1] == "X");
    if (hex) i += 2;
    digits = 0;
    while (i < token.len() && is_digit(token[i], hex)) begin i++; digits++; end
    if (i < token.len() && token[i] == ".") begin
      i++;
      while (i < token.len() && is_digit(token[i], hex)) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < token.len() && is_exponent(token[i], hex)) begin
      i++;
      if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
      exponent_digits = 0;
      while (i < token.len() && is_digit(token[i], 0)) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == token.len();
  endfunction

  function automatic real to_real(input string token, input string what);
    real value;
    if (!is_number(token)) $fatal(1, "%s: '%s' is not a number", what, token);
    value = token.atoreal();
    if (value != value || value - value != 0.0) $fatal(1, "%s: '%s' is not finite", what, token);
    return value;
  endfunction

  // PLUSARGS
  function automatic real real_plusarg(input string name, input real fallback);
    string token;
    if (!$value$plusargs({name, "=%s"}, token)) return fallback;
    return to_real(token, {"+", name});
  endfunction

  function automatic string path_plusarg(input string name);
    string token;
    if (!$value$plusargs({name, "=%s"}, token) || token.len() == 0) $fatal(1, "+%s= is missing", name);
    return token;
  endfunction

  // PARAMETERS
  function automatic integer index_of(input string name);
    for (int k = 0; k < COUNT; k++) if (names[k] == name) return k;
    return -1;
  endfunction

  function automatic real parameter_value(input string name);
    return values[index_of(name)];
  endfunction

  task automatic read_parameters(input string path);
    integer file, count, index, number;
    string  line, name, token, extra;
    names = '{"lna_a1", "lna_a3", "balun_p_mag", "balun_p_deg", "balun_n_mag", "balun_n_deg",
              "mixer_a1", "mixer_a3", "mixer_if_pole_hz", "lo_amplitude_v", "lo_switch_v",
              "ifbuf_a1", "ifbuf_a3", "mixer_q_a1", "mixer_q_a3", "mixer_q_if_pole_hz", "mixer_q_phase_deg",
              "lo_q_amplitude_v", "lo_phase_deg", "ifbuf_q_a1", "ifbuf_q_a3"};
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      name = "";
      token = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, token, extra);
      if (count <= 0 || name.len() == 0) continue;
      if (count != 2) $fatal(1, "%s line %0d: expected a name and a value", path, number);
      index = index_of(name);
      if (index < 0) $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
      if (given[index]) $fatal(1, "%s line %0d: %s is given twice", path, number, name);
      values[index] = to_real(token, name);
      given[index] = 1;
    end
    $fclose(file);
    for (int k = 0; k < COUNT; k++)
      if (!given[k]) $fatal(1, "%s: parameter %s is missing", path, names[k]);
  endtask

  // RUN
  initial begin : run
    integer record, half, first, last, n;
    real    time_s;

    parameter_path = path_plusarg("params");
    record_path = path_plusarg("out");
    f1 = real_plusarg("f1", 2.45e9);
    a1 = real_plusarg("a1", 3.16227766e-3);
    f2 = real_plusarg("f2", 2.46e9);
    a2 = real_plusarg("a2", 0.0);
    flo = real_plusarg("flo", 2.43e9);
    tstart = real_plusarg("tstart", 50e-9);
    tstop = real_plusarg("tstop", 150e-9);
    step = real_plusarg("step", 1e-12);
    decimate = $rtoi(real_plusarg("decimate", $floor(RECORD_STEP_S / step + 0.5)));

    if (!(step > 0.0 && step <= MAX_STEP_S)) $fatal(1, "step %g s is outside 0 to %g s", step, MAX_STEP_S);
    half = $rtoi($floor(step * 0.5e15 + 0.5));
    if ($abs(2.0 * half - step * 1e15) > 1e-6) $fatal(1, "step %g s is not a whole number of 2 fs", step);
    if (decimate < 1) $fatal(1, "decimate %0d is less than 1", decimate);
    first = $rtoi($floor(tstart / step + 0.5));
    last = $rtoi($floor(tstop / step + 0.5));
    if (tstart < 0.0 || last <= first || $abs(first * step - tstart) > 1e-6 * step
        || $abs(last * step - tstop) > 1e-6 * step || (last - first) % decimate != 0)
      $fatal(1, "record window %g to %g s is not whole records of %0d steps of %g s",
             tstart, tstop, decimate, step);
    if (!(f1 > 0.0 && f2 > 0.0 && flo > 0.0 && a1 >= 0.0 && a2 >= 0.0))
      $fatal(1, "tone and LO frequencies must be positive and amplitudes not negative");

    read_parameters(parameter_path);
    lna_a1 = parameter_value("lna_a1");
    lna_a3 = parameter_value("lna_a3");
    balun_p_mag = parameter_value("balun_p_mag");
    balun_p_deg = parameter_value("balun_p_deg");
    balun_n_mag = parameter_value("balun_n_mag");
    balun_n_deg = parameter_value("balun_n_deg");
    mixer_a1 = parameter_value("mixer_a1");
    mixer_a3 = parameter_value("mixer_a3");
    mixer_if_pole_hz = parameter_value("mixer_if_pole_hz");
    lo_amplitude_v = parameter_value("lo_amplitude_v");
    lo_switch_v = parameter_value("lo_switch_v");
    ifbuf_a1 = parameter_value("ifbuf_a1");
    ifbuf_a3 = parameter_value("ifbuf_a3");
    mixer_q_a1 = parameter_value("mixer_q_a1");
    mixer_q_a3 = parameter_value("mixer_q_a3");
    mixer_q_if_pole_hz = parameter_value("mixer_q_if_pole_hz");
    mixer_q_phase_deg = parameter_value("mixer_q_phase_deg");
    lo_q_amplitude_v = parameter_value("lo_q_amplitude_v");
    lo_phase_deg = parameter_value("lo_phase_deg");
    ifbuf_q_a1 = parameter_value("ifbuf_q_a1");
    ifbuf_q_a3 = parameter_value("ifbuf_q_a3");
    if (!(mixer_if_pole_hz > 0.0 && mixer_q_if_pole_hz > 0.0 && lo_amplitude_v > 0.0
          && lo_q_amplitude_v > 0.0 && lo_switch_v > 0.0))
      $fatal(1, "%s: the IF poles, LO amplitudes and lo_switch_v must be positive", parameter_path);

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "cannot write %s", record_path);
    $fwrite(record, "time vif vif_q\n");

    // Sources change half a step ahead of the sample edge, and the record is taken half a
    // step after it, so every block reads settled inputs.
    for (n = 0; n <= last; n++) begin
      time_s = n * step;
      source = a1 * $cos(2.0 * PI * f1 * time_s) + a2 * $cos(2.0 * PI * f2 * time_s);
      lo = $cos(2.0 * PI * flo * time_s);

      // Q leads I by 90 degrees and its phase error, so the wanted sideband above the LO
      // comes out with I leading Q. The Q core's own conversion phase, relative to the I
      // core's, enters as an opposite LO phase, because the IF takes the LO's phase negated.
      lo_q = $cos(2.0 * PI * flo * time_s + PI / 2.0 + (lo_phase_deg - mixer_q_phase_deg) * PI / 180.0);
      #(half) sample = 1;
      #(half) sample = 0;
      if (n >= first && (n - first) % decimate == 0) $fwrite(record, "%.12e %.12e %.12e\n", time_s, vif, vif_q);
    end

    $fclose(record);
    $finish;
  end

endmodule
