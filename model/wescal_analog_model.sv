// Real-number model of the Wescal analog side: sampling switches, both DAC arrays and the comparator.

// The port strong is a keyword from IEEE 1800-2009 on, so this file keeps the 2005 keyword set.
`begin_keywords "1800-2005"
`timescale 1ns / 1fs

module wescal_analog_model (
  input  logic       clk,      // bit clock; the comparator evaluates while clk and enable are both high
  input  real        vinp, vinn,
  input  logic       sample, track, enable, strong,
  input  logic [9:0] dacp,
  input  logic [5:0] trim,
  output logic       comp
);

  // PARAMETER FILE
  // Every circuit value comes from the file named by +params=FILE, one "name = number" a
  // line, written by the block runs at the corner. A missing file, line or number is fatal.
  string parameter_file;
  real   parameter_table[string];

  function automatic bit is_number(string text);
    bit digit = 0;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      byte c = text.getc(i);
      if (c >= "0" && c <= "9") digit = 1;
      else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) return 0;
    end
    return digit;
  endfunction

  function automatic string trimmed(string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && (text.getc(first) == " " || text.getc(first) == "\t")) first++;
    while (last >= first && (text.getc(last) == " " || text.getc(last) == "\t"
                             || text.getc(last) == "\n" || text.getc(last) == "\r")) last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  task automatic read_parameters();
    int    file, number, equals;
    string line, name, value;
    if (!$value$plusargs("params=%s", parameter_file))
      $fatal(1, "wescal_analog_model: no +params=FILE given");
    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "wescal_analog_model: cannot open parameter file %s", parameter_file);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      line = trimmed(line);
      if (line.len() == 0 || line.getc(0) == "#") continue;
      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line.getc(i) == "=" && equals < 0) equals = i;
      name  = equals > 0 ? trimmed(line.substr(0, equals - 1)) : "";
      value = equals > 0 && equals < line.len() - 1 ? trimmed(line.substr(equals + 1, line.len() - 1)) : "";
      if (name.len() == 0 || !is_number(value))
        $fatal(1, "wescal_analog_model: %s line %0d is garbled: '%s'", parameter_file, number, line);
      parameter_table[name] = value.atoreal();
    end
    $fclose(file);
  endtask

  function automatic real get(string name);
    if (!parameter_table.exists(name))
      $fatal(1, "wescal_analog_model: %s holds no parameter %s", parameter_file, name);
    return parameter_table[name];
  endfunction

  // CIRCUIT VALUES
  real vref, vcm;
  real temperature;                   // kelvin, for the sampled kT/C
  real cap_p[10], cap_n[10];          // bit capacitors to each top plate (F)
  real dummy_p, dummy_n;              // dummy units
  real total_p, total_n;              // everything on each top plate, parasitics included
  real tau_0, tau_1, tau_2;           // tracking time constant against vin - vcm (ns, ns/V, ns/V^2)
  real residual;                      // share of a DAC step left at the next comparison
  real offset_0, offset_32, offset_63; // comparator flip point at trim codes 0, 32 and 63 (V)
  real noise_rms;                     // input-referred comparator noise (V)
  real delay_1mv, regeneration, delay_min; // decision delay (ns)

  initial begin
    real offset_mv;
    read_parameters();
    vref = get("vref_v");
    vcm  = get("vcm_v");
    temperature = get("temperature_k");
    total_p = get("p_top_ff") * 1e-15;
    total_n = get("n_top_ff") * 1e-15;
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      cap_p[bit_index] = get($sformatf("p_bit%0d_ff", bit_index)) * 1e-15;
      cap_n[bit_index] = get($sformatf("n_bit%0d_ff", bit_index)) * 1e-15;
      total_p += cap_p[bit_index];
      total_n += cap_n[bit_index];
    end
    dummy_p = get("p_dummy_ff") * 1e-15;
    dummy_n = get("n_dummy_ff") * 1e-15;
    total_p += dummy_p;
    total_n += dummy_n;
    tau_0        = get("track_tau_ns");
    tau_1        = get("track_tau_slope_ns_per_v");
    tau_2        = get("track_tau_curve_ns_per_v2");
    residual     = get("settle_residual");
    offset_0     = get("offset_code_0_mv") * 1e-3;
    offset_32    = get("offset_code_32_mv") * 1e-3;
    offset_63    = get("offset_code_63_mv") * 1e-3;
    noise_rms    = get("noise_uv") * 1e-6;
    delay_1mv    = get("delay_1mv_ns");
    regeneration = get("regeneration_ns");
    delay_min    = get("delay_min_ns");

    // The logic bench sweeps the untrimmed offset. The trim steps stay as measured.
    if ($value$plusargs("offset_mv=%f", offset_mv)) begin
      offset_0  += offset_mv * 1e-3 - offset_32;
      offset_63 += offset_mv * 1e-3 - offset_32;
      offset_32  = offset_mv * 1e-3;
    end
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = 64'h9e3779b97f4a7c15 ^ 64'(seed);
  end

  // SAMPLING SWITCHES
  // Each side's bottom plates follow vin through tau(v) = tau_0 + tau_1 u + tau_2 u^2,
  // u = v - vcm, which holds the source's 500 ohm and the switches' on-resistance.
  // The input is piecewise constant between its events, so each interval is solved exactly.
  real     bottom_p, bottom_n;        // bottom-plate voltage while tracking
  real     held_p, held_n;            // input since the last event
  realtime updated;

  function automatic real tau(real v);
    real u = v - vcm;
    return tau_0 + tau_1 * u + tau_2 * u * u;
  endfunction

  task automatic advance();
    real elapsed = $realtime - updated;
    if (track_was && elapsed > 0) begin
      bottom_p = held_p + (bottom_p - held_p) * $exp(-elapsed / tau(bottom_p));
      bottom_n = held_n + (bottom_n - held_n) * $exp(-elapsed / tau(bottom_n));
    end
    held_p  = vinp;
    held_n  = vinn;
    updated = $realtime;
  endtask

  // DAC ARRAYS
  // P bits on vref when set and the P dummy on vss; N bits inverted and the N dummy on vref.
  function automatic real bottom_charge_p(logic [9:0] code);
    real charge = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      charge += cap_p[bit_index] * (code[bit_index] ? vref : 0.0);
    return charge;
  endfunction

  function automatic real bottom_charge_n(logic [9:0] code);
    real charge = dummy_n * vref;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      charge += cap_n[bit_index] * (code[bit_index] ? 0.0 : vref);
    return charge;
  endfunction

  function automatic real sum_p();
    real sum = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++) sum += cap_p[bit_index];
    return sum;
  endfunction

  function automatic real sum_n();
    real sum = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++) sum += cap_n[bit_index];
    return sum;
  endfunction

  // TOP PLATES
  // While sample is high both top plates sit on vtop. When it falls each top plate keeps
  // the charge sum C_i (vtop - v_i) of that instant, with kT/C noise, so afterwards
  //   top - vtop = (sum C_i v_i - sum C_i v_i,sampled) / C_total,
  // and the comparator sees topn - topp. A change of that difference reaches the next
  // comparison with residual times the step still to settle.
  localparam real Boltzmann = 1.380649e-23;

  logic       sample_was, track_was;
  logic [9:0] dacp_was;
  real        sampled_p, sampled_n;   // sum C_i v_i at the fall of sample
  real        target, previous;       // topn - topp, settled and before the last change
  realtime    changed;

  initial begin
    sample_was = 1;
    track_was  = 0;
    dacp_was   = '0;
    sampled_p  = 0;
    sampled_n  = 0;
    target     = 0;
    previous   = 0;
    changed    = -1;
    updated    = 0;
    bottom_p   = 0;
    bottom_n   = 0;
    held_p     = 0;
    held_n     = 0;
  end

  function automatic real top_difference();
    real top_p, top_n;
    if (sample) return 0.0;
    top_p = (track ? (sum_p() + dummy_p) * bottom_p : bottom_charge_p(dacp)) - sampled_p;
    top_n = (track ? (sum_n() + dummy_n) * bottom_n : bottom_charge_n(dacp)) - sampled_n;
    return top_n / total_n - top_p / total_p;
  endfunction

  always @(vinp or vinn) advance();

  always @(sample or track or dacp) begin
    real settled;
    advance();

    if (sample_was && !sample) begin
      sampled_p = track_was ? (sum_p() + dummy_p) * bottom_p : bottom_charge_p(dacp_was);
      sampled_n = track_was ? (sum_n() + dummy_n) * bottom_n : bottom_charge_n(dacp_was);
      sampled_p += $sqrt(Boltzmann * temperature * total_p) * gaussian();
      sampled_n += $sqrt(Boltzmann * temperature * total_n) * gaussian();
    end

    // A fresh track starts from the DAC's mean bottom level, which 50 time constants forget.
    if (!track_was && track) begin
      bottom_p = bottom_charge_p(dacp_was) / (sum_p() + dummy_p);
      bottom_n = bottom_charge_n(dacp_was) / (sum_n() + dummy_n);
    end

    settled = top_difference();
    if (settled != target) begin
      if ($realtime != changed) previous = target;
      target  = settled;
      changed = $realtime;
    end

    sample_was = sample;
    track_was  = track;
    dacp_was   = dacp;
  end

  // COMPARATOR
  // Flip point against trim code, piecewise linear through codes 0, 32 and 63. While
  // strong is high the trim array's search unit raises it by half the mean step, so
  // that the search's truncation leaves the conversions centred.
  function automatic real offset(logic [5:0] code, logic searching);
    real flip = code <= 6'd32 ? offset_32 + (offset_0 - offset_32) * real'(32 - int'(code)) / 32.0
                              : offset_32 + (offset_63 - offset_32) * real'(int'(code) - 32) / 31.0;
    return searching ? flip + (offset_0 - offset_63) / 126.0 : flip;
  endfunction

  // Fixed-seed Gaussian noise: xorshift64* and Box-Muller.
  int          seed;
  logic [63:0] random_state;

  function automatic real uniform();
    logic [63:0] scrambled;
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    scrambled = random_state * 64'h2545f4914f6cdd1d;
    return (real'(scrambled[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // Decision delay grows as ln(1 mV / overdrive), from the delay at 1 mV and the
  // regeneration time constant, and never falls below the delay of a large input. It is
  // capped at a microsecond, which no clock waits for, so that a zero overdrive stays finite.
  function automatic real decision_delay(real overdrive);
    real size  = overdrive > 0 ? overdrive : -overdrive;
    real delay = size > 1e-30 ? delay_1mv + regeneration * $ln(1e-3 / size) : 1e3;
    return delay < delay_min ? delay_min : delay > 1e3 ? 1e3 : delay;
  endfunction

  // A decision that is not ready when clk falls is lost, and the SR latch keeps the last one.
  int   evaluation, ready, falls, falls_at_evaluation;
  logic decision;

  initial begin
    comp       = 0;
    evaluation = 0;
    ready      = 0;
    falls      = 0;
  end

  always @(negedge clk) falls++;

  always @(posedge clk) if (enable) begin
    real seen, overdrive;
    seen       = target + residual * (previous - target);
    previous   = target;
    overdrive  = seen - offset(trim, strong) + noise_rms * gaussian();
    decision   = overdrive > 0;
    evaluation++;
    falls_at_evaluation = falls;
    ready <= #(decision_delay(overdrive)) evaluation;
  end

  always @(ready)
    if (ready == evaluation && falls == falls_at_evaluation) comp = decision;

endmodule

`end_keywords
