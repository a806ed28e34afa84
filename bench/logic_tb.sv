// Logic testbench, pam4rx_ctrl training on the real-number model, one case a run (+case=NAME)

`timescale 1ps / 1fs

module logic_tb;

  localparam real RESET_RELEASE = 20e-9;
  localparam real CK125_PERIOD = 8e-9;
  localparam int MAX_TRAIN_CYCLES = 40000;
  localparam int TIMEOUT_CYCLES = 31250;
  localparam int SETTLE_WORDS = 8;
  localparam real ROW_US = 200.0;

  // register map
  localparam logic [5:0] STATUS = 6'd0, TRAIN_TIME = 6'd1, CONTROL = 6'd2, MIN_WINDOW = 6'd3,
                         TRIM_BASE = 6'd4, THR_BASE = 6'd10, ERRORS_MSB = 6'd13, ERRORS_LSB = 6'd14,
                         WORDS = 6'd15, WINDOW_BASE = 6'd16, DENSITY_BASE = 6'd19;

  // failure codes
  localparam int TRIM_SATURATED = 2, NO_PLATEAU = 5, NARROW_WINDOW = 8;

  localparam string SLICER_NAMES[3] = '{"hi", "mid", "lo"};
  localparam string LATCH_NAMES[6] = '{"hi_e", "hi_o", "mid_e", "mid_o", "lo_e", "lo_o"};

  // receiver and logic
  logic        rst, rst_n;
  logic [5:0]  trim_hi_e, trim_hi_o, trim_mid_e, trim_mid_o, trim_lo_e, trim_lo_o;
  logic [7:0]  thr_hi, thr_mid, thr_lo;
  logic [1:0]  obs;
  logic        tx_enable;
  logic [15:0] model_data;
  logic        ck250, ck125;
  logic [31:0] word;
  logic        word_valid;
  logic [5:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic        reg_we;
  logic [31:0] reg_rdata;
  logic        train_done, train_fail;

  // The bench can take over any of the logic's outputs to the model, and the data
  // into the logic, to probe the model on its own.
  logic            hold_trims, hold_thresholds, hold_obs, hold_tx, hold_data;
  logic [5:0][5:0] bench_trims;
  logic [2:0][7:0] bench_thresholds;
  logic [1:0]      bench_obs;
  logic            bench_tx;
  logic [15:0]     bench_data;

  logic [5:0][5:0] trims;
  logic [2:0][7:0] thresholds;

  assign trims      = {trim_lo_o, trim_lo_e, trim_mid_o, trim_mid_e, trim_hi_o, trim_hi_e};
  assign thresholds = {thr_lo, thr_mid, thr_hi};

  logic [5:0][5:0] model_trims;
  logic [2:0][7:0] model_thresholds;

  assign model_trims      = hold_trims ? bench_trims : trims;
  assign model_thresholds = hold_thresholds ? bench_thresholds : thresholds;

  pam4rx_model model (
    .rst        (rst),
    .trim_hi_e  (model_trims[0]),
    .trim_hi_o  (model_trims[1]),
    .trim_mid_e (model_trims[2]),
    .trim_mid_o (model_trims[3]),
    .trim_lo_e  (model_trims[4]),
    .trim_lo_o  (model_trims[5]),
    .thr_hi     (model_thresholds[0]),
    .thr_mid    (model_thresholds[1]),
    .thr_lo     (model_thresholds[2]),
    .obs        (hold_obs ? bench_obs : obs),
    .tx_enable  (hold_tx ? bench_tx : tx_enable),
    .data       (model_data),
    .ck250      (ck250),
    .ck125      (ck125)
  );

  pam4rx_ctrl dut (
    .clk        (ck125),
    .rst_n      (rst_n),
    .data       (hold_data ? bench_data : model_data),
    .word       (word),
    .word_valid (word_valid),
    .trim_hi_e  (trim_hi_e),
    .trim_hi_o  (trim_hi_o),
    .trim_mid_e (trim_mid_e),
    .trim_mid_o (trim_mid_o),
    .trim_lo_e  (trim_lo_e),
    .trim_lo_o  (trim_lo_o),
    .thr_hi     (thr_hi),
    .thr_mid    (thr_mid),
    .thr_lo     (thr_lo),
    .obs        (obs),
    .tx_enable  (tx_enable),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .train_done (train_done),
    .train_fail (train_fail)
  );

  // results
  string case_name;
  int    failures;

  task automatic check(string what, bit ok, string detail);
    $display("check %s %s %s", what, ok ? "pass" : "FAIL", detail);
    if (!ok) failures++;
  endtask

  function automatic int signed_code(logic [31:0] value, int bits);
    int code = int'(value & ((1 << bits) - 1));
    return code >= (1 << (bits - 1)) ? code - (1 << bits) : code;
  endfunction

  // register access, inputs changed on the falling edge
  task automatic read_register(input logic [5:0] address, output logic [31:0] value);
    @(negedge ck125);
    reg_addr = address;
    @(posedge ck125);
    @(negedge ck125);
    value = reg_rdata;
  endtask

  task automatic write_register(input logic [5:0] address, input logic [31:0] value);
    @(negedge ck125);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1;
    @(negedge ck125);
    reg_we = 0;
  endtask

  // Errors by the PRBS7 recurrence b[n] = b[n-7] ^ b[n-6] over the received bits, which
  // needs no reference and so stays apart from the logic's own checker.
  function automatic int violations(logic [31:0] current, logic [6:0] tail);
    logic [38:0] stream = {current, tail};
    int total = 0;
    for (int n = 7; n < 39; n++) total += int'(stream[n] ^ stream[n - 7] ^ stream[n - 6]);
    return total;
  endfunction

  task automatic count_violations(input int words, output int total);
    logic [6:0] tail;
    total = 0;
    repeat (SETTLE_WORDS) @(negedge ck125);
    tail = word[31:25];
    repeat (words) begin
      @(negedge ck125);
      total += violations(word, tail);
      tail = word[31:25];
    end
  endtask

  task automatic count_ones(input logic [31:0] mask, input int words, output int total);
    total = 0;
    repeat (SETTLE_WORDS) @(negedge ck125);
    repeat (words) begin
      @(negedge ck125);
      total += $countones(word & mask);
    end
  endtask

  // training
  real released;
  real ended;
  int  end_cycles;

  task automatic release_reset();
    rst       = 1;
    rst_n     = 0;
    #(RESET_RELEASE * 1e12);
    rst   = 0;
    rst_n = 1;
    released = $realtime * 1e-12;
  endtask

  task automatic wait_training();
    end_cycles = 0;
    while (!(train_done || train_fail) && end_cycles < MAX_TRAIN_CYCLES) begin
      @(posedge ck125);
      end_cycles++;
    end
    ended = $realtime * 1e-12;
  endtask

  typedef struct {
    logic [31:0] status;
    int          train_cycles;
    int          trims[6];
    int          thresholds[3];
    int          edge_low[3];
    int          edge_high[3];
    int          window[3];
    int          density[3];
    bit          rail_lower[3];
    bit          rail_upper[3];
    int          min_window;
  } registers_t;

  task automatic read_all(output registers_t found);
    logic [31:0] value;
    read_register(STATUS, found.status);
    read_register(TRAIN_TIME, value);
    found.train_cycles = int'(value);
    read_register(MIN_WINDOW, value);
    found.min_window = int'(value);
    for (int latch = 0; latch < 6; latch++) begin
      read_register(TRIM_BASE + 6'(latch), value);
      found.trims[latch] = signed_code(value, 6);
    end
    for (int slicer = 0; slicer < 3; slicer++) begin
      read_register(THR_BASE + 6'(slicer), value);
      found.thresholds[slicer] = signed_code(value, 8);
      read_register(WINDOW_BASE + 6'(slicer), value);
      found.edge_low[slicer]  = signed_code(value, 8);
      found.edge_high[slicer] = signed_code(value >> 8, 8);
      found.window[slicer]    = int'(value[24:16]);
      read_register(DENSITY_BASE + 6'(slicer), value);
      found.density[slicer]    = int'(value[11:0]);
      found.rail_lower[slicer] = found.status[19 + slicer];
      found.rail_upper[slicer] = found.status[22 + slicer];
    end
  endtask

  function automatic int fail_code(registers_t found);
    return int'(found.status[15:8]);
  endfunction

  function automatic int fail_index(registers_t found);
    return int'(found.status[18:16]);
  endfunction

  task automatic print_codes(registers_t found);
    foreach (LATCH_NAMES[latch])
      $display("code trim_%s = %0d", LATCH_NAMES[latch], found.trims[latch]);
    foreach (SLICER_NAMES[slicer]) begin
      string rails = "";
      if (found.rail_lower[slicer]) rails = {rails, ", lower rail"};
      if (found.rail_upper[slicer]) rails = {rails, ", upper rail"};
      $display("code thr_%s = %0d window %0d to %0d (%0d codes%s) density %0d of 2032",
               SLICER_NAMES[slicer], found.thresholds[slicer], found.edge_low[slicer],
               found.edge_high[slicer], found.window[slicer], rails, found.density[slicer]);
    end
  endtask

  // checks of a finished training
  task automatic check_trained(registers_t found);
    real train_us = (ended - released) * 1e6;
    real register_us = found.train_cycles * CK125_PERIOD * 1e6;
    int  errors_msb, errors_lsb, words, seen;
    logic [31:0] value;

    check("done", train_done && !train_fail,
          $sformatf("done %0d fail %0d code %0d after %0d cycles", train_done, train_fail, fail_code(found), end_cycles));
    $display("figure train_us = %.3f", train_us);
    check("train_time_row", train_us <= ROW_US, $sformatf("%.2f us against %.0f us", train_us, ROW_US));

    // the register counts from the synchronised release, so it may trail by the clocks' start
    check("train_time_register", register_us <= train_us && register_us > train_us - 0.2,
          $sformatf("register %.3f us, bench %.3f us", register_us, train_us));

    for (int slicer = 0; slicer < 3; slicer++) begin
      int centre = (found.edge_low[slicer] + found.edge_high[slicer]) >>> 1;
      check($sformatf("window_%s", SLICER_NAMES[slicer]), found.window[slicer] >= found.min_window
            && found.window[slicer] == found.edge_high[slicer] - found.edge_low[slicer] + 1,
            $sformatf("%0d codes, %0d to %0d, minimum %0d", found.window[slicer], found.edge_low[slicer],
                      found.edge_high[slicer], found.min_window));
      check($sformatf("centred_%s", SLICER_NAMES[slicer]), found.thresholds[slicer] == centre,
            $sformatf("code %0d, middle of its own edges %0d", found.thresholds[slicer], centre));
    end
    check("threshold_order", found.thresholds[2] < found.thresholds[1] && found.thresholds[1] < found.thresholds[0],
          $sformatf("lo %0d, mid %0d, hi %0d", found.thresholds[2], found.thresholds[1], found.thresholds[0]));

    // error-free afterwards, by the logic's totals and by the bench's own count
    write_register(CONTROL, 32'h2);
    count_violations(508, seen);
    read_register(ERRORS_MSB, value);
    errors_msb = int'(value);
    read_register(ERRORS_LSB, value);
    errors_lsb = int'(value);
    read_register(WORDS, value);
    words = int'(value);
    check("error_free", errors_msb == 0 && errors_lsb == 0 && words >= 508 && seen == 0,
          $sformatf("%0d msb and %0d lsb errors in %0d words, bench %0d recurrence errors",
                    errors_msb, errors_lsb, words, seen));
  endtask

  task automatic check_failed(registers_t found, int code, int index, int latest_cycles);
    real fail_us = (ended - released) * 1e6;
    check("failed", train_fail && !train_done,
          $sformatf("done %0d fail %0d after %0d cycles", train_done, train_fail, end_cycles));
    check("failure_code", fail_code(found) == code && (index < 0 || fail_index(found) == index),
          $sformatf("code %0d index %0d, expected %0d index %0d", fail_code(found), fail_index(found), code, index));
    check("failure_in_time", end_cycles <= latest_cycles,
          $sformatf("%0d cycles (%.2f us), latest %0d", end_cycles, fail_us, latest_cycles));
    check("reported_time_out", found.train_cycles == TIMEOUT_CYCLES,
          $sformatf("training time register %0d cycles", found.train_cycles));
    $display("figure fail_us = %.3f", fail_us);
  endtask

  // exhaustive scans with noise off, for the centring case
  task automatic scan_trims(registers_t found);
    int ones[64];
    hold_tx          = 1;
    bench_tx         = 0;
    hold_thresholds  = 1;
    bench_thresholds = '0;
    hold_trims       = 1;
    hold_obs         = 1;
    for (int latch = 0; latch < 6; latch++) bench_trims[latch] = 6'(found.trims[latch]);
    repeat (64) @(negedge ck125);

    for (int latch = 0; latch < 6; latch++) begin
      logic [31:0] mask;
      int last = -33;
      int changes = 0;
      bench_obs = latch < 2 ? 2'b01 : (latch >= 4 ? 2'b10 : 2'b00);
      mask = latch >= 2 && latch < 4 ? 32'h1111_1111 : 32'h2222_2222;
      if (latch % 2 == 1) mask = mask << 2;
      for (int code = -32; code < 32; code++) begin
        bench_trims[latch] = 6'(code);
        count_ones(mask, 16, ones[code + 32]);
      end
      for (int code = -32; code < 32; code++) begin
        if (ones[code + 32] >= 64) last = code;
        if (code > -32 && (ones[code + 32] >= 64) != (ones[code + 31] >= 64)) changes++;
      end
      check($sformatf("trim_%s", LATCH_NAMES[latch]),
            changes == 1 && (found.trims[latch] == last || found.trims[latch] == last + 1),
            $sformatf("trained %0d, last code reading ones %0d, %0d changes over the range",
                      found.trims[latch], last, changes));
      bench_trims[latch] = 6'(found.trims[latch]);
    end

    hold_trims      = 0;
    hold_obs        = 0;
    hold_thresholds = 0;
    hold_tx         = 0;
    repeat (64) @(negedge ck125);
  endtask

  task automatic scan_thresholds(registers_t found);
    bit clean[256];
    hold_thresholds = 1;
    for (int slicer = 0; slicer < 3; slicer++) bench_thresholds[slicer] = 8'(found.thresholds[slicer]);

    for (int slicer = 0; slicer < 3; slicer++) begin
      int run_start = 0, best_start = 0, best_length = 0, expected_centre;
      for (int code = -128; code < 128; code++) begin
        int seen;
        bench_thresholds[slicer] = 8'(code);
        count_violations(16, seen);
        clean[code + 128] = seen == 0;
      end
      bench_thresholds[slicer] = 8'(found.thresholds[slicer]);

      // longest error-free run
      for (int index = 0; index < 256; index++)
        if (clean[index]) begin
          if (index == 0 || !clean[index - 1]) run_start = index;
          if (index - run_start + 1 > best_length) begin
            best_length = index - run_start + 1;
            best_start  = run_start;
          end
        end
      expected_centre = (2 * best_start + best_length - 1 - 256) >>> 1;
      $display("scan thr_%s error-free %0d to %0d", SLICER_NAMES[slicer], best_start - 128,
               best_start + best_length - 1 - 128);
      check($sformatf("edges_%s", SLICER_NAMES[slicer]),
            found.edge_low[slicer] == best_start - 128 && found.edge_high[slicer] == best_start + best_length - 1 - 128
            && found.window[slicer] == best_length,
            $sformatf("logic %0d to %0d (%0d), bench %0d to %0d (%0d)", found.edge_low[slicer],
                      found.edge_high[slicer], found.window[slicer], best_start - 128,
                      best_start + best_length - 1 - 128, best_length));
      check($sformatf("centre_%s", SLICER_NAMES[slicer]), found.thresholds[slicer] == expected_centre,
            $sformatf("logic %0d, bench %0d", found.thresholds[slicer], expected_centre));
      check($sformatf("rails_%s", SLICER_NAMES[slicer]),
            found.rail_lower[slicer] == (best_start == 0) && found.rail_upper[slicer] == (best_start + best_length == 256),
            $sformatf("logic lower %0d upper %0d", found.rail_lower[slicer], found.rail_upper[slicer]));
    end
    hold_thresholds = 0;
  endtask

  // densities and both sides of every eye, through obs, at the trained codes
  task automatic check_densities(registers_t found);
    real targets[3] = '{32.0 / 127, 64.0 / 127, 96.0 / 127};
    logic [1:0] selects[3] = '{2'b01, 2'b00, 2'b10};
    logic [31:0] masks[3] = '{32'haaaa_aaaa, 32'h5555_5555, 32'haaaa_aaaa};

    for (int slicer = 0; slicer < 3; slicer++) begin
      real logic_density = found.density[slicer] / 2032.0;
      real bench_density;
      int ones;
      hold_obs  = 1;
      bench_obs = selects[slicer];
      count_ones(masks[slicer], 127, ones);
      bench_density = ones / 2032.0;
      check($sformatf("density_%s", SLICER_NAMES[slicer]),
            logic_density - targets[slicer] <= 0.02 && targets[slicer] - logic_density <= 0.02
            && bench_density - targets[slicer] <= 0.02 && targets[slicer] - bench_density <= 0.02,
            $sformatf("logic %.2f %%, bench %.2f %%, PRBS7 %.2f %%", 100 * logic_density,
                      100 * bench_density, 100 * targets[slicer]));
    end
    hold_obs = 0;

    hold_thresholds = 1;
    for (int slicer = 0; slicer < 3; slicer++) bench_thresholds[slicer] = 8'(found.thresholds[slicer]);
    // with noise on, one code past an edge may stay clean for a while, so two are tried
    for (int slicer = 0; slicer < 3; slicer++) begin
      int above[2] = '{0, 0};
      int below[2] = '{0, 0};
      for (int step = 0; step < 2; step++) begin
        if (!found.rail_upper[slicer]) begin
          bench_thresholds[slicer] = 8'(found.edge_high[slicer] + 1 + step);
          count_violations(64, above[step]);
        end
        if (!found.rail_lower[slicer]) begin
          bench_thresholds[slicer] = 8'(found.edge_low[slicer] - 1 - step);
          count_violations(64, below[step]);
        end
      end
      bench_thresholds[slicer] = 8'(found.thresholds[slicer]);
      check($sformatf("both_sides_%s", SLICER_NAMES[slicer]),
            !found.rail_upper[slicer] && !found.rail_lower[slicer] && above[0] + above[1] > 0 && below[0] + below[1] > 0,
            $sformatf("errors one and two codes above the window %0d and %0d, below it %0d and %0d",
                      above[0], above[1], below[0], below[1]));
    end
    hold_thresholds = 0;
  endtask

  // R9: one +3 symbol, driven straight into the logic, must land on its own word bits
  int pair;
  bit pattern_on;

  // After a rising edge the next window goes to the falling edge, which fills the low
  // half of word pair. After a falling edge it goes to the rising edge and the high half.
  always @(ck125)
    if (pattern_on) begin
      logic low_half;
      low_half = ck125;
      if (low_half) pair++;
      #(2e-9 * 1e12);
      bench_data = '0;
      if (low_half && pair == 10) bench_data = 16'h0400;
      if (!low_half && pair == 13) bench_data = 16'h0010;
    end

  task automatic check_symbol_order();
    int marks_low = 0, marks_high = 0, others = 0;
    pair       = 0;
    bench_data = '0;
    hold_data  = 1;
    pattern_on = 1;
    repeat (40) begin
      @(negedge ck125);
      if (pair >= 3)
        case (word)
          32'h0000_0400: marks_low++;
          32'h0010_0000: marks_high++;
          32'h0000_0000: ;
          default: begin
            others++;
            $display("word %08h", word);
          end
        endcase
    end
    pattern_on = 0;
    hold_data  = 0;
    check("plus3_symbol", marks_low == 1 && marks_high == 1 && others == 0,
          $sformatf("symbol 5 of the early window %0d times as word[10], symbol 2 of the late one %0d times as word[20], %0d other words",
                    marks_low, marks_high, others));
  endtask

  // with lsb held at 0 only the even word bits may carry ones
  task automatic check_lsb_positions();
    int lsb_ones, msb_ones;
    hold_obs  = 1;
    bench_obs = 2'b11;
    count_ones(32'haaaa_aaaa, 64, lsb_ones);
    count_ones(32'h5555_5555, 64, msb_ones);
    hold_obs = 0;
    check("msb_positions", lsb_ones == 0 && msb_ones > 400 && msb_ones < 624,
          $sformatf("with lsb held at 0: %0d ones on odd word bits, %0d on even ones", lsb_ones, msb_ones));
  endtask

  // the word stream against the bench's own Gray PRBS7, symbol k as bits 2k and 2k+1
  task automatic check_prbs_alignment();
    bit reference[127];
    logic [6:0] state = 7'h7f;
    logic [31:0] words[8];
    int found_phases = 0;
    for (int n = 0; n < 127; n++) begin
      reference[n] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    for (int index = 0; index < 8; index++) begin
      @(negedge ck125);
      words[index] = word;
    end
    for (int phase = 0; phase < 127; phase++) begin
      bit same = 1;
      for (int index = 0; index < 8; index++)
        for (int position = 0; position < 32; position++)
          if (words[index][position] != reference[(phase + 32 * index + position) % 127]) same = 0;
      found_phases += int'(same);
    end
    check("prbs_alignment", found_phases == 1, $sformatf("%0d phases of the bench's PRBS7 match 8 words", found_phases));
  endtask

  // Training trace. Every finished window count is written with the codes it was taken
  // at, and the trained codes once more at the end (kind 2).
  int trace_file;
  bit traced_end;

  always @(negedge ck125)
    if (trace_file != 0 && (dut.counter.done || (train_done && !traced_end))) begin
      $fdisplay(trace_file, "%.4f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d",
                ($realtime * 1e-12 - released) * 1e6, dut.step, obs, tx_enable,
                signed_code(32'(trim_hi_e), 6), signed_code(32'(trim_hi_o), 6),
                signed_code(32'(trim_mid_e), 6), signed_code(32'(trim_mid_o), 6),
                signed_code(32'(trim_lo_e), 6), signed_code(32'(trim_lo_o), 6),
                signed_code(32'(thr_hi), 8), signed_code(32'(thr_mid), 8), signed_code(32'(thr_lo), 8),
                dut.counter.done ? int'(dut.counter.errors) : 2, dut.counter.done ? int'(dut.counter.count) : 0);
      if (train_done) traced_end = 1;
    end

  initial begin
    registers_t found;
    string trace_path;

    failures         = 0;
    trace_file       = 0;
    traced_end       = 0;
    hold_trims       = 0;
    hold_thresholds  = 0;
    hold_obs         = 0;
    hold_tx          = 0;
    hold_data        = 0;
    bench_trims      = '0;
    bench_thresholds = '0;
    bench_obs        = '0;
    bench_tx         = 0;
    bench_data       = '0;
    pattern_on       = 0;
    pair             = 0;
    reg_addr         = '0;
    reg_wdata        = '0;
    reg_we           = 0;
    released         = 0.0;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME given");
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "logic_tb: cannot write %s", trace_path);
      $fdisplay(trace_file, "time_us,step,obs,tx_enable,trim_hi_e,trim_hi_o,trim_mid_e,trim_mid_o,trim_lo_e,trim_lo_o,thr_hi,thr_mid,thr_lo,kind,count");
    end
    $display("case %s", case_name);

    case (case_name)

      "normal", "trace": begin
        release_reset();
        wait_training();
        read_all(found);
        print_codes(found);
        check_trained(found);
      end

      "centring": begin
        release_reset();
        wait_training();
        read_all(found);
        print_codes(found);
        check_trained(found);
        scan_thresholds(found);
        scan_trims(found);
      end

      "densities": begin
        release_reset();
        wait_training();
        read_all(found);
        print_codes(found);
        check_trained(found);
        check_densities(found);
      end

      "dac_reach": begin
        release_reset();
        wait_training();
        read_all(found);
        print_codes(found);
        check_trained(found);
      end

      "offset_reach": begin
        release_reset();
        wait_training();
        read_all(found);
        print_codes(found);
        foreach (LATCH_NAMES[latch])
          check($sformatf("inside_%s", LATCH_NAMES[latch]), found.trims[latch] > -32 && found.trims[latch] < 31,
                $sformatf("trim %0d, end codes -32 and 31", found.trims[latch]));
        check_trained(found);
      end

      "trim_beyond": begin
        int latch;
        if (!$value$plusargs("latch=%d", latch)) $fatal(1, "logic_tb: trim_beyond needs +latch=N");
        release_reset();
        wait_training();
        read_all(found);
        print_codes(found);
        check_failed(found, TRIM_SATURATED, latch, 256 + 3000);
      end

      "closed_eye": begin
        release_reset();
        wait_training();
        read_all(found);
        print_codes(found);
        check_failed(found, NARROW_WINDOW, -1, 256 + 3000 + 4000 + 1024 + 4000);
      end

      "stuck_idle": begin
        release_reset();
        wait_training();
        read_all(found);
        print_codes(found);
        check_failed(found, NO_PLATEAU, 0, 256 + 3000 + 4000);
        check("asked_far_end", tx_enable, $sformatf("tx_enable %0d while the far end stays idle", tx_enable));
      end

      "reset_midway": begin
        logic outputs_reset;
        release_reset();
        repeat (3000) @(posedge ck125);
        check("midway", dut.step == 3'd3, $sformatf("sequencer step %0d when reset is asserted", dut.step));

        // assert between clock edges, and release after a few cycles
        #(1.3e-9 * 1e12);
        rst_n = 0;
        #(0.1e-9 * 1e12);
        outputs_reset = !tx_enable && !train_done && !train_fail && obs == 2'b00 && trims == '0
                        && thresholds == '0 && word == '0 && !word_valid;
        check("reset_outputs", outputs_reset, "outputs at their reset values straight after the asynchronous reset");
        repeat (5) @(posedge ck125);
        #(3.1e-9 * 1e12);
        rst_n = 1;
        released = $realtime * 1e-12;
        wait_training();
        read_all(found);
        print_codes(found);
        check_trained(found);
      end

      "symbol_order": begin
        release_reset();
        check_symbol_order();
        write_register(CONTROL, 32'h1);
        released = $realtime * 1e-12;
        repeat (2) @(posedge ck125);
        wait_training();
        read_all(found);
        print_codes(found);
        check_trained(found);
        check_prbs_alignment();
        check_lsb_positions();
      end

      default: $fatal(1, "logic_tb: no case %s", case_name);
    endcase

    if (trace_file != 0) $fclose(trace_file);
    $display("case_end %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
