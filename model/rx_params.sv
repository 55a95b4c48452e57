// Model parameters of one corner, read from its parameter file at time zero.
package rx_params;

  localparam real UI = 100e-12;
  localparam real TWO_PI = 6.283185307179586;

  // SCALARS
  string corner;
  real vdd;
  real sample_s;
  real channel_delay_s;
  real coupling_tau_s;
  real vcm_tau_s;
  real mute_leak;                  // of the termination's output that passes the closed switch
  real dcell_gain_per_v;
  real tap_gm_per_v;
  real sum_rt_ohm;
  real sum_supply_v_per_v;
  real sum_noise_v;
  real sa_threshold_per_v;
  real sa_clock_path_s;
  real sa_noise_v;
  real deser_launch_s;
  real clock_jitter_s;

  // TABLES
  real front_pulse[$];
  real dcell_curve_in[$];
  real dcell_curve_out[$];
  real dcell_iir_b[$];
  real dcell_iir_a[$];
  real tap_gm[$];
  real tap_curve_in[$];
  real tap_curve_out[$];
  real sum_poles_hz[$];
  real sum_trim[$];
  real sa_threshold[$];

  longint samples_per_ui;
  bit loaded = 0;

  // Blocks copy their curves onto a uniform grid of this many points, because dynamic
  // arrays are slow to index in the compiled model.
  localparam int CURVE_POINTS = 1025;

  // PARSING
  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[i] == "+" || text[i] == "-") i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  function automatic void split(string line, ref string words[$]);
    int start = -1;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      byte c = (i < line.len()) ? line[i] : " ";
      bit blank = (c == " " || c == "\t" || c == "\n" || c == "\r");
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        words.push_back(line.substr(start, i - 1));
        start = -1;
      end
    end
  endfunction

  // Values each name takes: 0 for a scalar, -1 for a table of any length of two or more
  localparam int SCALAR = 0;
  localparam int ANY = -1;

  function automatic void expected_counts(ref int counts[string]);
    counts = '{"vdd": SCALAR, "sample_s": SCALAR, "front_pulse": ANY, "channel_delay_s": SCALAR,
      "coupling_tau_s": SCALAR, "vcm_tau_s": SCALAR, "mute_leak": SCALAR, "dcell_curve_in": ANY,
      "dcell_curve_out": ANY,
      "dcell_iir_b": 4, "dcell_iir_a": 4, "dcell_gain_per_v": SCALAR, "tap_gm": 63,
      "tap_curve_in": ANY, "tap_curve_out": ANY, "tap_gm_per_v": SCALAR, "sum_rt_ohm": SCALAR,
      "sum_poles_hz": 2, "sum_trim": 64, "sum_supply_v_per_v": SCALAR, "sum_noise_v": SCALAR,
      "sa_threshold": 128, "sa_threshold_per_v": SCALAR, "sa_clock_path_s": SCALAR,
      "sa_noise_v": SCALAR, "deser_launch_s": SCALAR, "clock_jitter_s": SCALAR};
  endfunction

  function automatic void rising(string name, const ref real values[$]);
    for (int k = 1; k < values.size(); k++)
      if (values[k] <= values[k - 1]) $fatal(1, "%s does not rise at entry %0d", name, k);
  endfunction

  // READER
  task automatic load(string path);
    int fd;
    int line_no = 0;
    string line;
    string words[$];
    int counts[string];
    real values[string][$];
    bit have_corner = 0;

    expected_counts(counts);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file '%s'", path);

    while (!$feof(fd)) begin
      string name;
      int first;
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_no++;
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      name = words[0];

      if (name == "corner") begin
        if (have_corner || words.size() != 2) $fatal(1, "%s:%0d: corner takes one word, once", path, line_no);
        corner = words[1];
        have_corner = 1;
        continue;
      end
      if (!counts.exists(name)) $fatal(1, "%s:%0d: unknown name '%s'", path, line_no, name);
      if (values.exists(name)) $fatal(1, "%s:%0d: %s given twice", path, line_no, name);

      // count
      first = 1;
      if (counts[name] == SCALAR) begin
        if (words.size() != 2) $fatal(1, "%s:%0d: %s takes one value", path, line_no, name);
      end else begin
        int count;
        if (words.size() < 2 || !is_count(words[1]))
          $fatal(1, "%s:%0d: %s needs a count before its values", path, line_no, name);
        count = words[1].atoi();
        if (counts[name] != ANY && count != counts[name])
          $fatal(1, "%s:%0d: %s has count %0d, expected %0d", path, line_no, name, count, counts[name]);
        if (count < 2) $fatal(1, "%s:%0d: %s needs at least two values", path, line_no, name);
        if (words.size() != count + 2)
          $fatal(1, "%s:%0d: %s announces %0d values and gives %0d", path, line_no, name, count,
                 words.size() - 2);
        first = 2;
      end

      // values
      values[name] = {};
      for (int k = first; k < words.size(); k++) begin
        if (!is_number(words[k])) $fatal(1, "%s:%0d: '%s' is not a number", path, line_no, words[k]);
        values[name].push_back(words[k].atoreal());
      end
    end
    $fclose(fd);

    // COMPLETENESS
    if (!have_corner) $fatal(1, "%s: corner is missing", path);
    foreach (counts[name])
      if (!values.exists(name)) $fatal(1, "%s: %s is missing", path, name);

    vdd = values["vdd"][0];
    sample_s = values["sample_s"][0];
    channel_delay_s = values["channel_delay_s"][0];
    coupling_tau_s = values["coupling_tau_s"][0];
    vcm_tau_s = values["vcm_tau_s"][0];
    mute_leak = values["mute_leak"][0];
    dcell_gain_per_v = values["dcell_gain_per_v"][0];
    tap_gm_per_v = values["tap_gm_per_v"][0];
    sum_rt_ohm = values["sum_rt_ohm"][0];
    sum_supply_v_per_v = values["sum_supply_v_per_v"][0];
    sum_noise_v = values["sum_noise_v"][0];
    sa_threshold_per_v = values["sa_threshold_per_v"][0];
    sa_clock_path_s = values["sa_clock_path_s"][0];
    sa_noise_v = values["sa_noise_v"][0];
    deser_launch_s = values["deser_launch_s"][0];
    clock_jitter_s = values["clock_jitter_s"][0];
    front_pulse = values["front_pulse"];
    dcell_curve_in = values["dcell_curve_in"];
    dcell_curve_out = values["dcell_curve_out"];
    dcell_iir_b = values["dcell_iir_b"];
    dcell_iir_a = values["dcell_iir_a"];
    tap_gm = values["tap_gm"];
    tap_curve_in = values["tap_curve_in"];
    tap_curve_out = values["tap_curve_out"];
    sum_poles_hz = values["sum_poles_hz"];
    sum_trim = values["sum_trim"];
    sa_threshold = values["sa_threshold"];

    // CONSISTENCY
    samples_per_ui = longint'(UI / sample_s);
    if (sample_s <= 0.0 || samples_per_ui < 16 || (samples_per_ui * sample_s - UI) > 1e-3 * sample_s
        || (UI - samples_per_ui * sample_s) > 1e-3 * sample_s)
      $fatal(1, "%s: sample_s %g is not a whole fraction of the UI, 16 a UI or finer", path, sample_s);
    if (dcell_curve_in.size() != dcell_curve_out.size())
      $fatal(1, "%s: dcell_curve_in and dcell_curve_out differ in count", path);
    if (tap_curve_in.size() != tap_curve_out.size())
      $fatal(1, "%s: tap_curve_in and tap_curve_out differ in count", path);
    rising("dcell_curve_in", dcell_curve_in);
    rising("tap_curve_in", tap_curve_in);
    if (dcell_iir_a[0] != 1.0) $fatal(1, "%s: dcell_iir_a must start with a0 = 1", path);
    if (tap_gm[62] * sum_rt_ohm <= 0.0)
      $fatal(1, "%s: tap code +31 does not raise the slicer input (tap_gm x sum_rt_ohm <= 0)", path);
    if (mute_leak < 0.0 || mute_leak >= 1.0)
      $fatal(1, "%s: mute_leak %g does not lie from 0 to below 1", path, mute_leak);
    if (coupling_tau_s <= 0.0 || vcm_tau_s <= 0.0 || sum_poles_hz[0] <= 0.0 || sum_poles_hz[1] <= 0.0)
      $fatal(1, "%s: time constants and poles must be positive", path);
    loaded = 1;
  endtask

  // RANDOM NUMBERS
  function automatic longint unsigned seed_state(int seed, int stream);
    longint unsigned z = 64'h9e3779b97f4a7c15 * (64'(unsigned'(seed)) + 1)
                         + 64'hbf58476d1ce4e5b9 * (64'(unsigned'(stream)) + 1);
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (z == 0) ? 64'h1 : z;
  endfunction

  function automatic real uniform(inout longint unsigned state);
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(inout longint unsigned state);
    real radius = $sqrt(-2.0 * $ln(uniform(state)));
    return radius * $cos(TWO_PI * uniform(state));
  endfunction

  // LOOKUP
  function automatic real interpolate(real x, const ref real xs[$], const ref real ys[$]);
    int low = 0;
    int high = xs.size() - 1;
    if (x <= xs[0]) return ys[0];
    if (x >= xs[high]) return ys[high];
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (xs[middle] <= x) low = middle;
      else high = middle;
    end
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low]);
  endfunction

  function automatic real grid_step(const ref real xs[$]);
    return (xs[xs.size() - 1] - xs[0]) / (CURVE_POINTS - 1);
  endfunction

  function automatic real slope_at_zero(const ref real xs[$], const ref real ys[$]);
    real step = 1e-3;
    return (interpolate(step, xs, ys) - interpolate(-step, xs, ys)) / (2.0 * step);
  endfunction

  function automatic int signed_code(logic [5:0] weight);
    return weight[5] ? -int'(weight[4:0]) : int'(weight[4:0]);
  endfunction

endpackage
