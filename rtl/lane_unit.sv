// Controller part of one lane: its registers, sequencer and calibration, and its word source on the shared clocks.
`timescale 1ps/1ps

module lane_unit #(
  parameter logic [30:0] PRBS_START = '1
) (
  input  logic        hclk,
  input  logic        host_rst_n,

  // HOST BUS
  input  logic        bus_select,
  input  logic        bus_valid,
  input  logic        bus_write,
  input  logic [4:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] read_data,       // addressed register, zero outside this lane's bank

  // SHARED PART
  input  logic        wclk,
  input  logic        cclk,
  input  logic        word_rst_n,
  input  logic        core_rst_n,
  input  logic        clock_present,
  input  logic [15:0] wake_count,
  input  logic [15:0] clock_timeout,
  input  logic [15:0] bias_wait,
  input  logic [19:0] step_timeout,
  input  logic        rate_steady,
  input  logic        rate_park,
  input  logic        rate_release,
  input  logic        settling,
  output logic        busy,
  output logic        calibrating,
  output logic        active,
  output logic        in_rate,

  // LANE
  output logic [15:0] d,
  output logic        idle,
  output logic [3:0]  post,
  output logic [11:0] calmask,
  output logic [5:0]  offset,
  output logic [5:0]  tap,
  output logic [5:0]  cmptrim,
  output logic        cmpclk,
  output logic [1:0]  cmpswap,
  input  logic        cmpout
);

  logic [31:0] core_word;
  logic [3:0]  core_source;
  logic [3:0]  source_sync;
  logic        cmpout_sync;

  logic        start;
  logic [1:0]  ratio_select;
  logic        idle_request;
  logic        prbs_enable;
  logic [1:0]  pattern;
  logic        constant_ones;
  logic [23:0] offset_codes;
  logic [23:0] tap_codes;
  logic [23:0] trim_codes;
  logic        offset_write;
  logic        tap_write;
  logic        trim_write;
  logic [1:0]  write_index;
  logic [5:0]  write_code;
  logic [3:0]  state;
  logic [3:0]  fail_code;
  logic [1:0]  fail_ratio;
  logic        words_valid;
  logic        calibration_started;

  // HOST DOMAIN
  lane_sync cmpout_capture (.clk(hclk), .rst_n(host_rst_n), .in(cmpout), .out(cmpout_sync));

  for (genvar i = 0; i < 4; i++) begin : source_capture
    lane_sync bit_sync (.clk(hclk), .rst_n(host_rst_n), .in(core_source[i]), .out(source_sync[i]));
  end

  lane_registers registers (
    .clk                 (hclk),
    .rst_n               (host_rst_n),
    .bus_select          (bus_select),
    .bus_valid           (bus_valid),
    .bus_write           (bus_write),
    .bus_addr            (bus_addr),
    .bus_wdata           (bus_wdata),
    .read_data           (read_data),
    .start               (start),
    .ratio_select        (ratio_select),
    .idle_request        (idle_request),
    .prbs_enable         (prbs_enable),
    .pattern             (pattern),
    .offset_codes        (offset_codes),
    .tap_codes           (tap_codes),
    .trim_codes          (trim_codes),
    .offset_write        (offset_write),
    .tap_write           (tap_write),
    .trim_write          (trim_write),
    .write_index         (write_index),
    .write_code          (write_code),
    .state               (state),
    .fail_code           (fail_code),
    .fail_ratio          (fail_ratio),
    .clock_present       (clock_present),
    .words_valid         (words_valid),
    .calibration_started (calibration_started)
  );

  lane_sequencer sequencer (
    .clk                 (hclk),
    .rst_n               (host_rst_n),
    .start               (start),
    .ratio_select        (ratio_select),
    .idle_request        (idle_request),
    .prbs_enable         (prbs_enable),
    .pattern             (pattern),
    .word_source         (source_sync),
    .clock_present       (clock_present),
    .wake_count          (wake_count),
    .clock_timeout       (clock_timeout),
    .bias_wait           (bias_wait),
    .step_timeout        (step_timeout),
    .offset_codes        (offset_codes),
    .tap_codes           (tap_codes),
    .trim_codes          (trim_codes),
    .rate_steady         (rate_steady),
    .rate_park           (rate_park),
    .rate_release        (rate_release),
    .settling            (settling),
    .busy                (busy),
    .calibrating         (calibrating),
    .active              (active),
    .in_rate             (in_rate),
    .state               (state),
    .fail_code           (fail_code),
    .fail_ratio          (fail_ratio),
    .words_valid         (words_valid),
    .calibration_started (calibration_started),
    .offset_write        (offset_write),
    .tap_write           (tap_write),
    .trim_write          (trim_write),
    .write_index         (write_index),
    .write_code          (write_code),
    .cmpout              (cmpout_sync),
    .constant_ones       (constant_ones),
    .idle                (idle),
    .post                (post),
    .calmask             (calmask),
    .offset              (offset),
    .tap                 (tap),
    .cmptrim             (cmptrim),
    .cmpclk              (cmpclk),
    .cmpswap             (cmpswap)
  );

  // CORE AND WORD DOMAINS
  lane_prbs #(.START(PRBS_START)) core (
    .cclk          (cclk),
    .rst_n         (core_rst_n),
    .prbs_enable   (prbs_enable),
    .pattern       (pattern),
    .constant_ones (constant_ones),
    .word          (core_word),
    .source        (core_source)
  );

  lane_serializer word_stage (
    .wclk  (wclk),
    .rst_n (word_rst_n),
    .cclk  (cclk),
    .word  (core_word),
    .d     (d)
  );

endmodule
