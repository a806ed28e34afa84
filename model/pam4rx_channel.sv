// Channel and front end to the preamp inputs, known by their measured pulse response

`timescale 1ps / 1fs

module pam4rx_channel #(
  parameter int HISTORY = 256
) (
  input  int level,
  input  int symbol,
  output int history [HISTORY]
);
  import pam4rx_params_pkg::*;

  // The preamp inputs are the pulse shifted and scaled by every symbol in flight, so the
  // channel only has to remember the levels. A slot holds symbol k at k mod HISTORY.
  initial begin
    load();
    assert (tables["pulse"].size() * scalar("pulse_dt") < (HISTORY - 8) * UI)
      else $fatal(1, "channel: the pulse outlasts the %0d symbols kept", HISTORY);
    foreach (history[index]) history[index] = 0;
  end

  always @(symbol) begin
    if (symbol >= 0) begin
      assert (level inside {-3, -1, 0, 1, 3}) else $fatal(1, "channel: level %0d", level);
      history[symbol % HISTORY] = level;
    end
  end

endmodule
