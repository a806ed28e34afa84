// Slicer preamp: DC gain, one pole and an excess delay at the file's common mode

`timescale 1ps / 1fs

module pam4rx_preamp #(
  parameter string SLICER = "mid",
  parameter int HISTORY = 256
) (
  input  int  history [HISTORY],
  input  int  edge_index,
  input  real edge_shift,
  input  real threshold,
  output real out,
  output real gain
);
  import pam4rx_params_pkg::*;
  import pam4rx_wave_pkg::*;

  // response to one UI of level +1, at unit DC gain
  wave_t response;
  real taps[$];
  real tap_slopes[$];

  initial begin
    wave_t pulse;
    real dt;

    load();
    pulse = tables["pulse"];
    dt = scalar("pulse_dt");
    gain = preamp_gain();
    response = one_pole(pulse, dt, preamp_pole(), preamp_delay());

    // Every edge sits sample_time after a symbol boundary, so the response is needed only
    // at sample_time + j UI, and tap j weights the symbol j places older than the edge's own.
    // Jitter moves the edge by edge_shift, which each tap takes through its slope.
    for (int age = 0; (age - 1) * UI <= response.size() * dt; age++) begin
      taps.push_back(at(response, dt, scalar("sample_time") + age * UI));
      tap_slopes.push_back(slope(response, dt, scalar("sample_time") + age * UI));
    end
    assert (taps.size() < HISTORY) else $fatal(1, "preamp %s: response longer than the history", SLICER);

    out = -gain * threshold;
    forever begin
      real sensed;
      @(edge_index);
      sensed = 0.0;
      foreach (taps[age])
        if (edge_index - age >= 0)
          sensed += (taps[age] + edge_shift * tap_slopes[age]) * history[(edge_index - age) % HISTORY];
      out = gain * (sensed - threshold);
      assert (is_finite(out)) else $fatal(1, "preamp %s: output is not finite", SLICER);
    end
  end

endmodule
