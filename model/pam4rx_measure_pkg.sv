// Eye and decision margins of the model over one PRBS7 period

package pam4rx_measure_pkg;

  import pam4rx_params_pkg::*;
  import pam4rx_wave_pkg::*;

  // BER of 1e-12 for a Gaussian tail
  localparam real Q_1E12 = 7.03;

  typedef struct {
    real heights[3];
    real widths[3];
    real thresholds[3];
    real phases[3];
    real delay;
  } eye_t;

  typedef struct {
    logic [5:0] trims[6];
    logic [7:0] thresholds[3];
  } codes_t;

  typedef struct {
    real sensed[$];
    real slope[$];
    int levels[$];
  } decisions_t;

  function automatic int run_start(ref bit mask[$], input int index);
    int first = index;
    while (first > 0 && mask[first - 1]) first--;
    return first;
  endfunction

  function automatic int run_length(ref bit mask[$], input int index);
    int last = index;
    if (!mask[index]) return 0;
    while (last < mask.size() - 1 && mask[last + 1]) last++;
    return last - run_start(mask, index) + 1;
  endfunction

  // A flat top would otherwise pin the pick to its first point.
  function automatic int centre_of_peak(ref real values[$]);
    int best = 0;
    bit top[$];
    foreach (values[index]) if (values[index] > values[best]) best = index;
    foreach (values[index]) top.push_back(values[index] >= values[best] - 1e-12);
    return run_start(top, best) + (run_length(top, best) - 1) / 2;
  endfunction

  function automatic real wave_at(ref wave_t wave, input real dt, input real t);
    real position = t / dt;
    int index = int'($floor(position));
    if (index < 0) return wave[0];
    if (index >= wave.size() - 1) return wave[wave.size() - 1];
    return wave[index] + (position - index) * (wave[index + 1] - wave[index]);
  endfunction

  // Delay from the transmitter to the waveform: the shift at which mid-symbol samples
  // correlate best with the levels sent.
  function automatic real path_delay(ref wave_t wave, input real dt, ref levels_t sent,
                                     input real ui, input int first, input int count,
                                     input real max_delay);
    real end_time = (wave.size() - 1) * dt;
    int steps = int'($floor(max_delay / dt + 1e-9)) + 1;
    real middles[$];
    real levels[$];
    real mean = 0.0;
    real norm = 0.0;
    real correlation[$];
    int best;

    for (int symbol = first; symbol < first + count; symbol++)
      if (symbol * ui + max_delay + ui <= end_time) begin
        middles.push_back(symbol * ui + ui / 2);
        levels.push_back(sent[symbol]);
      end
    if (levels.size() < 2) $fatal(1, "eye: too few symbols inside the waveform to find the path delay");
    foreach (levels[index]) mean += levels[index] / levels.size();
    foreach (levels[index]) begin
      levels[index] -= mean;
      norm += levels[index] ** 2;
    end
    if (norm == 0.0) $fatal(1, "eye: the sent levels never change");

    for (int step = 0; step < steps; step++) begin
      real samples[$];
      real sample_mean = 0.0;
      real spread = 0.0;
      real product = 0.0;
      foreach (middles[index]) samples.push_back(wave_at(wave, dt, middles[index] + step * dt));
      foreach (samples[index]) sample_mean += samples[index] / samples.size();
      foreach (samples[index]) begin
        spread += (samples[index] - sample_mean) ** 2;
        product += (samples[index] - sample_mean) * levels[index];
      end
      correlation.push_back(spread > 0 ? product / $sqrt(spread * norm) : 0.0);
    end

    best = centre_of_peak(correlation);
    if (best == steps - 1)
      $fatal(1, "eye: the path delay lies at or beyond the search limit of %g ns", max_delay * 1e9);
    return best * dt;
  endfunction

  // The three eyes of the waveform, each at its own best phase. Widths follow each trace into
  // the neighbouring UIs rather than wrapping the fold, which would join two decisions.
  function automatic eye_t eye(ref wave_t wave, input real dt, ref levels_t sent, input real ui,
                               input int first, input int count, input real max_delay);
    localparam int LOWS[3] = '{-3, -1, 1};
    localparam int HIGHS[3] = '{-1, 1, 3};
    eye_t result;
    real end_time = (wave.size() - 1) * dt;
    int phase_count = int'(ui / dt);
    real origin;

    if (phase_count < 4) $fatal(1, "eye: step %g s is too coarse for a UI of %g s", dt, ui);
    origin = path_delay(wave, dt, sent, ui, first, count, max_delay);
    result.delay = origin;
    if (first < 1 || first + count > sent.size() || origin + (first + count + 1) * ui > end_time)
      $fatal(1, "eye: the waveform does not hold symbols %0d to %0d whole", first, first + count - 1);

    foreach (LOWS[group]) begin
      real top_of_low[$];
      real bottom_of_high[$];
      real opening[$];
      bit clear[$];
      int best;
      bit seen_low = 0;
      bit seen_high = 0;

      for (int phase = 0; phase < phase_count; phase++) begin
        real top = -1e30;
        real bottom = 1e30;
        for (int symbol = first; symbol < first + count; symbol++) begin
          real value = wave_at(wave, dt, origin + symbol * ui + phase * dt);
          if (sent[symbol] <= LOWS[group] && value > top) top = value;
          if (sent[symbol] >= HIGHS[group] && value < bottom) bottom = value;
          seen_low |= sent[symbol] == LOWS[group];
          seen_high |= sent[symbol] == HIGHS[group];
        end
        top_of_low.push_back(top);
        bottom_of_high.push_back(bottom);
        opening.push_back(bottom - top);
      end
      if (!(seen_low && seen_high))
        $fatal(1, "eye: no %0d or no %0d symbol among the %0d folded", LOWS[group], HIGHS[group], count);

      best = centre_of_peak(opening);
      result.heights[group] = opening[best];
      result.thresholds[group] = (bottom_of_high[best] + top_of_low[best]) / 2;
      result.phases[group] = best * dt;

      for (int shift = -phase_count; shift <= phase_count; shift++) begin
        bit open = 1;
        for (int symbol = first; symbol < first + count; symbol++) begin
          real value = wave_at(wave, dt, origin + symbol * ui + (best + shift) * dt);
          if (sent[symbol] >= HIGHS[group] && value <= result.thresholds[group]) open = 0;
          if (sent[symbol] <= LOWS[group] && value >= result.thresholds[group]) open = 0;
        end
        clear.push_back(open);
      end
      begin
        int width = run_length(clear, phase_count);
        result.widths[group] = real'(width < phase_count ? width : phase_count) / phase_count;
      end
    end
    return result;
  endfunction

  // Input-referred signal at the latches and its slope over one period of the repeating
  // pattern. Edge k decides symbol k and sits at that symbol's departure plus the phase.
  function automatic decisions_t decisions(ref wave_t response, input real dt,
                                           ref levels_t period, input real ui,
                                           input real phase);
    decisions_t result;
    int youngest = int'($floor(-phase / ui)) - 1;
    int oldest = int'($ceil((response.size() * dt - phase) / ui)) + 1;
    for (int symbol = 0; symbol < period.size(); symbol++) begin
      real sensed = 0.0;
      real slope_sum = 0.0;
      for (int age = youngest; age <= oldest; age++) begin
        int level = period[((symbol - age) % period.size() + period.size()) % period.size()];
        sensed += level * at(response, dt, phase + age * ui);
        slope_sum += level * slope(response, dt, phase + age * ui);
      end
      result.sensed.push_back(sensed);
      result.slope.push_back(slope_sum);
      result.levels.push_back(period[symbol]);
    end
    return result;
  endfunction

  // Time after a symbol leaves at which an edge decides it: sample_time plus the whole number
  // of UI at which the response peaks.
  function automatic real main_cursor_time(ref wave_t response, input real dt, input real ui,
                                           input real sample_time);
    int span = int'($ceil(response.size() * dt / ui)) + 1;
    int best = 0;
    for (int age = 0; age <= span; age++)
      if (at(response, dt, sample_time + age * ui) > at(response, dt, sample_time + best * ui))
        best = age;
    return sample_time + best * ui;
  endfunction

  // slicer boundary in levels: hi between +1 and +3, mid between -1 and +1, lo between -3 and -1
  function automatic int boundary(int slicer);
    case (slicer)
      0: return 2;
      1: return 0;
      default: return -2;
    endcase
  endfunction

  // Trip point of a latch referred to the preamp inputs. The offset holds the codes-0 part.
  function automatic real latch_trip(codes_t codes, int latch);
    int slicer = latch / 2;
    return offset(LATCHES[latch])
         + dac_threshold(SLICERS[slicer], codes.thresholds[slicer])
         - dac_threshold(SLICERS[slicer], 8'sd0)
         + (trim_shift(LATCHES[latch], codes.trims[latch]) - trim_shift(LATCHES[latch], 6'sd0))
           / preamp_gain();
  endfunction

  // smallest signed distance of the signal from a trip point over the period, wrong side
  // negative, less Q sigma of each decision when asked
  function automatic real smallest_margin(ref decisions_t seen, input int slicer, input real trip,
                                          input bit at_1e12);
    real smallest = 1e30;
    foreach (seen.sensed[index]) begin
      real side = seen.levels[index] > boundary(slicer) ? 1.0 : -1.0;
      real margin = side * (seen.sensed[index] - trip);
      if (at_1e12)
        margin -= Q_1E12 * $sqrt(scalar("noise_rms") ** 2 + (seen.slope[index] * scalar("jitter_rms")) ** 2);
      if (margin < smallest) smallest = margin;
    end
    return smallest;
  endfunction

  // preamp output at the slicer's clock edges, where the DAC has already moved it
  function automatic real sampling_margin(ref decisions_t seen, input codes_t codes, input int slicer);
    real threshold = dac_threshold(SLICERS[slicer], codes.thresholds[slicer]);
    return preamp_gain() * smallest_margin(seen, slicer, threshold, 0);
  endfunction

  // worst of a slicer's two latches, or of all six for slicer -1
  function automatic real decision_margin(ref decisions_t seen, input codes_t codes,
                                          input int slicer, input bit at_1e12);
    real smallest = 1e30;
    foreach (LATCHES[latch])
      if (slicer < 0 || latch / 2 == slicer) begin
        real margin = smallest_margin(seen, latch / 2, latch_trip(codes, latch), at_1e12);
        if (margin < smallest) smallest = margin;
      end
    return smallest;
  endfunction

  // edges of one period at the trained codes, moved from the sampling instant by shift
  function automatic decisions_t decisions_at(real shift);
    wave_t pulse = tables["pulse"];
    real dt = scalar("pulse_dt");
    wave_t response = one_pole(pulse, dt, preamp_pole(), preamp_delay());
    levels_t period = prbs7_levels(PRBS7_PERIOD);
    real instant = main_cursor_time(response, dt, UI, scalar("sample_time"));
    return decisions(response, dt, period, UI, instant + shift);
  endfunction

  // preamp-input eye over one period on the pulse's own step, after enough symbols to fill it
  function automatic eye_t period_eye(real max_delay);
    wave_t pulse = tables["pulse"];
    real dt = scalar("pulse_dt");
    int fill = int'($ceil(pulse.size() * dt / UI)) + 1;
    int total = fill + PRBS7_PERIOD + int'($ceil(max_delay / UI)) + 4;
    levels_t period = prbs7_levels(PRBS7_PERIOD);
    levels_t sent;
    wave_t wave;

    for (int symbol = 0; symbol < total; symbol++) sent.push_back(period[symbol % PRBS7_PERIOD]);
    for (int index = 0; index * dt <= total * UI; index++)
      wave.push_back(superpose(pulse, dt, sent, UI, index * dt));
    return eye(wave, dt, sent, UI, fill, PRBS7_PERIOD, max_delay);
  endfunction

endpackage
