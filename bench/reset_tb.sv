// Reset test, every output of pam4rx_ctrl known a few cycles after reset

`timescale 1ns / 1ps

module reset_tb;

  logic        clk, rst_n;
  logic [15:0] data;
  logic [31:0] word;
  logic        word_valid;
  logic [5:0]  trim_hi_e, trim_hi_o, trim_mid_e, trim_mid_o, trim_lo_e, trim_lo_o;
  logic [7:0]  thr_hi, thr_mid, thr_lo;
  logic [1:0]  obs;
  logic        tx_enable;
  logic [5:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic        reg_we;
  logic [31:0] reg_rdata;
  logic        train_done, train_fail;

  pam4rx_ctrl dut (
    .clk, .rst_n, .data, .word, .word_valid,
    .trim_hi_e, .trim_hi_o, .trim_mid_e, .trim_mid_o, .trim_lo_e, .trim_lo_o,
    .thr_hi, .thr_mid, .thr_lo, .obs, .tx_enable,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .train_done, .train_fail);

  // every output bit side by side
  logic [129:0] outputs;

  assign outputs = {word, word_valid, trim_hi_e, trim_hi_o, trim_mid_e, trim_mid_o, trim_lo_e,
                    trim_lo_o, thr_hi, thr_mid, thr_lo, obs, tx_enable, reg_rdata, train_done,
                    train_fail};

  always #4 clk = !clk;

  initial begin
    int unknown;

    clk       = 0;
    rst_n     = 1;
    data      = 16'h5a3c;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 0;

    // assert between edges, hold a few cycles, release between edges
    #3 rst_n = 0;
    #40 rst_n = 1;
    repeat (4) @(posedge clk);
    #1;

    unknown = 0;
    for (int n = 0; n < $bits(outputs); n++)
      if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1) unknown++;
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
