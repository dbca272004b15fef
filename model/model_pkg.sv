// benilo model parameters and shared equations

`timescale 1ps/1fs

package model_pkg;

  localparam real Pi = 3.14159265358979323846;
  localparam real PsPerSecond = 1.0e12;
  localparam real CharFreqHz = 600.0e6;
  localparam real CharPeriodS = 1.0 / CharFreqHz;
  localparam real EyeOpeningV = 0.12;
  localparam int  EyeBits = 164;
  localparam int  GridPerUi = 64;

  typedef real   real_list_t[$];
  typedef string word_list_t[$];
  typedef bit    bit_list_t[$];

  // Present simulation time in seconds
  function automatic real now_s();
    return $realtime / PsPerSecond;
  endfunction

  // Delay, in the unit of #, that reaches an absolute time in seconds
  function automatic real until_ps(real at_s);
    real wait_ps = at_s * PsPerSecond - $realtime;
    return (wait_ps > 0.0) ? wait_ps : 0.0;
  endfunction

  // Wrap a value into [0, period)
  function automatic real wrap(real time_s, real period_s);
    return time_s - period_s * $floor(time_s / period_s);
  endfunction

  // Parameter file reader

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic word_list_t split(string line);
    word_list_t words;
    int start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
    return words;
  endfunction

  // Accept plain decimal and exponent forms only, so a garbled value can never read as a number
  function automatic bit is_number(string text);
    int  i = 0;
    int  n = text.len();
    bit  digits = 1'b0;
    if (n > 0 && (text[0] == "+" || text[0] == "-")) i++;
    while (i < n && is_digit(text[i])) begin
      i++;
      digits = 1'b1;
    end
    if (i < n && text[i] == ".") begin
      i++;
      while (i < n && is_digit(text[i])) begin
        i++;
        digits = 1'b1;
      end
    end
    if (!digits) return 1'b0;
    if (i < n && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      digits = 1'b0;
      while (i < n && is_digit(text[i])) begin
        i++;
        digits = 1'b1;
      end
      if (!digits) return 1'b0;
    end
    return i == n;
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      if (!is_digit(text[i])) return 1'b0;
    end
    return text.atoi() > 0;
  endfunction

  // Parameters that carry their route's name, as ROUTE_NAME, and their count (0 for any length)
  localparam int RouteParams = 15;
  localparam string RouteNames[RouteParams] = '{
      "level_low", "ref", "slicer_decision", "lock_below", "lock_above", "latency_centre",
      "phase_sign", "mux_delay", "spd_clock_latency", "tap_spacing", "tap_duty", "step_rise",
      "step_fall", "xtalk_n1", "xtalk_n2"};
  localparam int RouteCounts[RouteParams] = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 8, 8, 0, 0, 0, 0};

  // Parameter file with a line NAME RUN COUNT V1 .. VCOUNT for each name, for the routes that
  // the bench runs (+routes=long, short or long,short)
  class parameter_table;
    real_list_t table_q[string];
    string      params_file;
    string      routes_q[$];

    function new();
      string routes;
      if (!$value$plusargs("params=%s", params_file)) begin
        $fatal(1, "model: no +params=FILE given");
      end
      if (!$value$plusargs("routes=%s", routes)) begin
        $fatal(1, "model: no +routes=long|short|long,short given");
      end
      read_routes(routes);
      read_params(params_file);
      check_tables();
    endfunction

    function void read_routes(string routes);
      int start = 0;
      for (int i = 0; i <= routes.len(); i++) begin
        if (i == routes.len() || routes[i] == ",") begin
          routes_q.push_back(routes.substr(start, i - 1));
          start = i + 1;
        end
      end
      foreach (routes_q[i]) begin
        if (routes_q[i] != "long" && routes_q[i] != "short") begin
          $fatal(1, "model: +routes=%s names a route other than long and short", routes);
        end
        for (int j = 0; j < i; j++) begin
          if (routes_q[j] == routes_q[i]) $fatal(1, "model: +routes=%s repeats a route", routes);
        end
      end
    endfunction

    function bit has_route(string route);
      foreach (routes_q[i]) if (routes_q[i] == route) return 1'b1;
      return 1'b0;
    endfunction

    // Required names, with their count (0 for a table of any length)
    function void require(string name, int count);
      if (!table_q.exists(name)) begin
        $fatal(1, "model: %s has no parameter %s", params_file, name);
      end
      if (count > 0 && table_q[name].size() != count) begin
        $fatal(1, "model: %s: %s has %0d values, %0d expected", params_file, name,
               table_q[name].size(), count);
      end
    endfunction

    function void require_same(string name, string other);
      if (table_q[name].size() != table_q[other].size()) begin
        $fatal(1, "model: %s: %s and %s differ in length", params_file, name, other);
      end
    endfunction

    function void check_tables();
      string scalars[] = '{"vdd", "step_dt", "slicer_offset", "dac_settle", "spd_tap",
                           "spd_early_rise", "spd_late_rise", "spd_early_fall",
                           "spd_late_fall", "jitter_rms"};
      string tables[] = '{"ring_codes", "ring_freq", "deskew_codes", "deskew_delay",
                          "spd_deskew_delay"};
      real_list_t frequencies;
      foreach (scalars[i]) require(scalars[i], 1);
      foreach (tables[i]) require(tables[i], 0);
      foreach (routes_q[r]) begin
        foreach (RouteNames[i]) require({routes_q[r], "_", RouteNames[i]}, RouteCounts[i]);
        if (table_q[{routes_q[r], "_lock_below"}][0] <= 0.0
            || table_q[{routes_q[r], "_lock_above"}][0] <= 0.0) begin
          $fatal(1, "model: %s: %s_lock_below and %s_lock_above must be positive", params_file,
                 routes_q[r], routes_q[r]);
        end
        if (table_q[{routes_q[r], "_phase_sign"}][0] != 1.0
            && table_q[{routes_q[r], "_phase_sign"}][0] != -1.0) begin
          $fatal(1, "model: %s: %s_phase_sign must be +1 or -1", params_file, routes_q[r]);
        end
        foreach (table_q[{routes_q[r], "_tap_duty"}][k]) begin
          if (table_q[{routes_q[r], "_tap_duty"}][k] <= 0.0
              || table_q[{routes_q[r], "_tap_duty"}][k] >= 1.0) begin
            $fatal(1, "model: %s: %s_tap_duty must lie between 0 and 1", params_file, routes_q[r]);
          end
        end
      end
      require_same("ring_codes", "ring_freq");
      require_same("deskew_codes", "deskew_delay");
      require_same("deskew_codes", "spd_deskew_delay");
      if (table_q["step_dt"][0] <= 0.0) begin
        $fatal(1, "model: %s: step_dt must be positive", params_file);
      end
      if (table_q["dac_settle"][0] <= 0.0) begin
        $fatal(1, "model: %s: dac_settle must be positive", params_file);
      end
      if (table_q["spd_tap"][0] < 0.0 || table_q["spd_tap"][0] > 7.0) begin
        $fatal(1, "model: %s: spd_tap must be a ring tap 0 to 7", params_file);
      end
      frequencies = table_q["ring_freq"];
      foreach (frequencies[i]) begin
        if (frequencies[i] <= 0.0) begin
          $fatal(1, "model: %s: ring_freq must be positive", params_file);
        end
      end
    endfunction

    function void read_params(string file_name);
      int         fd;
      int         line_number = 0;
      string      line;
      word_list_t words;
      int         count;
      real_list_t values;

      fd = $fopen(file_name, "r");
      if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file_name);
      while ($fgets(line, fd) > 0) begin
        line_number++;
        words = split(line);
        if (words.size() == 0 || words[0][0] == "#") continue;

        // check the line form NAME RUN COUNT V1 .. VCOUNT
        if (words.size() < 4) begin
          $fatal(1, "model: %s line %0d: short line (%s)", file_name, line_number, words[0]);
        end
        if (!is_count(words[2])) begin
          $fatal(1, "model: %s line %0d: bad count %s", file_name, line_number, words[2]);
        end
        count = words[2].atoi();
        if (words.size() != count + 3) begin
          $fatal(1, "model: %s line %0d: %s has %0d values, its count is %0d", file_name,
                 line_number, words[0], words.size() - 3, count);
        end
        if (table_q.exists(words[0])) begin
          $fatal(1, "model: %s line %0d: %s given twice", file_name, line_number, words[0]);
        end

        // convert the values
        values.delete();
        for (int i = 3; i < words.size(); i++) begin
          if (!is_number(words[i])) begin
            $fatal(1, "model: %s line %0d: %s value %0d is not a number: %s", file_name,
                   line_number, words[0], i - 2, words[i]);
          end
          values.push_back(words[i].atoreal());
        end
        table_q[words[0]] = values;
      end
      $fclose(fd);
    endfunction
  endclass

  parameter_table parameters;

  // Read the +params file once, on first use
  function automatic void load();
    if (parameters == null) parameters = new;
  endfunction

  function automatic real_list_t values(string name);
    load();
    return parameters.table_q[name];
  endfunction

  function automatic real value(string name);
    load();
    return parameters.table_q[name][0];
  endfunction

  function automatic bit has_route(string route);
    load();
    return parameters.has_route(route);
  endfunction

  // Route of a mode: long with the termination on, short with it off. A bench that loads one
  // route runs it in either mode, since its logic leaves reset in long mode.
  function automatic string route_of(logic term_en);
    load();
    if (parameters.routes_q.size() == 1) return parameters.routes_q[0];
    return term_en ? "long" : "short";
  endfunction

  function automatic real route_value(logic term_en, string name);
    return value({route_of(term_en), "_", name});
  endfunction

  function automatic real_list_t route_values(logic term_en, string name);
    return values({route_of(term_en), "_", name});
  endfunction

  // Piecewise-linear table, held at its ends
  class curve;
    real x[];
    real y[];

    function new(real_list_t x_values, real_list_t y_values);
      x = new[x_values.size()];
      y = new[y_values.size()];
      foreach (x_values[i]) x[i] = x_values[i];
      foreach (y_values[i]) y[i] = y_values[i];
    endfunction

    function real at(real position);
      int last = x.size() - 1;
      if (position <= x[0]) return y[0];
      if (position >= x[last]) return y[last];
      for (int i = 1; i <= last; i++) begin
        if (position <= x[i]) begin
          return y[i - 1] + (y[i] - y[i - 1]) * (position - x[i - 1]) / (x[i] - x[i - 1]);
        end
      end
      return y[last];
    endfunction
  endclass

  // Step response sampled every step_dt from t = 0, held at its last sample
  class step_response;
    real sample[];
    real per_dt;
    real span;
    real final_value;

    function new(real_list_t samples, real spacing);
      sample = new[samples.size()];
      foreach (samples[i]) sample[i] = samples[i];
      per_dt = 1.0 / spacing;
      span = (samples.size() - 1) * spacing;
      final_value = samples[samples.size() - 1];
    endfunction

    function real at(real elapsed);
      real position;
      int  index;
      if (elapsed <= 0.0) return 0.0;
      if (elapsed >= span) return final_value;
      position = elapsed * per_dt;
      index = $rtoi(position);
      return sample[index] + (sample[index + 1] - sample[index]) * (position - index);
    endfunction
  endclass

  // Edges of one wire at the receiver, with the level each leaves behind. A rising edge adds the
  // rising step and a falling edge takes off the falling one, which is the rising one again for
  // a neighbour. Slicers decide up to a word clock after the instant, so edges are kept 100 ns
  // beyond the step response. The steps are copied into fixed arrays, which keeps the sum fast.
  class edge_history;
    localparam real KeepS = 100.0e-9;
    localparam int  Depth = 1024;
    localparam int  MaxSamples = 4096;

    real rising[MaxSamples];
    real falling[MaxSamples];
    int  samples;
    real per_dt;
    real span;
    real edge_time[Depth];
    bit  level_after[Depth];
    int  count = 0;
    int  first = 0;
    bit  settled_level = 1'b0;
    bit  level = 1'b0;

    // Hold the shorter step at its last sample out to the length of the longer one
    function new(real_list_t rise, real_list_t fall, real dt);
      samples = (rise.size() > fall.size()) ? rise.size() : fall.size();
      if (samples < 2 || samples > MaxSamples) begin
        $fatal(1, "model: step responses must hold 2 to %0d samples", MaxSamples);
      end
      for (int i = 0; i < samples; i++) begin
        rising[i] = rise[(i < rise.size()) ? i : rise.size() - 1];
        falling[i] = fall[(i < fall.size()) ? i : fall.size() - 1];
      end
      per_dt = 1.0 / dt;
      span = (samples - 1) * dt;
    endfunction

    function int slot(int index);
      return index & (Depth - 1);
    endfunction

    // Drop edges that no evaluation from now on can reach, keeping the newest of them for the level
    function void record(real at_s, bit new_level);
      if (new_level == level) return;
      level = new_level;
      edge_time[slot(count)] = at_s;
      level_after[slot(count)] = new_level;
      count++;
      while (count - first > 1 && at_s - edge_time[slot(first + 1)] > span + KeepS) begin
        settled_level = level_after[slot(first)];
        first++;
      end
      if (count - first >= Depth) $fatal(1, "model: more than %0d edges within reach", Depth);
    endfunction

    // Superpose the steps, interpolated between samples, on the level of the newest edge out of
    // reach
    function real superpose(real at_s);
      real sum = 0.0;
      bit  base = settled_level;
      real position;
      int  index;
      for (int i = count - 1; i >= first; i--) begin
        position = (at_s - edge_time[slot(i)]) * per_dt;
        if (position <= 0.0) continue;
        if (position >= samples - 1) begin
          base = level_after[slot(i)];
          break;
        end
        index = $rtoi(position);
        if (level_after[slot(i)]) begin
          sum += rising[index] + (rising[index + 1] - rising[index]) * (position - index);
        end else begin
          sum -= falling[index] + (falling[index + 1] - falling[index]) * (position - index);
        end
      end
      return sum + (base ? rising[samples - 1] : 0.0);
    endfunction
  endclass

  // Route with its pads, victim and both neighbours at the slicer input
  class channel;
    real         level_low;
    edge_history victim_edges;
    edge_history lower_edges;
    edge_history upper_edges;

    function new(string route);
      real dt = value("step_dt");
      level_low = value({route, "_level_low"});
      victim_edges = new(values({route, "_step_rise"}), values({route, "_step_fall"}), dt);
      lower_edges = new(values({route, "_xtalk_n1"}), values({route, "_xtalk_n1"}), dt);
      upper_edges = new(values({route, "_xtalk_n2"}), values({route, "_xtalk_n2"}), dt);
    endfunction

    function real rxin(real at_s);
      return level_low + victim_edges.superpose(at_s) + lower_edges.superpose(at_s)
             + upper_edges.superpose(at_s);
    endfunction
  endclass

  // Tap 0 rising edges of the ring, each known a cycle ahead
  class ring_record;
    localparam int Depth = 1024;
    real    start_s[Depth];
    longint latest = -1;
    real    tap_phase[8];
    real    tap_high[8];

    function new(real_list_t spacing_s, real_list_t duty);
      set_taps(spacing_s, duty);
    endfunction

    function void set_taps(real_list_t spacing_s, real_list_t duty);
      foreach (tap_phase[k]) begin
        tap_phase[k] = wrap(spacing_s[k] / CharPeriodS, 1.0);
        tap_high[k] = duty[k];
      end
    endfunction

    function int slot(longint cycle);
      return int'(cycle % longint'(Depth));
    endfunction

    function void push(real at_s);
      latest++;
      start_s[slot(latest)] = at_s;
    endfunction

    // Time of an absolute ring phase in cycles
    function real time_at(real phase);
      longint cycle = longint'($floor(phase));
      real    start = start_s[slot(cycle)];
      return start + (phase - cycle) * (start_s[slot(cycle + 1)] - start);
    endfunction

    // Absolute ring phase at a time that lies within the record
    function real phase_at(real at_s);
      longint cycle = latest - 1;
      real    start;
      while (cycle > 0 && cycle > latest - longint'(Depth) + 1 && start_s[slot(cycle)] > at_s) begin
        cycle--;
      end
      start = start_s[slot(cycle)];
      return cycle + (at_s - start) / (start_s[slot(cycle + 1)] - start);
    endfunction

    // Tap level, high for its measured share of the cycle after its rising edge
    function bit tap_level(bit [2:0] tap, real at_s);
      return wrap(phase_at(at_s) - tap_phase[tap], 1.0) < tap_high[tap];
    endfunction

    // Whether the tap's rising edge lies nearer the time than its falling edge
    function bit rising_nearer(bit [2:0] tap, real at_s);
      real after_rise = wrap(phase_at(at_s) - tap_phase[tap], 1.0);
      real after_fall = wrap(after_rise - tap_high[tap], 1.0);
      real to_rise = after_rise < 0.5 ? after_rise : 1.0 - after_rise;
      real to_fall = after_fall < 0.5 ? after_fall : 1.0 - after_fall;
      return to_rise < to_fall;
    endfunction
  endclass

  // Lane clock after the phase mux, with a rising edge at phase h/2 for even h and a falling
  // edge for odd h
  class lane_clock;
    ring_record ring;
    bit [2:0]   tap;
    real        delay_s;

    function new(ring_record source, real mux_delay_s);
      ring = source;
      tap = 3'd0;
      delay_s = mux_delay_s;
    endfunction

    function real edge_s(real phase);
      return ring.time_at(phase + ring.tap_phase[tap]) + delay_s;
    endfunction
  endclass

  // Random numbers from a fixed seed

  function automatic int unsigned next_random(ref int unsigned state);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic real uniform(ref int unsigned state);
    return (real'(next_random(state)) + 0.5) / 4294967296.0;
  endfunction

  // Box-Muller, one normal sample a call
  function automatic real gaussian(ref int unsigned state);
    real radius = $sqrt(-2.0 * $ln(uniform(state)));
    return radius * $cos(2.0 * Pi * uniform(state));
  endfunction

  // Model eye
  class eye;
    // PRBS7 (x^7 + x^6 + 1), as the lane bench sends it
    static function bit_list_t prbs7(int count, int unsigned state);
      bit_list_t bits;
      bit        next;
      for (int i = 0; i < count; i++) begin
        next = state[6] ^ state[5];
        state = ((state << 1) | 32'(next)) & 32'h7f;
        bits.push_back(next);
      end
      return bits;
    endfunction

    // Victim waveform on a grid of ui/GridPerUi, bit n of each stream launched at n*ui
    static function real_list_t waveform(string route, bit_list_t victim, bit_list_t lower,
                                         bit_list_t upper, real ui);
      channel     link = new(route);
      real_list_t samples;
      real        step = ui / GridPerUi;
      int         launched = 0;
      real        at_s;
      for (int i = 0; i < victim.size() * GridPerUi; i++) begin
        at_s = i * step;
        while (launched < victim.size() && launched * ui <= at_s) begin
          link.victim_edges.record(launched * ui, victim[launched]);
          link.lower_edges.record(launched * ui, lower[launched]);
          link.upper_edges.record(launched * ui, upper[launched]);
          launched++;
        end
        samples.push_back(link.rxin(at_s));
      end
      return samples;
    endfunction

    // Centre of the 120 mV eye after the launch reference, over the bits of the transistor lane
    static function real centre(string route, real ui);
      bit_list_t    victim = prbs7(EyeBits, 32'h7f);
      bit_list_t    lower = prbs7(EyeBits, 32'h2d);
      bit_list_t    upper = prbs7(EyeBits, 32'h53);
      real_list_t   wave = waveform(route, victim, lower, upper, ui);
      step_response rise = new(values({route, "_step_rise"}), value("step_dt"));
      real          step = ui / GridPerUi;
      real          half_time = 0.0;
      int           first_delay;
      int           run = 0;
      int           best_run = 0;
      int           best_end = 0;
      int           widest = 0;
      real          best_opening = -1.0e9;
      real          low_one;
      real          high_zero;
      real          opening;
      int           ones;
      int           zeros;
      int           index;

      // start a quarter UI before the victim's own half-swing crossing
      while (rise.at(half_time) < 0.5 * rise.final_value) half_time += step;
      first_delay = int'($floor((half_time - 0.25 * ui) / step));

      for (int d = first_delay; d <= first_delay + 3 * GridPerUi / 2; d++) begin
        low_one = 1.0e9;
        high_zero = -1.0e9;
        ones = 0;
        zeros = 0;
        for (int n = 0; n < EyeBits; n++) begin
          index = n * GridPerUi + d;
          if (index < 0 || index >= wave.size()) continue;
          if (victim[n]) begin
            ones++;
            if (wave[index] < low_one) low_one = wave[index];
          end else begin
            zeros++;
            if (wave[index] > high_zero) high_zero = wave[index];
          end
        end
        if (ones < 16 || zeros < 16) continue;
        opening = low_one - high_zero;
        run = (opening > EyeOpeningV) ? run + 1 : 0;
        if (run > best_run) begin
          best_run = run;
          best_end = d;
        end
        if (opening > best_opening) begin
          best_opening = opening;
          widest = d;
        end
      end
      if (best_run > 0) return (best_end - 0.5 * (best_run - 1)) * step;
      return widest * step;
    endfunction
  endclass

  function automatic real eye_centre(string route, real ui);
    return eye::centre(route, ui);
  endfunction

  // Clock path

  // The SPD deskew's insertion delay is taken as the lane deskew's at code 0
  function automatic real spd_insertion_s();
    real_list_t delay = values("deskew_delay");
    return wrap(delay[0], CharPeriodS);
  endfunction

  // TX clock to clk_rx output on the route of a mode
  function automatic real clk_rx_latency_s(logic term_en);
    return wrap(route_value(term_en, "spd_clock_latency") - spd_insertion_s(), CharPeriodS);
  endfunction

endpackage
