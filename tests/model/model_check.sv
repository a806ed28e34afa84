// Check bench of the model for tests/test_model.py, codes and timing from plusargs

`timescale 1ps / 1fs

module model_check;
  import pam4rx_params_pkg::*;
  import pam4rx_wave_pkg::*;
  import pam4rx_measure_pkg::*;

  logic        rst;
  logic [5:0]  trims [6];
  logic [7:0]  thresholds [3];
  logic [1:0]  obs;
  logic        tx_enable;
  logic [15:0] data;
  logic        ck250, ck125;

  pam4rx_model model (
    .rst, .trim_hi_e(trims[0]), .trim_hi_o(trims[1]), .trim_mid_e(trims[2]), .trim_mid_o(trims[3]),
    .trim_lo_e(trims[4]), .trim_lo_o(trims[5]), .thr_hi(thresholds[0]), .thr_mid(thresholds[1]),
    .thr_lo(thresholds[2]), .obs, .tx_enable, .data, .ck250, .ck125);

  function automatic int plusarg(string name, int default_value);
    int value = default_value;
    void'($value$plusargs({name, "=%d"}, value));
    return value;
  endfunction

  function automatic string bit_order(logic [15:0] word);
    string text = "";
    for (int index = 0; index < 16; index++) text = {text, word[index] ? "1" : "0"};
    return text;
  endfunction

  task automatic check_measure();
    codes_t codes;
    eye_t opening;
    decisions_t seen;
    string names[3] = '{"lower", "middle", "upper"};

    foreach (trims[latch]) codes.trims[latch] = trims[latch];
    foreach (thresholds[slicer]) codes.thresholds[slicer] = thresholds[slicer];

    opening = period_eye(8e-9);
    foreach (names[group]) begin
      $display("eye_height_%s_mv = %.4f", names[group], opening.heights[group] * 1e3);
      $display("eye_width_%s_ui = %.4f", names[group], opening.widths[group]);
    end

    seen = decisions_at(plusarg("shift_ps", 0) * 1e-12);
    foreach (SLICERS[slicer]) begin
      $display("sampling_margin_%s_mv = %.4f", SLICERS[slicer], sampling_margin(seen, codes, slicer) * 1e3);
      $display("decision_margin_%s_mv = %.4f", SLICERS[slicer], decision_margin(seen, codes, slicer, 0) * 1e3);
    end
    $display("margin_1e12_mv = %.4f", decision_margin(seen, codes, -1, 1) * 1e3);
  endtask

  task automatic check_model();
    int tx_on_ps = plusarg("tx_on_ps", -1);
    int windows = plusarg("windows", 80);
    int reset_edges = 0;

    fork
      begin
        #(plusarg("release_ns", 20) * 1000);
      end
      forever @(ck125) reset_edges++;
    join_any
    disable fork;
    $display("reset_ck125_edges = %0d", reset_edges);
    $display("reset_data = %s", bit_order(data));
    rst = 0;

    if (tx_on_ps >= 0)
      fork
        begin
          #(tx_on_ps - $realtime);
          tx_enable = 1;
        end
      join_none

    // windows from the first falling edge of ck125 on, both edges
    @(negedge ck125);
    repeat (windows) begin
      $display("window %s", bit_order(data));
      @(ck125);
    end
  endtask

  initial begin
    string mode;

    load();
    foreach (trims[latch]) trims[latch] = 6'(plusarg({"trim_", LATCHES[latch]}, 0));
    foreach (thresholds[slicer]) thresholds[slicer] = 8'(plusarg({"thr_", SLICERS[slicer]}, 0));
    obs = 2'(plusarg("obs", 0));
    tx_enable = 0;
    rst = 1;

    if (!$value$plusargs("check=%s", mode)) $fatal(1, "model_check: no +check= given");
    case (mode)
      "measure": check_measure();
      "model": check_model();
      default: $fatal(1, "model_check: unknown check %s", mode);
    endcase
    $finish(0);
  end

endmodule
