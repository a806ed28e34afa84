// Divider: word clocks that follow the first ck0 edge after reset

`timescale 1ps / 1fs

module pam4rx_divider (
  input  logic rst,
  input  logic ck0,
  input  int   edge_index,
  output logic ck250,
  output logic ck125,
  output int   window_first_edge
);
  import pam4rx_params_pkg::*;

  // Window w holds the decisions of edges first + 8w to first + 8w + 7 and reaches data
  // data_latency UI after its first edge, where ck250 rises. ck125 toggles 2 ns later, in
  // the middle of the window. Window -1 comes out before window 0, so the first falling
  // edge of ck125 is the first to see window 0.
  function automatic real window_time(int first_edge);
    return scalar("sample_time") + first_edge * UI + scalar("data_latency") * UI;
  endfunction

  initial begin
    int first;
    load();
    window_first_edge = 0;
    forever begin
      ck250 = 0;
      ck125 = 0;
      wait (rst === 1'b0);
      @(posedge ck0);
      if (rst !== 1'b0) continue;
      first = edge_index;
      fork
        for (int window = -1; ; window++) begin
          #(window_time(first + 8 * window) * 1e12 - $realtime);
          window_first_edge = first + 8 * window;
          ck250 = 1;
          #(4 * UI * 1e12);
          ck250 = 0;
          ck125 = !ck125;
        end
        wait (rst !== 1'b0);
      join_any
      disable fork;
    end
  end

endmodule
