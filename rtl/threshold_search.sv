// Threshold acquisition and centring for the three slicers (index 0 hi, 1 mid, 2 lo).
// Acquisition runs with the transmitter on but before lock. Two successive
// approximations on the slicer's own ones density find where it enters and leaves its
// PRBS7 plateau, and the middle of the plateau is kept. Centring runs with the checker
// locked and bisects each threshold up and down from there to the last error-free
// codes, then sets it to the middle of that window, rounded down.

module threshold_search #(
  parameter int SEARCH_WORDS  = 32,
  parameter int RECORD_WORDS  = 127,
  parameter int TX_WAIT       = 128,
  parameter int PLATEAU_CODES = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             acquire,
  input  logic             centre,
  input  logic [7:0]       min_window,
  input  logic             measure_done,
  input  logic [11:0]      count,
  output logic             measure_start,
  output logic             measure_errors,
  output logic [31:0]      measure_mask,
  output logic [6:0]       measure_words,
  output logic [1:0]       obs,
  output logic [2:0][7:0]  thresholds,
  output logic [2:0][7:0]  edge_low,
  output logic [2:0][7:0]  edge_high,
  output logic [2:0][8:0]  window,
  output logic [2:0][11:0] density,
  output logic [2:0]       rail_upper,
  output logic [2:0]       rail_lower,
  output logic             acquired,
  output logic             centred,
  output logic             no_plateau,
  output logic             narrow,
  output logic [1:0]       slicer
);

  // PRBS7 holds 32, 64 and 96 of its 127 symbols above the hi, mid and lo thresholds.
  // A 32-word search window is four periods and four symbols, so its count can sit up
  // to four above the whole-period value, and the targets are set two above it.
  localparam int SEARCH_PERIODS = 16 * SEARCH_WORDS / 127;
  localparam int RECORD_PERIODS = 16 * RECORD_WORDS / 127;
  localparam int SEARCH_TOL     = 16 * SEARCH_WORDS / 50;
  localparam int RECORD_TOL     = 16 * RECORD_WORDS / 50;

  typedef enum logic [2:0] {IDLE, WAIT_TX, MEASURE, ACQUIRED, CENTRED, FAILED} state_t;
  typedef enum logic [2:0] {ENTER, LEAVE, RECORD, HOME, UP_RAIL, UP, DOWN_RAIL, DOWN} purpose_t;

  state_t            state;
  purpose_t          purpose;
  logic [7:0]        wait_count;
  logic [2:0]        bit_index;
  logic [7:0]        code;            // offset binary during acquisition
  logic [8:0]        plateau_start;
  logic signed [8:0] low, high;       // low is error-free going up, high going down
  logic signed [8:0] probe;
  logic signed [8:0] home;
  logic signed [8:0] upper;

  // acquisition decisions
  logic [11:0] search_target, record_target;
  logic [7:0]  trial, kept;
  logic        above_plateau, reaches_plateau, record_ok, plateau_short;
  logic [7:0]  plateau_middle;

  always_comb begin
    search_target   = 12'(SEARCH_PERIODS * 32 * (32'(slicer) + 1) + 2);
    record_target   = 12'(RECORD_PERIODS * 32 * (32'(slicer) + 1));
    above_plateau   = count > search_target + 12'(SEARCH_TOL);
    reaches_plateau = count + 12'(SEARCH_TOL) >= search_target;
    record_ok       = count <= record_target + 12'(RECORD_TOL) && count + 12'(RECORD_TOL) >= record_target;
    trial           = code | (8'd1 << bit_index);
    kept            = (purpose == ENTER ? above_plateau : reaches_plateau) ? trial : code;
    plateau_short   = 9'(kept) + 9'd1 < plateau_start + 9'(PLATEAU_CODES);
    plateau_middle  = 8'((10'(plateau_start) + 10'(kept)) >> 1);
  end

  // edge search decisions
  logic                clean, bracketed;
  logic signed [8:0]   bound_low, bound_high, midpoint, lower;
  logic [7:0]          centre_code;
  logic [8:0]          span;

  always_comb begin
    clean      = count == '0;
    bound_low  = low;
    bound_high = high;
    case (purpose)
      UP_RAIL:   begin bound_low = home; bound_high = 9'sd127; end
      DOWN_RAIL: begin bound_low = -9'sd128; bound_high = home; end
      UP:        if (clean) bound_low = probe; else bound_high = probe;
      DOWN:      if (clean) bound_high = probe; else bound_low = probe;
      default: ;
    endcase
    bracketed   = bound_high - bound_low <= 9'sd1;
    midpoint    = (bound_low + bound_high) >>> 1;
    lower       = (purpose == DOWN_RAIL && clean) ? -9'sd128 : bound_high;
    centre_code = 8'((10'(upper) + 10'(lower)) >>> 1);
    span        = 9'(upper - lower + 9'sd1);
  end

  // measurement set-up
  always_comb begin
    measure_errors = purpose != ENTER && purpose != LEAVE && purpose != RECORD;
    measure_words  = purpose == RECORD ? 7'(RECORD_WORDS) : 7'(SEARCH_WORDS);
    measure_mask   = slicer == 2'd1 ? 32'h5555_5555 : 32'haaaa_aaaa;
    obs            = 2'b00;
    if (!measure_errors && slicer == 2'd0) obs = 2'b01;
    if (!measure_errors && slicer == 2'd2) obs = 2'b10;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      purpose       <= ENTER;
      wait_count    <= '0;
      bit_index     <= '0;
      code          <= '0;
      plateau_start <= '0;
      low           <= '0;
      high          <= '0;
      probe         <= '0;
      home          <= '0;
      upper         <= '0;
      slicer        <= '0;
      thresholds    <= '0;
      edge_low      <= '0;
      edge_high     <= '0;
      window        <= '0;
      density       <= '0;
      rail_upper    <= '0;
      rail_lower    <= '0;
      measure_start <= 1'b0;
      acquired      <= 1'b0;
      centred       <= 1'b0;
      no_plateau    <= 1'b0;
      narrow        <= 1'b0;
    end else begin
      measure_start <= 1'b0;

      if (clear) begin
        state      <= IDLE;
        purpose    <= ENTER;
        slicer     <= '0;
        thresholds <= '0;
        edge_low   <= '0;
        edge_high  <= '0;
        window     <= '0;
        density    <= '0;
        rail_upper <= '0;
        rail_lower <= '0;
        acquired   <= 1'b0;
        centred    <= 1'b0;
        no_plateau <= 1'b0;
        narrow     <= 1'b0;
      end else if (acquire) begin
        state      <= WAIT_TX;
        wait_count <= 8'(TX_WAIT);
      end else if (centre) begin
        state         <= MEASURE;
        purpose       <= HOME;
        slicer        <= '0;
        home          <= 9'(signed'(thresholds[0]));
        measure_start <= 1'b1;
      end else
        case (state)

          WAIT_TX:
            if (wait_count == 8'd1) begin
              state         <= MEASURE;
              purpose       <= ENTER;
              slicer        <= '0;
              code          <= '0;
              bit_index     <= 3'd7;
              thresholds[0] <= 8'h00;
              measure_start <= 1'b1;
            end else
              wait_count <= wait_count - 8'd1;

          MEASURE:
            if (measure_done) begin
              measure_start <= 1'b1;
              case (purpose)

                // last code above the plateau, then last code still on it
                ENTER, LEAVE:
                  if (bit_index != 3'd0) begin
                    code               <= kept;
                    bit_index          <= bit_index - 3'd1;
                    thresholds[slicer] <= (kept | (8'd1 << (bit_index - 3'd1))) ^ 8'h80;
                  end else if (purpose == ENTER) begin
                    plateau_start      <= 9'(kept) + 9'd1;
                    purpose            <= LEAVE;
                    code               <= '0;
                    bit_index          <= 3'd7;
                    thresholds[slicer] <= 8'h00;
                  end else if (plateau_short) begin
                    state         <= FAILED;
                    no_plateau    <= 1'b1;
                    measure_start <= 1'b0;
                  end else begin
                    purpose            <= RECORD;
                    thresholds[slicer] <= plateau_middle ^ 8'h80;
                  end

                // density over whole PRBS7 periods at the acquired code
                RECORD: begin
                  density[slicer] <= count;
                  if (!record_ok) begin
                    state         <= FAILED;
                    no_plateau    <= 1'b1;
                    measure_start <= 1'b0;
                  end else if (slicer == 2'd2) begin
                    state         <= ACQUIRED;
                    acquired      <= 1'b1;
                    measure_start <= 1'b0;
                  end else begin
                    slicer                 <= slicer + 2'd1;
                    purpose                <= ENTER;
                    code                   <= '0;
                    bit_index              <= 3'd7;
                    thresholds[slicer + 1] <= 8'h00;
                  end
                end

                // the acquired code must itself be error-free
                HOME:
                  if (!clean) begin
                    state          <= FAILED;
                    narrow         <= 1'b1;
                    window[slicer] <= '0;
                    measure_start  <= 1'b0;
                  end else begin
                    purpose            <= UP_RAIL;
                    probe              <= 9'sd127;
                    thresholds[slicer] <= 8'd127;
                  end

                // upper edge
                UP_RAIL, UP:
                  if (purpose == UP_RAIL && clean) begin
                    upper              <= 9'sd127;
                    rail_upper[slicer] <= 1'b1;
                    purpose            <= DOWN_RAIL;
                    thresholds[slicer] <= 8'h80;
                  end else if (bracketed) begin
                    upper              <= bound_low;
                    purpose            <= DOWN_RAIL;
                    thresholds[slicer] <= 8'h80;
                  end else begin
                    low                <= bound_low;
                    high               <= bound_high;
                    purpose            <= UP;
                    probe              <= midpoint;
                    thresholds[slicer] <= midpoint[7:0];
                  end

                // lower edge, then the centre of the window
                DOWN_RAIL, DOWN:
                  if ((purpose == DOWN_RAIL && clean) || bracketed) begin
                    if (purpose == DOWN_RAIL && clean) rail_lower[slicer] <= 1'b1;
                    edge_low[slicer]   <= lower[7:0];
                    edge_high[slicer]  <= upper[7:0];
                    window[slicer]     <= span;
                    thresholds[slicer] <= centre_code;
                    if (span < 9'(min_window)) begin
                      state         <= FAILED;
                      narrow        <= 1'b1;
                      measure_start <= 1'b0;
                    end else if (slicer == 2'd2) begin
                      state         <= CENTRED;
                      centred       <= 1'b1;
                      measure_start <= 1'b0;
                    end else begin
                      slicer  <= slicer + 2'd1;
                      purpose <= HOME;
                      home    <= 9'(signed'(thresholds[slicer + 1]));
                    end
                  end else begin
                    low                <= bound_low;
                    high               <= bound_high;
                    purpose            <= DOWN;
                    probe              <= midpoint;
                    thresholds[slicer] <= midpoint[7:0];
                  end

                default: measure_start <= 1'b0;
              endcase
            end

          default: ;
        endcase
    end

endmodule
