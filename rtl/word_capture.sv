// Last 2:1 stage of the demultiplexer, two 8-symbol windows into one word

module word_capture (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  output logic [31:0] word,
  output logic        word_valid
);

  // The falling edge sees the earlier window of each pair, so it fills the low half
  // of the word (symbols 0 to 7) and the rising edge completes it.
  logic [15:0] early;
  logic        early_seen;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      early      <= '0;
      early_seen <= 1'b0;
    end else begin
      early      <= data;
      early_seen <= 1'b1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      word       <= {data, early};
      word_valid <= early_seen;
    end

endmodule
