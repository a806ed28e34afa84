// Demultiplexer: four 1 Gb/s decision streams to data[15:0] every 4 ns

`timescale 1ps / 1fs

module pam4rx_demux #(
  parameter int DEPTH = 256
) (
  input  logic        rst,
  input  logic        ck0,
  input  logic        ck180,
  input  int          edge_index,
  input  logic        msb_e,
  input  logic        lsb_e,
  input  logic        msb_o,
  input  logic        lsb_o,
  input  logic        ck250,
  input  int          window_first_edge,
  output logic [15:0] data
);

  logic msb [DEPTH];
  logic lsb [DEPTH];

  initial begin
    foreach (msb[index]) begin
      msb[index] = 0;
      lsb[index] = 0;
    end
    data = '0;
  end

  // each phase is taken half a period after its own edge, while its SR latches hold
  always @(posedge ck180) begin
    msb[(edge_index - 1) % DEPTH] = msb_e;
    lsb[(edge_index - 1) % DEPTH] = lsb_e;
  end

  always @(posedge ck0) begin
    if (edge_index > 0) begin
      msb[(edge_index - 1) % DEPTH] = msb_o;
      lsb[(edge_index - 1) % DEPTH] = lsb_o;
    end
  end

  always @(posedge ck250 or posedge rst) begin
    if (rst) data <= '0;
    else
      for (int symbol = 0; symbol < 8; symbol++) begin
        automatic int edge_number = window_first_edge + symbol;
        data[2 * symbol] <= edge_number >= 0 ? msb[edge_number % DEPTH] : 1'b0;
        data[2 * symbol + 1] <= edge_number >= 0 ? lsb[edge_number % DEPTH] : 1'b0;
      end
  end

endmodule
