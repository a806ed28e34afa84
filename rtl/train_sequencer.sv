// Bring-up sequencer. After reset or a restart it lets the data settle, calibrates the
// latch offsets with the transmitter idle, acquires the thresholds with it on, waits for
// checker lock and centres the thresholds. Every step has its own time-out and failure
// code, and a failed training reports the overall time-out as its training time.

module train_sequencer #(
  parameter int SETTLE_WORDS      = 128,
  parameter int SETTLE_TIMEOUT    = 256,
  parameter int CALIBRATE_TIMEOUT = 3000,
  parameter int ACQUIRE_TIMEOUT   = 4000,
  parameter int LOCK_TIMEOUT      = 1024,
  parameter int CENTRE_TIMEOUT    = 4000,
  parameter int TRAINING_TIMEOUT  = 31250
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        word_valid,
  input  logic        calibrated,
  input  logic        trim_saturated,
  input  logic        trim_stuck,
  input  logic [2:0]  latch,
  input  logic        acquired,
  input  logic        centred,
  input  logic        no_plateau,
  input  logic        narrow,
  input  logic [1:0]  slicer,
  input  logic        locked,
  output logic        calibrate,
  output logic        clear,
  output logic        acquire,
  output logic        centre,
  output logic        checker_enable,
  output logic        calibrating,
  output logic        acquiring,
  output logic        tx_enable,
  output logic [2:0]  step,
  output logic        train_done,
  output logic        train_fail,
  output logic [3:0]  fail_code,
  output logic [2:0]  fail_index,
  output logic [15:0] train_cycles
);

  localparam logic [2:0] SETTLE = 3'd1, CALIBRATE = 3'd2, ACQUIRE = 3'd3, LOCK = 3'd4,
                         CENTRE = 3'd5, DONE = 3'd6, FAILED = 3'd7;

  localparam logic [3:0] NO_WORDS         = 4'd1,
                         TRIM_SATURATED   = 4'd2,
                         TRIM_STUCK       = 4'd3,
                         CALIBRATE_LATE   = 4'd4,
                         NO_PLATEAU       = 4'd5,
                         ACQUIRE_LATE     = 4'd6,
                         NO_LOCK          = 4'd7,
                         NARROW_WINDOW    = 4'd8,
                         CENTRE_LATE      = 4'd9;

  logic [12:0] step_cycles;
  logic [7:0]  settled_words;
  logic [12:0] step_limit;

  always_comb
    case (step)
      SETTLE:    step_limit = 13'(SETTLE_TIMEOUT);
      CALIBRATE: step_limit = 13'(CALIBRATE_TIMEOUT);
      ACQUIRE:   step_limit = 13'(ACQUIRE_TIMEOUT);
      LOCK:      step_limit = 13'(LOCK_TIMEOUT);
      default:   step_limit = 13'(CENTRE_TIMEOUT);
    endcase

  function automatic logic [3:0] late_code(input logic [2:0] current);
    case (current)
      SETTLE:    return NO_WORDS;
      CALIBRATE: return CALIBRATE_LATE;
      ACQUIRE:   return ACQUIRE_LATE;
      LOCK:      return NO_LOCK;
      default:   return CENTRE_LATE;
    endcase
  endfunction

  assign train_done     = step == DONE;
  assign train_fail     = step == FAILED;
  assign checker_enable = step == LOCK || step == CENTRE || step == DONE;
  assign calibrating    = step == CALIBRATE;
  assign acquiring      = step == ACQUIRE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step          <= SETTLE;
      step_cycles   <= '0;
      settled_words <= '0;
      calibrate     <= 1'b0;
      clear         <= 1'b0;
      acquire       <= 1'b0;
      centre        <= 1'b0;
      tx_enable     <= 1'b0;
      fail_code     <= '0;
      fail_index    <= '0;
      train_cycles  <= '0;
    end else begin
      calibrate    <= 1'b0;
      clear        <= 1'b0;
      acquire      <= 1'b0;
      centre       <= 1'b0;

      if (restart) begin
        step          <= SETTLE;
        step_cycles   <= '0;
        settled_words <= '0;
        clear         <= 1'b1;
        tx_enable     <= 1'b0;
        fail_code     <= '0;
        fail_index    <= '0;
        train_cycles  <= '0;
      end else if (step != DONE && step != FAILED) begin
        train_cycles <= train_cycles + 16'd1;
        step_cycles  <= step_cycles + 13'd1;

        if (step_cycles == step_limit) begin
          step         <= FAILED;
          fail_code    <= late_code(step);
          train_cycles <= 16'(TRAINING_TIMEOUT);
        end else
          case (step)

            SETTLE:
              if (word_valid) begin
                settled_words <= settled_words + 8'd1;
                if (settled_words == 8'(SETTLE_WORDS - 1)) begin
                  step        <= CALIBRATE;
                  step_cycles <= '0;
                  calibrate   <= 1'b1;
                end
              end

            CALIBRATE:
              if (trim_saturated || trim_stuck) begin
                step         <= FAILED;
                fail_code    <= trim_saturated ? TRIM_SATURATED : TRIM_STUCK;
                fail_index   <= latch;
                train_cycles <= 16'(TRAINING_TIMEOUT);
              end else if (calibrated) begin
                step        <= ACQUIRE;
                step_cycles <= '0;
                acquire     <= 1'b1;
                tx_enable   <= 1'b1;
              end

            ACQUIRE:
              if (no_plateau) begin
                step         <= FAILED;
                fail_code    <= NO_PLATEAU;
                fail_index   <= 3'(slicer);
                train_cycles <= 16'(TRAINING_TIMEOUT);
              end else if (acquired) begin
                step        <= LOCK;
                step_cycles <= '0;
              end

            LOCK:
              if (locked) begin
                step        <= CENTRE;
                step_cycles <= '0;
                centre      <= 1'b1;
              end

            default:
              if (narrow) begin
                step         <= FAILED;
                fail_code    <= NARROW_WINDOW;
                fail_index   <= 3'(slicer);
                train_cycles <= 16'(TRAINING_TIMEOUT);
              end else if (centred) begin
                step        <= DONE;
                step_cycles <= '0;
              end

          endcase
      end
    end

endmodule
