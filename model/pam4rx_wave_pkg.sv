// Signal arithmetic shared by the model blocks and the harness

package pam4rx_wave_pkg;

  typedef real wave_t[$];
  typedef int levels_t[$];

  // Gray PRBS7, x^7 + x^6 + 1, oldest stage out
  function automatic bit prbs7_next(ref logic [6:0] state);
    bit out = state[6];
    state = {state[5:0], state[6] ^ state[5]};
    return out;
  endfunction

  function automatic int gray_level(bit msb, bit lsb);
    case ({msb, lsb})
      2'b00: return -3;
      2'b01: return -1;
      2'b11: return 1;
      default: return 3;
    endcase
  endfunction

  function automatic levels_t prbs7_levels(int count);
    logic [6:0] state = 7'h7f;
    levels_t levels;
    repeat (count) begin
      bit msb = prbs7_next(state);
      bit lsb = prbs7_next(state);
      levels.push_back(gray_level(msb, lsb));
    end
    return levels;
  endfunction

  // pulse value at time t, linear between samples and zero outside them
  function automatic real at(ref wave_t pulse, input real dt, input real t);
    real position = t / dt;
    int index = int'($floor(position));
    real share = position - index;
    if (index < 0 || index >= pulse.size()) return 0.0;
    if (index == pulse.size() - 1) return share == 0.0 ? pulse[index] : 0.0;
    return pulse[index] + share * (pulse[index + 1] - pulse[index]);
  endfunction

  function automatic real slope(ref wave_t pulse, input real dt, input real t);
    return (at(pulse, dt, t + dt / 2) - at(pulse, dt, t - dt / 2)) / dt;
  endfunction

  // One pole at unit DC gain and an excess delay, on a signal that is linear between samples
  // and zero before the first. The response runs on past the input for the pole's tail and the
  // delay, so that no energy is cut off.
  function automatic wave_t one_pole(ref wave_t input_wave, input real dt, input real pole,
                                     input real delay);
    real tau = 1.0 / (2.0 * 3.141592653589793 * pole);
    real decay = $exp(-dt / tau);
    real ramp = 1.0 - tau / dt * (1.0 - decay);
    int tail = int'($ceil((12.0 * tau + (delay > 0 ? delay : 0.0)) / dt)) + 1;
    wave_t filtered, output_wave;
    real state = 0.0;
    real previous = 0.0;

    for (int index = 0; index < input_wave.size() + tail; index++) begin
      real present = index < input_wave.size() ? input_wave[index] : 0.0;
      state = decay * state + (1.0 - decay) * previous + ramp * (present - previous);
      filtered.push_back(state);
      previous = present;
    end

    foreach (filtered[index]) output_wave.push_back(at(filtered, dt, index * dt - delay));
    return output_wave;
  endfunction

  // sum of the pulse shifted by every symbol, symbol k leaving at k * ui
  function automatic real superpose(ref wave_t pulse, input real dt, ref levels_t levels,
                                    input real ui, input real t);
    real span = pulse.size() * dt;
    int newest = int'($floor(t / ui));
    int oldest = int'($ceil((t - span) / ui));
    real sum = 0.0;
    if (oldest < 0) oldest = 0;
    if (newest > levels.size() - 1) newest = levels.size() - 1;
    for (int symbol = oldest; symbol <= newest; symbol++)
      sum += levels[symbol] * at(pulse, dt, t - symbol * ui);
    return sum;
  endfunction

  // xorshift64* with a splitmix64 seed, so every block draws from its own repeatable stream.
  // The state goes by ref because Verilator 5.046 lost the copy-back of an inout argument in
  // the latch and drew the same number on every edge.
  function automatic longint unsigned seed_stream(longint unsigned seed, int stream);
    longint unsigned mixed = seed + 64'h9E3779B97F4A7C15 * (longint'(stream) + 64'd1);
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return mixed == 0 ? 64'd1 : mixed;
  endfunction

  function automatic real uniform(ref longint unsigned state);
    longint unsigned scrambled;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    scrambled = (state * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(scrambled) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(ref longint unsigned state);
    real radius = $sqrt(-2.0 * $ln(uniform(state)));
    return radius * $cos(2.0 * 3.141592653589793 * uniform(state));
  endfunction

endpackage
