// StrongARM latch with its trim, offset, noise and finite regeneration

`timescale 1ps / 1fs

module pam4rx_latch #(
  parameter string LATCH = "mid_e",
  parameter int STREAM = 1
) (
  input  logic       clock,
  input  real        preamp_out,
  input  real        preamp_gain,
  input  real        zero_threshold,
  input  logic [5:0] trim,
  output logic       decision
);
  import pam4rx_params_pkg::*;
  import pam4rx_wave_pkg::*;

  longint unsigned noise_state;
  int seed;
  real smallest_resolved;

  initial begin
    load();
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "latch %s: no +seed=N given", LATCH);
    noise_state = seed_stream(longint'(seed), STREAM);

    // A 20 mV input resolves in latch_resolve and each e-fold less takes latch_tau longer, so
    // below this input the latch is still undecided when the other phase takes over.
    smallest_resolved = 20e-3 * $exp(-(UI - scalar("latch_resolve")) / scalar("latch_tau"));
    decision = 0;
  end

  // The offset holds the trip point at codes 0, the DAC's code-0 threshold included, so the
  // latch's own part at its input is what is left after taking that threshold out.
  always @(posedge clock) begin
    real overdrive;
    assert (!$isunknown(trim)) else $fatal(1, "latch %s: trim is unknown at %t", LATCH, $realtime);
    overdrive = preamp_out
              + preamp_gain * scalar("noise_rms") * gaussian(noise_state)
              - preamp_gain * (offset(LATCH) - zero_threshold)
              - (trim_shift(LATCH, trim) - trim_shift(LATCH, 6'sd0));
    assert (is_finite(overdrive)) else $fatal(1, "latch %s: input is not finite", LATCH);

    if (magnitude(overdrive) < smallest_resolved) decision <= uniform(noise_state) < 0.5;
    else decision <= overdrive > 0;
  end

endmodule
