// Latch offset calibration with the transmitter idle. Each latch is watched alone
// (mid on msb, hi and lo on lsb through obs) on its own symbols of the word, and a
// successive approximation finds the highest trim that still reads ones at least half
// the time. The final code is whichever of that trim and the next reads nearer half.

module offset_cal #(
  parameter int WORDS = 32
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            clear,
  input  logic            start,
  input  logic            measure_done,
  input  logic [11:0]     count,
  output logic            measure_start,
  output logic [31:0]     measure_mask,
  output logic [6:0]      measure_words,
  output logic [1:0]      obs,
  output logic [5:0][5:0] trims,        // hi_e, hi_o, mid_e, mid_o, lo_e, lo_o
  output logic            done,
  output logic            saturated,
  output logic            stuck,
  output logic [2:0]      latch
);

  // every latch sees 8 symbols of each word
  localparam logic [11:0] HALF       = 12'(4 * WORDS);
  localparam logic [11:0] LOW_LIMIT  = 12'(3 * WORDS);
  localparam logic [11:0] HIGH_LIMIT = 12'(5 * WORDS);

  typedef enum logic [1:0] {IDLE, MEASURE, FINISHED} state_t;
  typedef enum logic [1:0] {TRIAL, AT_CODE, ABOVE_CODE} purpose_t;

  state_t      state;
  purpose_t    purpose;
  logic [5:0]  code;          // offset binary, 0 is trim -32
  logic [5:0]  trial;
  logic [2:0]  bit_index;
  logic [11:0] count_at;
  logic [5:0]  kept;
  logic [5:0]  chosen;

  // offset binary to two's complement
  function automatic logic [5:0] signed_trim(input logic [5:0] offset_code);
    return offset_code ^ 6'b100000;
  endfunction

  function automatic logic [11:0] distance(input logic [11:0] value);
    return value >= HALF ? value - HALF : HALF - value;
  endfunction

  // what the latch under calibration shows
  always_comb begin
    case (latch)
      3'd0, 3'd1: obs = 2'b01;
      3'd4, 3'd5: obs = 2'b10;
      default:    obs = 2'b00;
    endcase
    case (latch)
      3'd0, 3'd4: measure_mask = 32'h2222_2222;
      3'd1, 3'd5: measure_mask = 32'h8888_8888;
      3'd2:       measure_mask = 32'h1111_1111;
      default:    measure_mask = 32'h4444_4444;
    endcase
  end

  assign measure_words = 7'(WORDS);
  assign trial  = code | (6'd1 << bit_index);
  assign kept   = count >= HALF ? trial : code;
  assign chosen = distance(count) < distance(count_at) ? code + 6'd1 : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      purpose       <= TRIAL;
      code          <= '0;
      bit_index     <= '0;
      count_at      <= '0;
      latch         <= '0;
      trims         <= '0;
      measure_start <= 1'b0;
      done          <= 1'b0;
      saturated     <= 1'b0;
      stuck         <= 1'b0;
    end else begin
      measure_start <= 1'b0;

      if (clear) begin
        state     <= IDLE;
        latch     <= '0;
        trims     <= '0;
        done      <= 1'b0;
        saturated <= 1'b0;
        stuck     <= 1'b0;
      end else if (start) begin
        state         <= MEASURE;
        purpose       <= TRIAL;
        latch         <= '0;
        code          <= '0;
        bit_index     <= 3'd5;
        trims         <= '0;
        measure_start <= 1'b1;
        done          <= 1'b0;
        saturated     <= 1'b0;
        stuck         <= 1'b0;
      end else if (state == MEASURE && measure_done)
        case (purpose)

          // successive approximation, whose first trial is the trim of 0 set at the start
          TRIAL: begin
            code <= kept;
            if (bit_index != 3'd0) begin
              bit_index     <= bit_index - 3'd1;
              trims[latch]  <= signed_trim(kept | (6'd1 << (bit_index - 3'd1)));
              measure_start <= 1'b1;
            end else if (kept == 6'd63) begin
              state     <= FINISHED;
              saturated <= 1'b1;
            end else begin
              purpose       <= AT_CODE;
              trims[latch]  <= signed_trim(kept);
              measure_start <= 1'b1;
            end
          end

          // the code found and the next one up
          AT_CODE: begin
            count_at      <= count;
            purpose       <= ABOVE_CODE;
            trims[latch]  <= signed_trim(code + 6'd1);
            measure_start <= 1'b1;
          end

          default: begin
            trims[latch] <= signed_trim(chosen);
            if (chosen == 6'd0 || chosen == 6'd63) begin
              state     <= FINISHED;
              saturated <= 1'b1;
            end else if (count_at < LOW_LIMIT || count > HIGH_LIMIT) begin
              state <= FINISHED;
              stuck <= 1'b1;
            end else if (latch == 3'd5) begin
              state <= FINISHED;
              done  <= 1'b1;
            end else begin
              latch         <= latch + 3'd1;
              purpose       <= TRIAL;
              code          <= '0;
              bit_index     <= 3'd5;
              measure_start <= 1'b1;
            end
          end

        endcase
    end

endmodule
