// Controller of two transmit lanes on one clock path: the clock-path part and each lane's own part.
`timescale 1ps/1ps

module pair_ctrl (
  input  logic        hclk,        // 100 MHz host clock
  input  logic        hrst_n,      // asynchronous host reset, active low
  input  logic        bus_valid,   // host bus: one access each hclk cycle while valid
  input  logic        bus_write,
  input  logic [5:0]  bus_addr,    // [5] lane bank, [4:0] word address as in lane_ctrl
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,   // registered: valid the cycle after a read access
  input  logic        wclk,        // word clock of the shared clock path
  output logic        half,

  // LANE 0
  output logic [15:0] d0,
  output logic        idle0,
  output logic [3:0]  post0,
  output logic [11:0] calmask0,
  output logic [5:0]  offset0,
  output logic [5:0]  tap0,
  output logic [5:0]  cmptrim0,
  output logic        cmpclk0,
  output logic [1:0]  cmpswap0,
  input  logic        cmpout0,

  // LANE 1
  output logic [15:0] d1,
  output logic        idle1,
  output logic [3:0]  post1,
  output logic [11:0] calmask1,
  output logic [5:0]  offset1,
  output logic [5:0]  tap1,
  output logic [5:0]  cmptrim1,
  output logic        cmpclk1,
  output logic [1:0]  cmpswap1,
  input  logic        cmpout1
);

  localparam logic [31:0] ID_VALUE = 32'h1a4e_0002;

  localparam logic [30:0] LANE0_START = '1;  // lane_unit's own start

  // Lane 1's generator starts from lane 0's PRBS7 history of 64 bits earlier, so from reset lane 1
  // sends in PRBS7 what lane 0 sent four words before.
  localparam logic [30:0] LANE1_START = 31'h70be_5734;

  logic        host_rst_n;
  logic        word_rst_n;
  logic        core_rst_n;
  logic        clock_present;
  logic        cclk;
  logic [15:0] wake_count;
  logic [15:0] clock_timeout;
  logic [15:0] bias_wait;
  logic [19:0] step_timeout;
  logic        rate_steady;
  logic        rate_park;
  logic        rate_release;
  logic        settling;
  logic [1:0]  busy;
  logic [1:0]  calibrating;
  logic [1:0]  active;
  logic [1:0]  in_rate;
  logic [1:0]  lane_select;
  logic [31:0] shared_data;
  logic [1:0][31:0] lane_data;

  // LANE PORTS
  logic [1:0][15:0] lane_d;
  logic [1:0]       lane_idle;
  logic [1:0][3:0]  lane_post;
  logic [1:0][11:0] lane_calmask;
  logic [1:0][5:0]  lane_offset;
  logic [1:0][5:0]  lane_tap;
  logic [1:0][5:0]  lane_cmptrim;
  logic [1:0]       lane_cmpclk;
  logic [1:0][1:0]  lane_cmpswap;
  logic [1:0]       lane_cmpout;

  assign {d1, d0}             = lane_d;
  assign {idle1, idle0}       = lane_idle;
  assign {post1, post0}       = lane_post;
  assign {calmask1, calmask0} = lane_calmask;
  assign {offset1, offset0}   = lane_offset;
  assign {tap1, tap0}         = lane_tap;
  assign {cmptrim1, cmptrim0} = lane_cmptrim;
  assign {cmpclk1, cmpclk0}   = lane_cmpclk;
  assign {cmpswap1, cmpswap0} = lane_cmpswap;
  assign lane_cmpout          = {cmpout1, cmpout0};

  // ADDRESS MAP
  // Bank 0 is lane_ctrl's map, lane 0's registers with the shared ones beside them, and only ID
  // differs. Bank 1 holds lane 1's own registers, and the shared addresses read zero there.
  assign lane_select = {bus_addr[5], !bus_addr[5]};

  always_ff @(posedge hclk or negedge host_rst_n)
    if (!host_rst_n)                  bus_rdata <= '0;
    else if (bus_valid && !bus_write) bus_rdata <= shared_data | lane_data[0] | lane_data[1];

  lane_shared #(.LANES(2), .ID_VALUE(ID_VALUE)) shared (
    .hclk             (hclk),
    .hrst_n           (hrst_n),
    .wclk             (wclk),
    .bus_select       (lane_select[0]),
    .bus_valid        (bus_valid),
    .bus_write        (bus_write),
    .bus_addr         (bus_addr[4:0]),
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

  // LANES
  for (genvar lane = 0; lane < 2; lane++) begin : lanes
    lane_unit #(.PRBS_START(lane == 0 ? LANE0_START : LANE1_START)) unit (
      .hclk          (hclk),
      .host_rst_n    (host_rst_n),
      .bus_select    (lane_select[lane]),
      .bus_valid     (bus_valid),
      .bus_write     (bus_write),
      .bus_addr      (bus_addr[4:0]),
      .bus_wdata     (bus_wdata),
      .read_data     (lane_data[lane]),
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
      .busy          (busy[lane]),
      .calibrating   (calibrating[lane]),
      .active        (active[lane]),
      .in_rate       (in_rate[lane]),
      .d             (lane_d[lane]),
      .idle          (lane_idle[lane]),
      .post          (lane_post[lane]),
      .calmask       (lane_calmask[lane]),
      .offset        (lane_offset[lane]),
      .tap           (lane_tap[lane]),
      .cmptrim       (lane_cmptrim[lane]),
      .cmpclk        (lane_cmpclk[lane]),
      .cmpswap       (lane_cmpswap[lane]),
      .cmpout        (lane_cmpout[lane])
    );
  end

endmodule
