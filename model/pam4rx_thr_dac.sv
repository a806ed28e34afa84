// Threshold DAC by its measured code-by-code transfer

`timescale 1ps / 1fs

module pam4rx_thr_dac #(
  parameter string SLICER = "mid"
) (
  input  logic [7:0] code,
  output real        threshold,
  output real        zero_threshold
);
  import pam4rx_params_pkg::*;

  initial begin
    load();
    zero_threshold = dac_threshold(SLICER, 8'sd0);
    forever begin
      assert (!$isunknown(code)) else $fatal(1, "thr_dac %s: code is unknown at %t", SLICER, $realtime);
      threshold = dac_threshold(SLICER, code);
      @(code);
    end
  end

endmodule
