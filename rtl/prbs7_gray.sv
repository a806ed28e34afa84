// Gray PRBS7 reference, 32 bits (16 symbols) a cycle

module prbs7_gray (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  history,   // last seven bits received, history[6] oldest
  input  logic        advance,
  output logic [31:0] bits       // next word, bits[0] first
);

  // x^7 + x^6 + 1 as a Fibonacci register whose bit 6 is the next bit out
  function automatic logic [6:0] step(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  logic [6:0] state;
  logic [6:0] after_word;
  logic [6:0] resumed;

  always_comb begin
    after_word = state;
    for (int n = 0; n < 32; n++) begin
      bits[n]    = after_word[6];
      after_word = step(after_word);
    end
  end

  // seven steps past the received bits puts the next word's first bit in bit 6
  always_comb begin
    resumed = history;
    for (int n = 0; n < 7; n++) resumed = step(resumed);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       state <= 7'h7f;
    else if (load)    state <= resumed;
    else if (advance) state <= after_word;

endmodule
