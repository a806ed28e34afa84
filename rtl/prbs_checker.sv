// PRBS7 checker. While enabled it seeds the reference from the received word and
// declares lock after LOCK_WORDS error-free words in a row, and any error before that
// reseeds it. Once locked the reference runs free, so the errors that centring makes on
// purpose cannot pull it off. Mission-mode totals count only while tally is asserted.

module prbs_checker #(
  parameter int LOCK_WORDS = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        tally,
  input  logic        clear,
  input  logic [31:0] word,
  input  logic        word_valid,
  output logic        locked,
  output logic [31:0] error_bits,
  output logic [31:0] errors_msb,
  output logic [31:0] errors_lsb,
  output logic [31:0] words_checked
);

  typedef enum logic [1:0] {SEEK, CHECK, LOCKED} state_t;

  state_t      state;
  logic [4:0]  good_words;
  logic [31:0] expected;
  logic [31:0] mismatch;
  logic        seed_ok;
  logic        load;
  logic        advance;

  prbs7_gray reference (
    .clk     (clk),
    .rst_n   (rst_n),
    .load    (load),
    .history (word[25 +: 7]),
    .advance (advance),
    .bits    (expected)
  );

  assign mismatch = word ^ expected;

  // an all-zero history is the register's stuck state and never occurs in PRBS7
  assign seed_ok = |word[25 +: 7];

  always_comb begin
    load    = 1'b0;
    advance = 1'b0;
    if (enable && word_valid)
      case (state)
        SEEK:    load = seed_ok;
        CHECK:   if (mismatch != '0) load = seed_ok; else advance = 1'b1;
        default: advance = 1'b1;
      endcase
  end

  // lock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= SEEK;
      good_words <= '0;
    end else if (!enable) begin
      state      <= SEEK;
      good_words <= '0;
    end else if (word_valid)
      case (state)
        SEEK:
          if (seed_ok) begin
            state      <= CHECK;
            good_words <= '0;
          end
        CHECK:
          if (mismatch != '0) begin
            if (!seed_ok) state <= SEEK;
            good_words <= '0;
          end else if (good_words == 5'(LOCK_WORDS - 1))
            state <= LOCKED;
          else
            good_words <= good_words + 5'd1;
        default: ;
      endcase

  assign locked     = state == LOCKED;
  assign error_bits = (locked && word_valid) ? mismatch : '0;

  // mission-mode totals
  function automatic logic [4:0] ones16(input logic [15:0] value);
    logic [4:0] total;
    total = '0;
    for (int n = 0; n < 16; n++) total = total + 5'(value[n]);
    return total;
  endfunction

  logic [15:0] msb_errors, lsb_errors;

  always_comb
    for (int k = 0; k < 16; k++) begin
      msb_errors[k] = error_bits[2 * k];
      lsb_errors[k] = error_bits[2 * k + 1];
    end

  function automatic logic [31:0] add_saturating(input logic [31:0] total, input logic [4:0] more);
    logic [32:0] sum;
    sum = {1'b0, total} + 33'(more);
    return sum[32] ? '1 : sum[31:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors_msb    <= '0;
      errors_lsb    <= '0;
      words_checked <= '0;
    end else if (clear) begin
      errors_msb    <= '0;
      errors_lsb    <= '0;
      words_checked <= '0;
    end else if (tally && locked && word_valid) begin
      errors_msb    <= add_saturating(errors_msb, ones16(msb_errors));
      errors_lsb    <= add_saturating(errors_lsb, ones16(lsb_errors));
      words_checked <= add_saturating(words_checked, 5'd1);
    end

endmodule
