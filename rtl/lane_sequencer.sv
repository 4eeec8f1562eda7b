// Bring-up, calibration and mode sequencer of one lane with its static controls.
`timescale 1ps/1ps

module lane_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // CONTROL AND COUNTS
  input  logic        start,
  input  logic [1:0]  ratio_select,
  input  logic        idle_request,
  input  logic        prbs_enable,
  input  logic [1:0]  pattern,
  input  logic [3:0]  word_source,     // synchronised pattern, enable and constant word of the core
  input  logic        clock_present,
  input  logic [15:0] wake_count,
  input  logic [15:0] clock_timeout,
  input  logic [15:0] bias_wait,
  input  logic [19:0] step_timeout,
  input  logic [23:0] offset_codes,    // four 6-bit fields, by ratio
  input  logic [23:0] tap_codes,
  input  logic [23:0] trim_codes,      // parked, then the tap configuration of each ratio

  // RATE, FROM THE SHARED PART
  input  logic        rate_steady,
  input  logic        rate_park,
  input  logic        rate_release,
  input  logic        settling,
  output logic        busy,
  output logic        calibrating,     // in CMP_TRIM, OFFSET or TAP
  output logic        active,
  output logic        in_rate,

  // STATUS AND CODE WRITES
  output logic [3:0]  state,
  output logic [3:0]  fail_code,
  output logic [1:0]  fail_ratio,
  output logic        words_valid,
  output logic        calibration_started,
  output logic        offset_write,
  output logic        tap_write,
  output logic        trim_write,
  output logic [1:0]  write_index,
  output logic [5:0]  write_code,

  // LANE
  input  logic        cmpout,          // synchronised
  output logic        constant_ones,
  output logic        idle,
  output logic [3:0]  post,
  output logic [11:0] calmask,
  output logic [5:0]  offset,
  output logic [5:0]  tap,
  output logic [5:0]  cmptrim,
  output logic        cmpclk,
  output logic [1:0]  cmpswap
);

  // STATES AND FAIL CODES
  localparam logic [3:0] OFF        = 4'd0;
  localparam logic [3:0] WAIT_CLOCK = 4'd1;
  localparam logic [3:0] BIAS_WAIT  = 4'd2;
  localparam logic [3:0] CMP_TRIM   = 4'd3;
  localparam logic [3:0] OFFSET     = 4'd4;
  localparam logic [3:0] TAP        = 4'd5;
  localparam logic [3:0] RUN        = 4'd6;
  localparam logic [3:0] IDLE       = 4'd7;
  localparam logic [3:0] RATE       = 4'd8;
  localparam logic [3:0] FAIL       = 4'd9;
  localparam logic [3:0] WAKE       = 4'd10;

  localparam logic [3:0] FAIL_NONE    = 4'd0;
  localparam logic [3:0] FAIL_CLOCK   = 4'd1;
  localparam logic [3:0] FAIL_TRIM    = 4'd2;
  localparam logic [3:0] FAIL_OFFSET  = 4'd3;
  localparam logic [3:0] FAIL_TAP     = 4'd4;
  localparam logic [3:0] FAIL_TIMEOUT = 4'd5;

  localparam logic [1:0] SWAP_STRAIGHT = 2'b00;
  localparam logic [1:0] SWAP_CROSSED  = 2'b01;
  localparam logic [1:0] SWAP_TXP      = 2'b10;

  // RATIO TABLES
  function automatic logic [3:0] post_enables(input logic [1:0] ratio);
    case (ratio)
      2'd0:    return 4'b0000;
      2'd1:    return 4'b0011;
      2'd2:    return 4'b0111;
      default: return 4'b1111;
    endcase
  endfunction

  function automatic logic [2:0] last_subset(input logic [1:0] ratio);
    case (ratio)
      2'd1:    return 3'd4;
      2'd2:    return 3'd2;
      default: return 3'd1;
    endcase
  endfunction

  // Main pairs kept on for one k-slice subset, bit i is slice i+1
  function automatic logic [11:0] subset_slices(input logic [1:0] ratio, input logic [2:0] subset);
    case ({ratio, subset})
      {2'd1, 3'd0}: return 12'h003;
      {2'd1, 3'd1}: return 12'h00c;
      {2'd1, 3'd2}: return 12'h030;
      {2'd1, 3'd3}: return 12'h0c0;
      {2'd1, 3'd4}: return 12'hc00;
      {2'd2, 3'd0}: return 12'h007;
      {2'd2, 3'd1}: return 12'h038;
      {2'd2, 3'd2}: return 12'h8c0;
      {2'd3, 3'd0}: return 12'h00f;
      {2'd3, 3'd1}: return 12'h0f0;
      default:      return 12'hfff;
    endcase
  endfunction

  function automatic logic [5:0] field(input logic [23:0] codes, input logic [1:0] index);
    return codes[6 * index +: 6];
  endfunction

  function automatic logic [5:0] sign_magnitude(input logic signed [6:0] value);
    return value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
  endfunction

  // SEQUENCER REGISTERS
  logic [1:0]  ratio;          // ratio under calibration
  logic [2:0]  subset;
  logic        crossed;        // search in swap 01
  logic        retrim;         // comparator trim in the tap configuration
  logic signed [10:0] sum;
  logic [19:0] timer;
  logic        search_start;
  logic        divide_start;

  logic [3:0]  next_state;
  logic [3:0]  next_fail_code;
  logic [1:0]  next_fail_ratio;
  logic [1:0]  next_ratio;
  logic [2:0]  next_subset;
  logic        next_crossed;
  logic        next_retrim;
  logic signed [10:0] next_sum;
  logic        next_search_start;
  logic        next_divide_start;

  logic              search_done;
  logic              search_found;
  logic signed [6:0] search_code;
  logic              divide_done;
  logic signed [6:0] mean;
  logic [3:0]        divisor;

  // Words are valid once the core's own report shows the run word that the host selected, which
  // is at least two hclk cycles after the constant word and the tap configuration are released.
  assign words_valid = state == RUN && !constant_ones && rate_steady
                       && word_source == {pattern, prbs_enable, 1'b0};
  assign calibrating = state == CMP_TRIM || state == OFFSET || state == TAP;
  assign busy        = calibrating || state == WAIT_CLOCK || state == BIAS_WAIT;
  assign active      = state == RUN || state == IDLE || state == WAKE || state == RATE;
  assign in_rate     = state == RATE;
  assign divisor     = state == TAP ? {last_subset(ratio), 1'b0} + 4'd2 : 4'd2;

  lane_search search (
    .clk    (clk),
    .rst_n  (rst_n),
    .abort  (!calibrating),
    .start  (search_start),
    .cmpout (cmpout),
    .cmpclk (cmpclk),
    .code   (search_code),
    .done   (search_done),
    .found  (search_found)
  );

  lane_divider average (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (sum),
    .divisor  (divisor),
    .done     (divide_done),
    .quotient (mean)
  );

  // NEXT STATE
  always_comb begin
    next_state          = state;
    next_fail_code      = fail_code;
    next_fail_ratio     = fail_ratio;
    next_ratio          = ratio;
    next_subset         = subset;
    next_crossed        = crossed;
    next_retrim         = retrim;
    next_sum            = sum;
    next_search_start   = 1'b0;
    next_divide_start   = 1'b0;
    calibration_started = 1'b0;
    offset_write        = 1'b0;
    tap_write           = 1'b0;
    trim_write          = 1'b0;
    write_index         = ratio;
    write_code          = sign_magnitude(search_code);

    case (state)
      // OFF and FAIL leave on start alone
      OFF, FAIL: ;

      WAIT_CLOCK:
        if (clock_present) begin
          next_state = BIAS_WAIT;
        end else if (timer >= {4'd0, clock_timeout}) begin
          next_state     = FAIL;
          next_fail_code = FAIL_CLOCK;
        end

      // Calibration never starts while the other lanes are parked for a rate change or the clocks
      // settle after it, so a start in PARK does not hold the parked lanes through a calibration.
      BIAS_WAIT:
        if (timer >= {4'd0, bias_wait} && !rate_park && !settling) begin
          next_state          = CMP_TRIM;
          next_ratio          = 2'd0;
          next_search_start   = 1'b1;
          calibration_started = 1'b1;
        end

      CMP_TRIM:
        if (search_done) begin
          if (!search_found) begin
            next_state     = FAIL;
            next_fail_code = FAIL_TRIM;
          end else begin
            trim_write        = 1'b1;
            next_state        = OFFSET;
            next_crossed      = 1'b0;
            next_search_start = 1'b1;
          end
        end

      OFFSET:
        if (search_done) begin
          if (!search_found) begin
            next_state     = FAIL;
            next_fail_code = FAIL_OFFSET;
          end else if (!crossed) begin
            next_sum          = 11'(search_code);
            next_crossed      = 1'b1;
            next_search_start = 1'b1;
          end else begin
            next_sum          = sum + 11'(search_code);
            next_divide_start = 1'b1;
          end
        end else if (divide_done) begin
          offset_write = 1'b1;
          write_code   = sign_magnitude(mean);
          next_crossed = 1'b0;
          next_search_start = 1'b1;
          if (ratio == 2'd3) begin
            next_state  = TAP;
            next_ratio  = 2'd1;
            next_retrim = 1'b1;
            next_subset = 3'd0;
          end else begin
            next_ratio = ratio + 2'd1;
          end
        end

      TAP:
        if (search_done) begin
          if (!search_found) begin
            next_state     = FAIL;
            next_fail_code = retrim ? FAIL_TRIM : FAIL_TAP;
          end else if (retrim) begin
            trim_write        = 1'b1;
            next_retrim       = 1'b0;
            next_crossed      = 1'b0;
            next_sum          = '0;
            next_search_start = 1'b1;
          end else begin
            next_sum = sum + 11'(search_code);
            if (!crossed) begin
              next_crossed      = 1'b1;
              next_search_start = 1'b1;
            end else if (subset != last_subset(ratio)) begin
              next_subset       = subset + 3'd1;
              next_crossed      = 1'b0;
              next_search_start = 1'b1;
            end else begin
              next_divide_start = 1'b1;
            end
          end
        end else if (divide_done) begin
          tap_write  = 1'b1;
          write_code = sign_magnitude(mean);
          if (ratio == 2'd3) begin
            next_state = RUN;
          end else begin
            next_ratio        = ratio + 2'd1;
            next_retrim       = 1'b1;
            next_subset       = 3'd0;
            next_crossed      = 1'b0;
            next_search_start = 1'b1;
          end
        end

      RUN:
        if (rate_park)
          next_state = RATE;
        else if (idle_request)
          next_state = IDLE;

      // IDLE wakes only on a steady rate, so a second half write in SETTLE is never unparked for
      // the cycle before the shared part parks the lanes again.
      IDLE:
        if (rate_park)
          next_state = RATE;
        else if (!idle_request && rate_steady)
          next_state = WAKE;

      // RATE leaves through IDLE while idle is requested or half has changed again, so the lane
      // is never unparked for a cycle on its way back into RATE.
      RATE:
        if (rate_release)
          next_state = idle_request || !rate_steady ? IDLE : WAKE;

      WAKE:
        if (rate_park)
          next_state = RATE;
        else if (idle_request)
          next_state = IDLE;
        else if (timer >= {4'd0, wake_count})
          next_state = RUN;

      default:
        next_state = OFF;
    endcase

    // FAULTS AND START
    if (calibrating && timer >= step_timeout) begin
      next_state        = FAIL;
      next_fail_code    = FAIL_TIMEOUT;
      next_search_start = 1'b0;
      next_divide_start = 1'b0;
    end
    if (!clock_present && state != OFF && state != WAIT_CLOCK && state != FAIL && state != RATE) begin
      next_state        = FAIL;
      next_fail_code    = FAIL_CLOCK;
      next_search_start = 1'b0;
      next_divide_start = 1'b0;
    end
    if (next_state == FAIL && state != FAIL)
      next_fail_ratio = calibrating ? ratio : 2'd0;

    if (start) begin
      next_state        = WAIT_CLOCK;
      next_fail_code    = FAIL_NONE;
      next_fail_ratio   = 2'd0;
      next_ratio        = 2'd0;
      next_subset       = 3'd0;
      next_crossed      = 1'b0;
      next_retrim       = 1'b0;
      next_search_start = 1'b0;
      next_divide_start = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      fail_code    <= FAIL_NONE;
      fail_ratio   <= 2'd0;
      ratio        <= 2'd0;
      subset       <= 3'd0;
      crossed      <= 1'b0;
      retrim       <= 1'b0;
      sum          <= '0;
      timer        <= '0;
      search_start <= 1'b0;
      divide_start <= 1'b0;
    end else begin
      state        <= next_state;
      fail_code    <= next_fail_code;
      fail_ratio   <= next_fail_ratio;
      ratio        <= next_ratio;
      subset       <= next_subset;
      crossed      <= next_crossed;
      retrim       <= next_retrim;
      sum          <= next_sum;
      search_start <= next_search_start;
      divide_start <= next_divide_start;

      // one timer for every wait, count and step time-out
      if (next_state != state || next_ratio != ratio) timer <= '0;
      else if (timer != '1)                           timer <= timer + 20'd1;
    end

  // LANE CONFIGURATION
  logic [1:0]  applied_ratio;
  logic        next_idle;
  logic [3:0]  next_post;
  logic [11:0] next_calmask;
  logic [5:0]  next_offset;
  logic [5:0]  next_tap;
  logic [5:0]  next_cmptrim;
  logic [1:0]  next_cmpswap;
  logic [5:0]  trial;

  assign trial = sign_magnitude(search_code);

  always_comb begin
    applied_ratio = calibrating ? ratio : ratio_select;
    next_idle     = 1'b1;
    next_post     = post_enables(applied_ratio);
    next_calmask  = '0;
    next_offset   = field(offset_codes, applied_ratio);
    next_tap      = field(tap_codes, applied_ratio);
    next_cmptrim  = field(trim_codes, 2'd0);
    next_cmpswap  = SWAP_STRAIGHT;

    case (state)
      CMP_TRIM: begin
        next_offset  = '0;
        next_tap     = '0;
        next_cmptrim = trial;
        next_cmpswap = SWAP_TXP;
      end
      OFFSET: begin
        next_offset  = trial;
        next_tap     = '0;
        next_cmpswap = crossed ? SWAP_CROSSED : SWAP_STRAIGHT;
      end
      TAP: begin
        next_idle    = 1'b0;
        next_calmask = ~subset_slices(ratio, subset);
        if (retrim) begin
          next_tap     = '0;
          next_cmptrim = trial;
          next_cmpswap = SWAP_TXP;
        end else begin
          next_tap     = trial;
          next_cmptrim = field(trim_codes, ratio);
          next_cmpswap = crossed ? SWAP_CROSSED : SWAP_STRAIGHT;
        end
      end
      RUN, WAKE:
        next_idle = 1'b0;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      idle          <= 1'b1;
      post          <= 4'b0111;
      calmask       <= '0;
      offset        <= '0;
      tap           <= '0;
      cmptrim       <= '0;
      cmpswap       <= SWAP_STRAIGHT;
      constant_ones <= 1'b0;
    end else begin
      idle          <= next_idle;
      post          <= next_post;
      calmask       <= next_calmask;
      offset        <= next_offset;
      tap           <= next_tap;
      cmptrim       <= next_cmptrim;
      cmpswap       <= next_cmpswap;
      constant_ones <= state == TAP;
    end

endmodule
