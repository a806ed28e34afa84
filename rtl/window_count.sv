// Counts ones, or checker errors, under a mask over a window of words

module window_count #(
  parameter int SETTLE_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        errors,
  input  logic [31:0] mask,
  input  logic [6:0]  words,
  input  logic [31:0] word,
  input  logic [31:0] error_bits,
  input  logic        word_valid,
  output logic        done,
  output logic [11:0] count
);

  // A new code reaches the word only after the latch, the demultiplexer and the
  // capture, so every window starts with SETTLE_WORDS words thrown away.
  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t      state;
  logic [6:0]  remaining;
  logic [31:0] selected;
  logic [5:0]  ones;

  always_comb begin
    selected = (errors ? error_bits : word) & mask;
    ones     = '0;
    for (int n = 0; n < 32; n++) ones = ones + 6'(selected[n]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      remaining <= '0;
      count     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        state     <= SETTLE;
        remaining <= 7'(SETTLE_WORDS);
        count     <= '0;
      end else if (word_valid)
        case (state)
          SETTLE:
            if (remaining == 7'd1) begin
              state     <= COUNT;
              remaining <= words;
            end else
              remaining <= remaining - 7'd1;
          COUNT: begin
            count <= count + 12'(ones);
            if (remaining == 7'd1) begin
              state <= IDLE;
              done  <= 1'b1;
            end else
              remaining <= remaining - 7'd1;
          end
          default: ;
        endcase
    end

endmodule
