// Controller of one transmit lane: the clock-path part and the lane's own part.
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
  logic        word_rst_n;
  logic        core_rst_n;
  logic        clock_present;
  logic        cclk;
  logic [31:0] shared_data;
  logic [31:0] lane_data;
  logic [15:0] wake_count;
  logic [15:0] clock_timeout;
  logic [15:0] bias_wait;
  logic [19:0] step_timeout;
  logic        rate_steady;
  logic        rate_park;
  logic        rate_release;
  logic        settling;
  logic        busy;
  logic        calibrating;
  logic        active;
  logic        in_rate;

  // READ BACK
  // Both parts decode the whole address, and each gives zero for a register it does not hold.
  always_ff @(posedge hclk or negedge host_rst_n)
    if (!host_rst_n)                  bus_rdata <= '0;
    else if (bus_valid && !bus_write) bus_rdata <= shared_data | lane_data;

  lane_shared #(.LANES(1)) shared (
    .hclk             (hclk),
    .hrst_n           (hrst_n),
    .wclk             (wclk),
    .bus_select       (1'b1),
    .bus_valid        (bus_valid),
    .bus_write        (bus_write),
    .bus_addr         (bus_addr),
    .bus_wdata        (bus_wdata),
    .read_data        (shared_data),
    .host_rst_n       (host_rst_n),
    .word_rst_n       (word_rst_n),
    .core_rst_n       (core_rst_n),
    .cclk             (cclk),
    .clock_present    (clock_present),
    .wake_count       (wake_count),
    .clock_timeout    (clock_timeout),
    .bias_wait        (bias_wait),
    .step_timeout     (step_timeout),
    .lane_busy        (busy),
    .lane_calibrating (calibrating),
    .lane_active      (active),
    .lane_in_rate     (in_rate),
    .rate_steady      (rate_steady),
    .rate_park        (rate_park),
    .rate_release     (rate_release),
    .settling         (settling),
    .half             (half)
  );

  lane_unit unit (
    .hclk          (hclk),
    .host_rst_n    (host_rst_n),
    .bus_select    (1'b1),
    .bus_valid     (bus_valid),
    .bus_write     (bus_write),
    .bus_addr      (bus_addr),
    .bus_wdata     (bus_wdata),
    .read_data     (lane_data),
    .wclk          (wclk),
    .cclk          (cclk),
    .word_rst_n    (word_rst_n),
    .core_rst_n    (core_rst_n),
    .clock_present (clock_present),
    .wake_count    (wake_count),
    .clock_timeout (clock_timeout),
    .bias_wait     (bias_wait),
    .step_timeout  (step_timeout),
    .rate_steady   (rate_steady),
    .rate_park     (rate_park),
    .rate_release  (rate_release),
    .settling      (settling),
    .busy          (busy),
    .calibrating   (calibrating),
    .active        (active),
    .in_rate       (in_rate),
    .d             (d),
    .idle          (idle),
    .post          (post),
    .calmask       (calmask),
    .offset        (offset),
    .tap           (tap),
    .cmptrim       (cmptrim),
    .cmpclk        (cmpclk),
    .cmpswap       (cmpswap),
    .cmpout        (cmpout)
  );

endmodule
