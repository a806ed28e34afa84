// Latch clocks at 1 GHz, 0 and 180 degrees, with Gaussian edge jitter

`timescale 1ps / 1fs

module pam4rx_clock (
  output logic ck0,
  output logic ck180,
  output int   edge_index,
  output real  edge_shift
);
  import pam4rx_params_pkg::*;
  import pam4rx_wave_pkg::*;

  longint unsigned noise_state;
  int seed;

  initial begin
    load();
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "clock: no +seed=N given");
    noise_state = seed_stream(longint'(seed), 0);
    ck0 = 0;
    ck180 = 0;
    edge_index = -1;
    edge_shift = 0.0;

    // Edge n sits at sample_time + n UI, even n on ck0. The clocks change in the NBA region,
    // so every preamp has its output for this edge before any latch samples it.
    forever begin
      #((scalar("sample_time") + (edge_index + 1) * UI) * 1e12 - $realtime);
      edge_shift = scalar("jitter_rms") * gaussian(noise_state);
      edge_index++;
      ck0 <= edge_index % 2 == 0;
      ck180 <= edge_index % 2 == 1;
    end
  end

endmodule
