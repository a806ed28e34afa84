// Register block, word addressed, one cycle read latency

module reg_block (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [5:0]       reg_addr,
  input  logic [31:0]      reg_wdata,
  input  logic             reg_we,
  output logic [31:0]      reg_rdata,
  output logic             restart,
  output logic             clear_errors,
  output logic [7:0]       min_window,
  input  logic             busy,
  input  logic             train_done,
  input  logic             train_fail,
  input  logic             locked,
  input  logic [2:0]       step,
  input  logic [3:0]       fail_code,
  input  logic [2:0]       fail_index,
  input  logic [15:0]      train_cycles,
  input  logic [5:0][5:0]  trims,
  input  logic [2:0][7:0]  thresholds,
  input  logic [31:0]      errors_msb,
  input  logic [31:0]      errors_lsb,
  input  logic [31:0]      words_checked,
  input  logic [2:0][7:0]  edge_low,
  input  logic [2:0][7:0]  edge_high,
  input  logic [2:0][8:0]  window,
  input  logic [2:0][11:0] density,
  input  logic [2:0]       rail_upper,
  input  logic [2:0]       rail_lower
);

  localparam logic [5:0] STATUS = 6'd0, TRAIN_TIME = 6'd1, CONTROL = 6'd2, MIN_WINDOW = 6'd3,
                         TRIM_BASE = 6'd4, THR_BASE = 6'd10, ERRORS_MSB = 6'd13, ERRORS_LSB = 6'd14,
                         WORDS = 6'd15, WINDOW_BASE = 6'd16, DENSITY_BASE = 6'd19;

  localparam logic [7:0] MIN_WINDOW_RESET = 8'd8;

  // control strobes and the one writable limit
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart      <= 1'b0;
      clear_errors <= 1'b0;
      min_window   <= MIN_WINDOW_RESET;
    end else begin
      restart      <= reg_we && reg_addr == CONTROL && reg_wdata[0];
      clear_errors <= reg_we && reg_addr == CONTROL && reg_wdata[1];
      if (reg_we && reg_addr == MIN_WINDOW) min_window <= reg_wdata[7:0];
    end

  // read mux
  logic [31:0] selected;

  always_comb begin
    selected = '0;
    case (reg_addr)
      STATUS:     selected = {7'd0, rail_upper, rail_lower, fail_index, 4'd0, fail_code,
                              1'b0, step, locked, busy, train_fail, train_done};
      TRAIN_TIME: selected = {16'd0, train_cycles};
      MIN_WINDOW: selected = {24'd0, min_window};
      ERRORS_MSB: selected = errors_msb;
      ERRORS_LSB: selected = errors_lsb;
      WORDS:      selected = words_checked;
      default:
        if (reg_addr >= TRIM_BASE && reg_addr < TRIM_BASE + 6'd6)
          selected = 32'(signed'(trims[reg_addr - TRIM_BASE]));
        else if (reg_addr >= THR_BASE && reg_addr < THR_BASE + 6'd3)
          selected = 32'(signed'(thresholds[reg_addr - THR_BASE]));
        else if (reg_addr >= WINDOW_BASE && reg_addr < WINDOW_BASE + 6'd3)
          selected = {7'd0, window[reg_addr - WINDOW_BASE], edge_high[reg_addr - WINDOW_BASE],
                      edge_low[reg_addr - WINDOW_BASE]};
        else if (reg_addr >= DENSITY_BASE && reg_addr < DENSITY_BASE + 6'd3)
          selected = {20'd0, density[reg_addr - DENSITY_BASE]};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= selected;

endmodule
