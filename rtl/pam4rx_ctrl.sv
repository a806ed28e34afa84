// Receiver control with word assembly, PRBS7 checking, training and registers

module pam4rx_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  output logic [31:0] word,
  output logic        word_valid,
  output logic [5:0]  trim_hi_e, trim_hi_o, trim_mid_e, trim_mid_o, trim_lo_e, trim_lo_o,
  output logic [7:0]  thr_hi, thr_mid, thr_lo,
  output logic [1:0]  obs,
  output logic        tx_enable,
  input  logic [5:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,
  output logic        train_done,
  output logic        train_fail
);

  logic rst_n_sync;

  reset_sync reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_sync)
  );

  word_capture word_capture (
    .clk        (clk),
    .rst_n      (rst_n_sync),
    .data       (data),
    .word       (word),
    .word_valid (word_valid)
  );

  // sequencer
  logic        calibrate, clear, acquire, centre, checker_enable, restart, clear_errors;
  logic        calibrating, acquiring;
  logic [2:0]  step;
  logic [3:0]  fail_code;
  logic [2:0]  fail_index;
  logic [15:0] train_cycles;
  logic        calibrated, trim_saturated, trim_stuck;
  logic [2:0]  latch;
  logic        acquired, centred, no_plateau, narrow, locked;
  logic [1:0]  slicer;

  train_sequencer sequencer (
    .clk            (clk),
    .rst_n          (rst_n_sync),
    .restart        (restart),
    .word_valid     (word_valid),
    .calibrated     (calibrated),
    .trim_saturated (trim_saturated),
    .trim_stuck     (trim_stuck),
    .latch          (latch),
    .acquired       (acquired),
    .centred        (centred),
    .no_plateau     (no_plateau),
    .narrow         (narrow),
    .slicer         (slicer),
    .locked         (locked),
    .calibrate      (calibrate),
    .clear          (clear),
    .acquire        (acquire),
    .centre         (centre),
    .checker_enable (checker_enable),
    .calibrating    (calibrating),
    .acquiring      (acquiring),
    .tx_enable      (tx_enable),
    .step           (step),
    .train_done     (train_done),
    .train_fail     (train_fail),
    .fail_code      (fail_code),
    .fail_index     (fail_index),
    .train_cycles   (train_cycles)
  );

  // checker
  logic [31:0] error_bits, errors_msb, errors_lsb, words_checked;

  prbs_checker error_checker (
    .clk           (clk),
    .rst_n         (rst_n_sync),
    .enable        (checker_enable),
    .tally         (train_done),
    .clear         (clear_errors || restart),
    .word          (word),
    .word_valid    (word_valid),
    .locked        (locked),
    .error_bits    (error_bits),
    .errors_msb    (errors_msb),
    .errors_lsb    (errors_lsb),
    .words_checked (words_checked)
  );

  // shared window counter
  logic        cal_measure_start, search_measure_start, search_measure_errors;
  logic [31:0] cal_measure_mask, search_measure_mask;
  logic [6:0]  cal_measure_words, search_measure_words;
  logic        measure_done;
  logic [11:0] count;

  window_count counter (
    .clk        (clk),
    .rst_n      (rst_n_sync),
    .start      (cal_measure_start || search_measure_start),
    .errors     (!calibrating && search_measure_errors),
    .mask       (calibrating ? cal_measure_mask : search_measure_mask),
    .words      (calibrating ? cal_measure_words : search_measure_words),
    .word       (word),
    .error_bits (error_bits),
    .word_valid (word_valid),
    .done       (measure_done),
    .count      (count)
  );

  // offset calibration
  logic [1:0]      cal_obs;
  logic [5:0][5:0] trims;

  offset_cal calibration (
    .clk           (clk),
    .rst_n         (rst_n_sync),
    .clear         (clear),
    .start         (calibrate),
    .measure_done  (measure_done && calibrating),
    .count         (count),
    .measure_start (cal_measure_start),
    .measure_mask  (cal_measure_mask),
    .measure_words (cal_measure_words),
    .obs           (cal_obs),
    .trims         (trims),
    .done          (calibrated),
    .saturated     (trim_saturated),
    .stuck         (trim_stuck),
    .latch         (latch)
  );

  assign {trim_hi_e, trim_hi_o, trim_mid_e, trim_mid_o, trim_lo_e, trim_lo_o} =
         {trims[0], trims[1], trims[2], trims[3], trims[4], trims[5]};

  // threshold acquisition and centring
  logic [1:0]       search_obs;
  logic [7:0]       min_window;
  logic [2:0][7:0]  thresholds, edge_low, edge_high;
  logic [2:0][8:0]  window;
  logic [2:0][11:0] density;
  logic [2:0]       rail_upper, rail_lower;

  threshold_search search (
    .clk            (clk),
    .rst_n          (rst_n_sync),
    .clear          (clear),
    .acquire        (acquire),
    .centre         (centre),
    .min_window     (min_window),
    .measure_done   (measure_done && !calibrating),
    .count          (count),
    .measure_start  (search_measure_start),
    .measure_errors (search_measure_errors),
    .measure_mask   (search_measure_mask),
    .measure_words  (search_measure_words),
    .obs            (search_obs),
    .thresholds     (thresholds),
    .edge_low       (edge_low),
    .edge_high      (edge_high),
    .window         (window),
    .density        (density),
    .rail_upper     (rail_upper),
    .rail_lower     (rail_lower),
    .acquired       (acquired),
    .centred        (centred),
    .no_plateau     (no_plateau),
    .narrow         (narrow),
    .slicer         (slicer)
  );

  assign {thr_hi, thr_mid, thr_lo} = {thresholds[0], thresholds[1], thresholds[2]};

  always_comb
    if (calibrating)    obs = cal_obs;
    else if (acquiring) obs = search_obs;
    else                obs = 2'b00;

  // registers
  reg_block registers (
    .clk           (clk),
    .rst_n         (rst_n_sync),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .restart       (restart),
    .clear_errors  (clear_errors),
    .min_window    (min_window),
    .busy          (!train_done && !train_fail),
    .train_done    (train_done),
    .train_fail    (train_fail),
    .locked        (locked),
    .step          (step),
    .fail_code     (fail_code),
    .fail_index    (fail_index),
    .train_cycles  (train_cycles),
    .trims         (trims),
    .thresholds    (thresholds),
    .errors_msb    (errors_msb),
    .errors_lsb    (errors_lsb),
    .words_checked (words_checked),
    .edge_low      (edge_low),
    .edge_high     (edge_high),
    .window        (window),
    .density       (density),
    .rail_upper    (rail_upper),
    .rail_lower    (rail_lower)
  );

endmodule
