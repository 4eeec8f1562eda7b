// Controller of the transmit lane: host registers, calibration and the word path.
`timescale 1ps/1ps

module lane_ctrl (
  input  logic        hclk,        // 100 MHz host clock
  input  logic        hrst_n,      // asynchronous host reset, active low
  input  logic        bus_valid,   // host bus: one access each hclk cycle while valid
  input  logic        bus_write,
  input  logic [4:0]  bus_addr,    // word address
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,   // registered: valid the cycle after a read access
  input  logic        wclk,        // word clock from the lane
  output logic [15:0] d,           // word to the lane, launched on the rising edge of wclk
  output logic        half,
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

  logic        host_rst_n;
  logic        echo_rst_n;
  logic        word_rst_n;
  logic        core_rst_n;
  logic        word_arst_n;
  logic        clock_present;
  logic        cclk;
  logic [31:0] core_word;
  logic [3:0]  core_source;
  logic [3:0]  source_sync;
  logic        cmpout_sync;

  logic        start;
  logic [1:0]  ratio_select;
  logic        half_request;
  logic        idle_request;
  logic        prbs_enable;
  logic [1:0]  pattern;
  logic        constant_ones;
  logic [15:0] wake_count;
  logic [15:0] settle_count;
  logic [15:0] clock_timeout;
  logic [15:0] bias_wait;
  logic [19:0] step_timeout;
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

  // RESETS
  // The core and word domains stay in reset while the watchdog misses wclk.
  assign word_arst_n = hrst_n & clock_present;

  lane_reset_sync host_reset (.clk(hclk), .arst_n(hrst_n),      .rst_n(host_rst_n));
  lane_reset_sync echo_reset (.clk(wclk), .arst_n(hrst_n),      .rst_n(echo_rst_n));
  lane_reset_sync word_reset (.clk(wclk), .arst_n(word_arst_n), .rst_n(word_rst_n));
  lane_reset_sync core_reset (.clk(cclk), .arst_n(word_arst_n), .rst_n(core_rst_n));

  lane_watchdog watchdog (
    .hclk       (hclk),
    .rst_n      (host_rst_n),
    .wclk       (wclk),
    .echo_rst_n (echo_rst_n),
    .present    (clock_present)
  );

  // HOST DOMAIN
  lane_sync cmpout_capture (.clk(hclk), .rst_n(host_rst_n), .in(cmpout), .out(cmpout_sync));

  for (genvar i = 0; i < 4; i++) begin : source_capture
    lane_sync bit_sync (.clk(hclk), .rst_n(host_rst_n), .in(core_source[i]), .out(source_sync[i]));
  end

  lane_registers registers (
    .clk                 (hclk),
    .rst_n               (host_rst_n),
    .bus_valid           (bus_valid),
    .bus_write           (bus_write),
    .bus_addr            (bus_addr),
    .bus_wdata           (bus_wdata),
    .bus_rdata           (bus_rdata),
    .start               (start),
    .ratio_select        (ratio_select),
    .half_request        (half_request),
    .idle_request        (idle_request),
    .prbs_enable         (prbs_enable),
    .pattern             (pattern),
    .wake_count          (wake_count),
    .settle_count        (settle_count),
    .clock_timeout       (clock_timeout),
    .bias_wait           (bias_wait),
    .step_timeout        (step_timeout),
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
    .half_request        (half_request),
    .idle_request        (idle_request),
    .prbs_enable         (prbs_enable),
    .pattern             (pattern),
    .word_source         (source_sync),
    .clock_present       (clock_present),
    .wake_count          (wake_count),
    .settle_count        (settle_count),
    .clock_timeout       (clock_timeout),
    .bias_wait           (bias_wait),
    .step_timeout        (step_timeout),
    .offset_codes        (offset_codes),
    .tap_codes           (tap_codes),
    .trim_codes          (trim_codes),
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
    .half                (half),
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
  lane_prbs core (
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
    .word  (core_word),
    .cclk  (cclk),
    .d     (d)
  );

endmodule
