// Training harness: pam4rx_ctrl trains on the model, then the model's eye and margins at the codes it found

`timescale 1ps / 1fs

module train_top;
  import pam4rx_params_pkg::*;
  import pam4rx_measure_pkg::*;

  localparam real RESET_RELEASE = 20e-9;
  localparam real CK125_PERIOD = 8e-9;
  localparam real EYE_MAX_DELAY = 8e-9;
  localparam logic [5:0] STATUS_ADDRESS = 6'd0;
  localparam logic [5:0] TRAIN_TIME_ADDRESS = 6'd1;

  logic        rst, rst_n;
  logic [5:0]  trim_hi_e, trim_hi_o, trim_mid_e, trim_mid_o, trim_lo_e, trim_lo_o;
  logic [7:0]  thr_hi, thr_mid, thr_lo;
  logic [1:0]  obs;
  logic        tx_enable;
  logic [15:0] data;
  logic        ck250, ck125;
  logic [31:0] word;
  logic        word_valid;
  logic [5:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic        reg_we;
  logic [31:0] reg_rdata;
  logic        train_done, train_fail;

  pam4rx_model model (
    .rst, .trim_hi_e, .trim_hi_o, .trim_mid_e, .trim_mid_o, .trim_lo_e, .trim_lo_o,
    .thr_hi, .thr_mid, .thr_lo, .obs, .tx_enable, .data, .ck250, .ck125);

  pam4rx_ctrl ctrl (
    .clk(ck125), .rst_n, .data, .word, .word_valid,
    .trim_hi_e, .trim_hi_o, .trim_mid_e, .trim_mid_o, .trim_lo_e, .trim_lo_o,
    .thr_hi, .thr_mid, .thr_lo, .obs, .tx_enable,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .train_done, .train_fail);

  function automatic codes_t trained_codes();
    codes_t codes;
    codes.trims = '{trim_hi_e, trim_hi_o, trim_mid_e, trim_mid_o, trim_lo_e, trim_lo_o};
    codes.thresholds = '{thr_hi, thr_mid, thr_lo};
    return codes;
  endfunction

  task automatic read_register(input logic [5:0] address, output logic [31:0] value);
    @(posedge ck125);
    reg_addr = address;
    repeat (2) @(posedge ck125);
    value = reg_rdata;
  endtask

  task automatic print_results();
    codes_t codes = trained_codes();
    eye_t opening = period_eye(EYE_MAX_DELAY);
    decisions_t seen = decisions_at(0.0);
    real height = 1e30;
    real width = 1e30;

    foreach (codes.trims[latch]) $display("code trim_%s = %06b", LATCHES[latch], codes.trims[latch]);
    foreach (codes.thresholds[slicer]) $display("code thr_%s = %08b", SLICERS[slicer], codes.thresholds[slicer]);

    foreach (opening.heights[group]) begin
      if (opening.heights[group] < height) height = opening.heights[group];
      if (opening.widths[group] < width) width = opening.widths[group];
    end
    $display("model_eye_height_mv = %.2f", height * 1e3);
    $display("model_eye_width_ui = %.3f", width);

    $display("model_margin_1e12_mv = %.2f", decision_margin(seen, codes, -1, 1) * 1e3);
    $display("model_noise_rms_mv = %.3f", scalar("noise_rms") * 1e3);
    $display("model_jitter_rms_ps = %.3f", scalar("jitter_rms") * 1e12);
    foreach (SLICERS[slicer])
      $display("model_sampling_margin_%s_mv = %.2f", SLICERS[slicer], sampling_margin(seen, codes, slicer) * 1e3);
  endtask

  // bathtub: each slicer's smallest margin at the preamp inputs against the sampling instant
  task automatic write_scan(string path);
    codes_t codes = trained_codes();
    int file = $fopen(path, "w");
    int steps = int'(UI / scalar("pulse_dt"));

    if (file == 0) $fatal(1, "train_top: cannot write %s", path);
    $fdisplay(file, "phase_ps,margin_hi_mv,margin_mid_mv,margin_lo_mv,margin_1e12_hi_mv,margin_1e12_mid_mv,margin_1e12_lo_mv");
    for (int step = -steps; step <= steps; step++) begin
      real shift = step * scalar("pulse_dt");
      decisions_t seen = decisions_at(shift);
      $fwrite(file, "%.1f", shift * 1e12);
      for (int tail = 0; tail < 2; tail++)
        foreach (SLICERS[slicer]) $fwrite(file, ",%.3f", decision_margin(seen, codes, slicer, bit'(tail)) * 1e3);
      $fwrite(file, "\n");
    end
    $fclose(file);
  endtask

  initial begin
    int max_cycles;
    real released;
    real train_us;
    logic [31:0] status;
    logic [31:0] train_time;
    string scan_path;

    load();
    max_cycles = 50000;
    void'($value$plusargs("max_cycles=%d", max_cycles));
    rst = 1;
    rst_n = 0;
    reg_addr = '0;
    reg_wdata = '0;
    reg_we = 0;

    #(RESET_RELEASE * 1e12);
    rst = 0;
    rst_n = 1;
    released = $realtime * 1e-12;

    // the limit counts periods of ck125 rather than its edges, so a dead clock ends the run too
    fork
      wait (train_done || train_fail);
      #(max_cycles * CK125_PERIOD * 1e12);
    join_any
    disable fork;

    // A training that never ends reports the harness's own limit, which lies past the time-out.
    if (train_done && !train_fail) train_us = ($realtime * 1e-12 - released) * 1e6;
    else if (train_fail) begin
      read_register(TRAIN_TIME_ADDRESS, train_time);
      train_us = train_time * CK125_PERIOD * 1e6;
    end else train_us = max_cycles * CK125_PERIOD * 1e6;
    read_register(STATUS_ADDRESS, status);

    $display("train_us = %.3f", train_us);
    $display("train_fail_code = %0d", train_fail ? int'(status[11:8]) : (train_done ? 0 : -1));
    print_results();
    if ($value$plusargs("scan=%s", scan_path)) write_scan(scan_path);
    $finish(0);
  end

endmodule
