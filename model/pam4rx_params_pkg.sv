// Block parameters of one corner and common mode, read from the file given by +params=

package pam4rx_params_pkg;

  localparam real UI = 500e-12;
  localparam real CLOCK_PERIOD = 2 * UI;
  localparam real VCM_LOW = 0.2;
  localparam real VCM_HIGH = 1.0;
  localparam int PRBS7_PERIOD = 127;

  localparam string SLICERS[3] = '{"hi", "mid", "lo"};
  localparam string LATCHES[6] = '{"hi_e", "hi_o", "mid_e", "mid_o", "lo_e", "lo_o"};

  localparam string SCALAR_KEYS[13] = '{
    "vdd", "vcm", "temp", "ui", "pulse_dt", "offset_sigma", "latch_resolve", "latch_tau",
    "sample_time", "noise_rms", "jitter_rms", "data_latency", "tx_stuck_idle"};

  real scalars[string];
  real tables[string][$];
  string source;
  bit loaded;

  function automatic bit is_scalar_key(string key);
    foreach (SCALAR_KEYS[index]) if (key == SCALAR_KEYS[index]) return 1;
    foreach (LATCHES[index]) if (key == {"offset_", LATCHES[index]}) return 1;
    return 0;
  endfunction

  function automatic bit is_array_key(string key);
    if (key inside {"pulse", "preamp_cm", "preamp_gain", "preamp_pole", "preamp_delay",
                    "dac_hi", "dac_mid", "dac_lo"})
      return 1;
    foreach (LATCHES[index])
      if (key == {"trim_", LATCHES[index]}) return 1;
    return 0;
  endfunction

  function automatic bit is_number(string token);
    real value;
    bit digit = 0;
    if (token.len() == 0) return 0;
    for (int index = 0; index < token.len(); index++) begin
      byte character = token.getc(index);
      if (character >= "0" && character <= "9") digit = 1;
      else if (!(character inside {".", "e", "E", "+", "-"})) return 0;
    end
    return digit && $sscanf(token, "%g", value) == 1;
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value < 1e300 && value > -1e300;
  endfunction

  // tokens of the file with their line numbers, comment lines dropped
  function automatic void split_file(string path, ref string tokens[$], ref int lines[$]);
    int file;
    int number = 0;
    string line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "params: cannot open %s", path);
    while ($fgets(line, file) != 0) begin
      int first = 0;
      number++;
      while (first < line.len() && line.getc(first) inside {" ", "\t", "\r", "\n"}) first++;
      if (first < line.len() && line.getc(first) == "#") continue;
      for (int index = first; index < line.len(); ) begin
        int stop = index;
        while (stop < line.len() && !(line.getc(stop) inside {" ", "\t", "\r", "\n"})) stop++;
        if (stop > index) begin
          tokens.push_back(line.substr(index, stop - 1));
          lines.push_back(number);
        end
        index = stop + 1;
      end
    end
    $fclose(file);
  endfunction

  function automatic void read(string path);
    string tokens[$];
    int lines[$];
    int position = 0;

    split_file(path, tokens, lines);
    if (tokens.size() == 0) $fatal(1, "params: %s holds no parameters", path);

    while (position < tokens.size()) begin
      string key = tokens[position];
      int line = lines[position];
      position++;

      if (is_number(key)) $fatal(1, "params: %s:%0d: value %s where a key belongs", path, line, key);
      if (scalars.exists(key) || tables.exists(key))
        $fatal(1, "params: %s:%0d: %s given twice", path, line, key);

      if (is_array_key(key)) begin
        real count;
        if (position >= tokens.size() || !is_number(tokens[position]))
          $fatal(1, "params: %s:%0d: %s has no count", path, line, key);
        void'($sscanf(tokens[position], "%g", count));
        position++;
        if (count < 1 || count != $floor(count))
          $fatal(1, "params: %s:%0d: %s count %g is no positive whole number", path, line, key, count);
        tables[key] = {};
        for (int index = 0; index < int'(count); index++) begin
          real value;
          if (position >= tokens.size() || !is_number(tokens[position]))
            $fatal(1, "params: %s:%0d: %s declares %0d values and holds %0d", path, line, key,
                   int'(count), index);
          void'($sscanf(tokens[position], "%g", value));
          assert (is_finite(value)) else $fatal(1, "params: %s: %s[%0d] is not finite", path, key, index);
          tables[key].push_back(value);
          position++;
        end
      end else if (is_scalar_key(key)) begin
        real value;
        if (position >= tokens.size() || !is_number(tokens[position]))
          $fatal(1, "params: %s:%0d: %s has no value", path, line, key);
        void'($sscanf(tokens[position], "%g", value));
        assert (is_finite(value)) else $fatal(1, "params: %s: %s is not finite", path, key);
        scalars[key] = value;
        position++;
      end else begin
        $fatal(1, "params: %s:%0d: unknown key %s", path, line, key);
      end

      if (position < tokens.size() && is_number(tokens[position]))
        $fatal(1, "params: %s:%0d: %s holds more values than it declares", path, lines[position], key);
    end

    source = path;
    check();
    loaded = 1;
  endfunction

  function automatic real scalar(string key);
    if (!scalars.exists(key)) $fatal(1, "params: %s lacks %s", source, key);
    return scalars[key];
  endfunction

  function automatic void need_table(string key, int length);
    if (!tables.exists(key)) $fatal(1, "params: %s lacks %s", source, key);
    if (length > 0)
      assert (tables[key].size() == length)
        else $fatal(1, "params: %s holds %0d values, not %0d", key, tables[key].size(), length);
  endfunction

  function automatic void check();
    string required[] = '{"vdd", "vcm", "temp", "ui", "pulse_dt", "offset_sigma", "latch_resolve",
                          "latch_tau", "sample_time", "noise_rms", "jitter_rms", "data_latency"};
    int points;

    foreach (required[index]) void'(scalar(required[index]));
    foreach (LATCHES[index]) void'(scalar({"offset_", LATCHES[index]}));

    // ranges
    assert (scalar("vcm") >= VCM_LOW - 1e-9 && scalar("vcm") <= VCM_HIGH + 1e-9)
      else $fatal(1, "params: vcm %g V is outside %g to %g V", scalar("vcm"), VCM_LOW, VCM_HIGH);
    assert (magnitude(scalar("ui") - UI) < 1e-15)
      else $fatal(1, "params: ui %g s is not the receiver's %g s", scalar("ui"), UI);
    assert (scalar("pulse_dt") > 0 && scalar("pulse_dt") <= UI / 4)
      else $fatal(1, "params: pulse_dt %g s is out of range", scalar("pulse_dt"));
    assert (magnitude(UI / scalar("pulse_dt") - $floor(UI / scalar("pulse_dt") + 0.5)) < 1e-6)
      else $fatal(1, "params: pulse_dt %g s does not divide the UI", scalar("pulse_dt"));
    assert (scalar("sample_time") >= 0 && scalar("sample_time") < CLOCK_PERIOD)
      else $fatal(1, "params: sample_time %g s is not within the first clock period", scalar("sample_time"));
    assert (scalar("latch_resolve") > 0 && scalar("latch_tau") > 0)
      else $fatal(1, "params: latch_resolve and latch_tau must be positive");
    assert (scalar("noise_rms") >= 0 && scalar("jitter_rms") >= 0 && scalar("offset_sigma") >= 0)
      else $fatal(1, "params: noise_rms, jitter_rms and offset_sigma must not be negative");
    // The demultiplexer takes a decision half a period after its edge, so the last symbol of a
    // window is in hand 8.5 UI after the first, and a window cannot come out before 9 UI.
    assert (scalar("data_latency") == $floor(scalar("data_latency"))
            && scalar("data_latency") >= 9 && scalar("data_latency") <= 64)
      else $fatal(1, "params: data_latency %g is no whole number of 9 to 64 symbols", scalar("data_latency"));
    if (scalars.exists("tx_stuck_idle"))
      assert (scalars["tx_stuck_idle"] inside {0.0, 1.0})
        else $fatal(1, "params: tx_stuck_idle must be 0 or 1");

    // table lengths
    need_table("pulse", 0);
    assert (tables["pulse"].size() * scalar("pulse_dt") >= 4 * UI)
      else $fatal(1, "params: the pulse is shorter than four UI");
    need_table("preamp_cm", 0);
    points = tables["preamp_cm"].size();
    need_table("preamp_gain", points);
    need_table("preamp_pole", points);
    need_table("preamp_delay", points);
    foreach (SLICERS[index]) need_table({"dac_", SLICERS[index]}, 256);
    foreach (LATCHES[index]) need_table({"trim_", LATCHES[index]}, 64);

    for (int index = 0; index < points; index++) begin
      assert (tables["preamp_gain"][index] > 0 && tables["preamp_pole"][index] > 0)
        else $fatal(1, "params: preamp gain and pole must be positive at %g V", tables["preamp_cm"][index]);
      assert (magnitude(tables["preamp_delay"][index]) < CLOCK_PERIOD)
        else $fatal(1, "params: preamp delay %g s is out of range", tables["preamp_delay"][index]);
      if (index > 0)
        assert (tables["preamp_cm"][index] > tables["preamp_cm"][index - 1])
          else $fatal(1, "params: preamp_cm does not ascend");
    end
    assert (scalar("vcm") >= tables["preamp_cm"][0] - 1e-3 && scalar("vcm") <= tables["preamp_cm"][points - 1] + 1e-3)
      else $fatal(1, "params: vcm %g V lies outside the preamp table", scalar("vcm"));
  endfunction

  function automatic void load();
    string path;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "params: no +params=FILE given");
    read(path);
  endfunction

  // preamp figure at the file's common mode, linear between table points
  function automatic real preamp_at_vcm(string key);
    real vcm = scalar("vcm");
    int last = tables["preamp_cm"].size() - 1;
    if (last == 0 || vcm <= tables["preamp_cm"][0]) return tables[key][0];
    if (vcm >= tables["preamp_cm"][last]) return tables[key][last];
    for (int index = 0; index < last; index++)
      if (vcm <= tables["preamp_cm"][index + 1]) begin
        real share = (vcm - tables["preamp_cm"][index])
                   / (tables["preamp_cm"][index + 1] - tables["preamp_cm"][index]);
        return tables[key][index] + share * (tables[key][index + 1] - tables[key][index]);
      end
    return tables[key][last];
  endfunction

  function automatic real preamp_gain();
    return preamp_at_vcm("preamp_gain");
  endfunction

  function automatic real preamp_pole();
    return preamp_at_vcm("preamp_pole");
  endfunction

  function automatic real preamp_delay();
    return preamp_at_vcm("preamp_delay");
  endfunction

  // tables run from the most negative code up
  function automatic real dac_threshold(string slicer, logic signed [7:0] code);
    int index;
    index = 128 + int'(code);
    return tables[{"dac_", slicer}][index];
  endfunction

  function automatic real trim_shift(string latch, logic signed [5:0] code);
    int index;
    index = 32 + int'(code);
    return tables[{"trim_", latch}][index];
  endfunction

  function automatic real offset(string latch);
    return scalar({"offset_", latch});
  endfunction

  function automatic bit tx_stuck_idle();
    return scalars.exists("tx_stuck_idle") && scalars["tx_stuck_idle"] == 1.0;
  endfunction

endpackage
