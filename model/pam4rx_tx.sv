// Far-end transmitter: Gray PRBS7 at 2 GBd, or idle at zero differential

`timescale 1ps / 1fs

module pam4rx_tx (
  input  logic tx_enable,
  output int   level,
  output int   symbol
);
  import pam4rx_params_pkg::*;
  import pam4rx_wave_pkg::*;

  logic [6:0] state;
  bit msb, lsb;
  bit stuck_idle;

  initial begin
    load();
    stuck_idle = tx_stuck_idle();
    state = 7'h7f;
    level = 0;
    symbol = -1;

    // Symbol k leaves at k UI. The pattern restarts from its seed whenever the far end leaves idle.
    forever begin
      #((symbol + 1) * UI * 1e12 - $realtime);
      assert (!$isunknown(tx_enable)) else $fatal(1, "tx: tx_enable is unknown at %t", $realtime);
      if (tx_enable && !stuck_idle) begin
        msb = prbs7_next(state);
        lsb = prbs7_next(state);
        level = gray_level(msb, lsb);
      end else begin
        state = 7'h7f;
        level = 0;
      end
      symbol++;
    end
  end

endmodule
