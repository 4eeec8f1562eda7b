// Host registers of one lane: control, status, codes and the calibration count.
`timescale 1ps/1ps

module lane_registers (
  input  logic        clk,
  input  logic        rst_n,

  // HOST BUS
  input  logic        bus_select,      // the access is in this lane's bank
  input  logic        bus_valid,
  input  logic        bus_write,
  input  logic [4:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] read_data,       // addressed register, zero outside this lane's bank

  // CONTROL
  output logic        start,
  output logic [1:0]  ratio_select,
  output logic        idle_request,
  output logic        prbs_enable,
  output logic [1:0]  pattern,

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
  localparam logic [4:0] CALCOUNT = 5'd10;

  localparam logic [23:0] TAP_FIELDS = 24'hffffc0;   // ratio 1 has no tap

  logic [15:0] calibration_count;
  logic        write;

  assign write = bus_valid && bus_write && bus_select;

  function automatic logic [31:0] code_word(input logic [23:0] codes);
    return {2'd0, codes[23:18], 2'd0, codes[17:12], 2'd0, codes[11:6], 2'd0, codes[5:0]};
  endfunction

  function automatic logic [23:0] code_fields(input logic [31:0] word);
    return {word[29:24], word[21:16], word[13:8], word[5:0]};
  endfunction

  // CONTROL
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start        <= 1'b0;
      ratio_select <= 2'd2;
      idle_request <= 1'b0;
      prbs_enable  <= 1'b1;
      pattern      <= 2'd0;
    end else begin
      start <= write && bus_addr == CTRL && bus_wdata[0];
      if (write && bus_addr == CTRL) begin
        ratio_select <= bus_wdata[2:1];
        idle_request <= bus_wdata[4];
        prbs_enable  <= bus_wdata[5];
        pattern      <= bus_wdata[7:6];
      end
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
  // CTRL[3] (half) belongs to the shared registers. The code words sit outside the mux, where
  // Icarus takes a function's part selects without a warning.
  logic [31:0] offset_word;
  logic [31:0] tap_word;
  logic [31:0] trim_word;

  assign offset_word = code_word(offset_codes);
  assign tap_word    = code_word(tap_codes);
  assign trim_word   = code_word(trim_codes);

  always_comb
    if (!bus_select)
      read_data = '0;
    else
      case (bus_addr)
        CTRL:     read_data = {24'd0, pattern, prbs_enable, idle_request, 1'b0, ratio_select, 1'b0};
        STATUS:   read_data = {20'd0, words_valid, clock_present, fail_ratio, fail_code, state};
        OFFSETS:  read_data = offset_word;
        TAPS:     read_data = tap_word;
        CMPTRIMS: read_data = trim_word;
        CALCOUNT: read_data = {16'd0, calibration_count};
        default:  read_data = '0;
      endcase

endmodule
