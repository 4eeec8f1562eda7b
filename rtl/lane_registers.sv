// Host bus register block.
`timescale 1ps/1ps

module lane_registers (
  input  logic        clk,
  input  logic        rst_n,

  // HOST BUS
  input  logic        bus_valid,
  input  logic        bus_write,
  input  logic [4:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,

  // CONTROL
  output logic        start,
  output logic [1:0]  ratio_select,
  output logic        half_request,
  output logic        idle_request,
  output logic        prbs_enable,
  output logic [1:0]  pattern,
  output logic [15:0] wake_count,
  output logic [15:0] settle_count,
  output logic [15:0] clock_timeout,
  output logic [15:0] bias_wait,
  output logic [19:0] step_timeout,

  // CODES, FOUR 6-BIT FIELDS EACH
  output logic [23:0] offset_codes,
  output logic [23:0] tap_codes,
  output logic [23:0] trim_codes,
  input  logic        offset_write,
  input  logic        tap_write,
  input  logic        trim_write,
  input  logic [1:0]  write_index,
  input  logic [5:0]  write_code,

  // STATUS
  input  logic [3:0]  state,
  input  logic [3:0]  fail_code,
  input  logic [1:0]  fail_ratio,
  input  logic        clock_present,
  input  logic        words_valid,
  input  logic        calibration_started
);

  localparam logic [4:0] CTRL     = 5'd0;
  localparam logic [4:0] STATUS   = 5'd1;
  localparam logic [4:0] OFFSETS  = 5'd2;
  localparam logic [4:0] TAPS     = 5'd3;
  localparam logic [4:0] CMPTRIMS = 5'd4;
  localparam logic [4:0] WAKE     = 5'd5;
  localparam logic [4:0] SETTLE   = 5'd6;
  localparam logic [4:0] CLOCK    = 5'd7;
  localparam logic [4:0] BIAS     = 5'd8;
  localparam logic [4:0] STEP     = 5'd9;
  localparam logic [4:0] CALCOUNT = 5'd10;
  localparam logic [4:0] ID       = 5'd11;

  localparam logic [31:0] ID_VALUE = 32'h1a4e_0001;

  localparam logic [23:0] TAP_FIELDS = 24'hffffc0;   // ratio 1 has no tap

  logic [15:0] calibration_count;
  logic        write;
  logic        read;

  assign write = bus_valid && bus_write;
  assign read  = bus_valid && !bus_write;

  function automatic logic [31:0] code_word(input logic [23:0] codes);
    return {2'd0, codes[23:18], 2'd0, codes[17:12], 2'd0, codes[11:6], 2'd0, codes[5:0]};
  endfunction

  function automatic logic [23:0] code_fields(input logic [31:0] word);
    return {word[29:24], word[21:16], word[13:8], word[5:0]};
  endfunction

  // CONTROL AND COUNTS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start         <= 1'b0;
      ratio_select  <= 2'd2;
      half_request  <= 1'b0;
      idle_request  <= 1'b0;
      prbs_enable   <= 1'b1;
      pattern       <= 2'd0;
      wake_count    <= 16'd200;
      settle_count  <= 16'd200;
      clock_timeout <= 16'd1000;
      bias_wait     <= 16'd500;
      step_timeout  <= 20'd10000;
    end else begin
      start <= write && bus_addr == CTRL && bus_wdata[0];
      if (write)
        case (bus_addr)
          CTRL: begin
            ratio_select <= bus_wdata[2:1];
            half_request <= bus_wdata[3];
            idle_request <= bus_wdata[4];
            prbs_enable  <= bus_wdata[5];
            pattern      <= bus_wdata[7:6];
          end
          WAKE:   wake_count    <= bus_wdata[15:0];
          SETTLE: settle_count  <= bus_wdata[15:0];
          CLOCK:  clock_timeout <= bus_wdata[15:0];
          BIAS:   bias_wait     <= bus_wdata[15:0];
          STEP:   step_timeout  <= bus_wdata[19:0];
          default: ;
        endcase
    end

  // CODES
  // A calibration write wins over a host write in the same cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      offset_codes <= '0;
      tap_codes    <= '0;
      trim_codes   <= '0;
    end else begin
      if (write && bus_addr == OFFSETS)  offset_codes <= code_fields(bus_wdata);
      if (write && bus_addr == TAPS)     tap_codes    <= code_fields(bus_wdata) & TAP_FIELDS;
      if (write && bus_addr == CMPTRIMS) trim_codes   <= code_fields(bus_wdata);
      if (offset_write) offset_codes[6 * write_index +: 6] <= write_code;
      if (tap_write)    tap_codes[6 * write_index +: 6]    <= write_code;
      if (trim_write)   trim_codes[6 * write_index +: 6]   <= write_code;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      calibration_count <= '0;
    else if (calibration_started && calibration_count != '1)
      calibration_count <= calibration_count + 16'd1;

  // READ BACK
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bus_rdata <= '0;
    else if (read)
      case (bus_addr)
        CTRL:     bus_rdata <= {24'd0, pattern, prbs_enable, idle_request, half_request, ratio_select, 1'b0};
        STATUS:   bus_rdata <= {20'd0, words_valid, clock_present, fail_ratio, fail_code, state};
        OFFSETS:  bus_rdata <= code_word(offset_codes);
        TAPS:     bus_rdata <= code_word(tap_codes);
        CMPTRIMS: bus_rdata <= code_word(trim_codes);
        WAKE:     bus_rdata <= {16'd0, wake_count};
        SETTLE:   bus_rdata <= {16'd0, settle_count};
        CLOCK:    bus_rdata <= {16'd0, clock_timeout};
        BIAS:     bus_rdata <= {16'd0, bias_wait};
        STEP:     bus_rdata <= {12'd0, step_timeout};
        CALCOUNT: bus_rdata <= {16'd0, calibration_count};
        ID:       bus_rdata <= ID_VALUE;
        default:  bus_rdata <= '0;
      endcase

endmodule
