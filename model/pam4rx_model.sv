// Real-number model of the receiver, from the far-end transmitter to data[15:0]

`timescale 1ps / 1fs

module pam4rx_model (
  input  logic        rst,
  input  logic [5:0]  trim_hi_e, trim_hi_o, trim_mid_e, trim_mid_o, trim_lo_e, trim_lo_o,
  input  logic [7:0]  thr_hi, thr_mid, thr_lo,
  input  logic [1:0]  obs,
  input  logic        tx_enable,
  output logic [15:0] data,
  output logic        ck250, ck125
);
  localparam int HISTORY = 256;

  int level, symbol;
  int history [HISTORY];
  logic ck0, ck180;
  int edge_index, window_first_edge;
  real edge_shift;

  real threshold_hi, threshold_mid, threshold_lo;
  real zero_hi, zero_mid, zero_lo;
  real out_hi, out_mid, out_lo;
  real gain_hi, gain_mid, gain_lo;
  logic t_hi_e, t_hi_o, t_mid_e, t_mid_o, t_lo_e, t_lo_o;
  logic msb_e, lsb_e, msb_o, lsb_o;

  initial pam4rx_params_pkg::load();

  // far end and front end
  pam4rx_tx tx (.tx_enable, .level, .symbol);
  pam4rx_channel #(.HISTORY(HISTORY)) channel (.level, .symbol, .history);
  pam4rx_clock clock (.ck0, .ck180, .edge_index, .edge_shift);

  // slicers
  pam4rx_thr_dac #(.SLICER("hi")) dac_hi (.code(thr_hi), .threshold(threshold_hi), .zero_threshold(zero_hi));
  pam4rx_thr_dac #(.SLICER("mid")) dac_mid (.code(thr_mid), .threshold(threshold_mid), .zero_threshold(zero_mid));
  pam4rx_thr_dac #(.SLICER("lo")) dac_lo (.code(thr_lo), .threshold(threshold_lo), .zero_threshold(zero_lo));

  pam4rx_preamp #(.SLICER("hi"), .HISTORY(HISTORY)) preamp_hi (
    .history, .edge_index, .edge_shift, .threshold(threshold_hi), .out(out_hi), .gain(gain_hi));
  pam4rx_preamp #(.SLICER("mid"), .HISTORY(HISTORY)) preamp_mid (
    .history, .edge_index, .edge_shift, .threshold(threshold_mid), .out(out_mid), .gain(gain_mid));
  pam4rx_preamp #(.SLICER("lo"), .HISTORY(HISTORY)) preamp_lo (
    .history, .edge_index, .edge_shift, .threshold(threshold_lo), .out(out_lo), .gain(gain_lo));

  pam4rx_latch #(.LATCH("hi_e"), .STREAM(1)) latch_hi_e (
    .clock(ck0), .preamp_out(out_hi), .preamp_gain(gain_hi), .zero_threshold(zero_hi), .trim(trim_hi_e), .decision(t_hi_e));
  pam4rx_latch #(.LATCH("hi_o"), .STREAM(2)) latch_hi_o (
    .clock(ck180), .preamp_out(out_hi), .preamp_gain(gain_hi), .zero_threshold(zero_hi), .trim(trim_hi_o), .decision(t_hi_o));
  pam4rx_latch #(.LATCH("mid_e"), .STREAM(3)) latch_mid_e (
    .clock(ck0), .preamp_out(out_mid), .preamp_gain(gain_mid), .zero_threshold(zero_mid), .trim(trim_mid_e), .decision(t_mid_e));
  pam4rx_latch #(.LATCH("mid_o"), .STREAM(4)) latch_mid_o (
    .clock(ck180), .preamp_out(out_mid), .preamp_gain(gain_mid), .zero_threshold(zero_mid), .trim(trim_mid_o), .decision(t_mid_o));
  pam4rx_latch #(.LATCH("lo_e"), .STREAM(5)) latch_lo_e (
    .clock(ck0), .preamp_out(out_lo), .preamp_gain(gain_lo), .zero_threshold(zero_lo), .trim(trim_lo_e), .decision(t_lo_e));
  pam4rx_latch #(.LATCH("lo_o"), .STREAM(6)) latch_lo_o (
    .clock(ck180), .preamp_out(out_lo), .preamp_gain(gain_lo), .zero_threshold(zero_lo), .trim(trim_lo_o), .decision(t_lo_o));

  // back end
  pam4rx_decoder decoder_e (.t_lo(t_lo_e), .t_mid(t_mid_e), .t_hi(t_hi_e), .obs, .msb(msb_e), .lsb(lsb_e));
  pam4rx_decoder decoder_o (.t_lo(t_lo_o), .t_mid(t_mid_o), .t_hi(t_hi_o), .obs, .msb(msb_o), .lsb(lsb_o));

  pam4rx_divider divider (.rst, .ck0, .edge_index, .ck250, .ck125, .window_first_edge);
  pam4rx_demux demux (.rst, .ck0, .ck180, .edge_index, .msb_e, .lsb_e, .msb_o, .lsb_o, .ck250,
                      .window_first_edge, .data);

endmodule
