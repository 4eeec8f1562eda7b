// Controller part shared by the lanes of one clock path: watchdog, resets, core clock, rate and bring-up counts.
`timescale 1ps/1ps

module lane_shared #(
  parameter int          LANES    = 1,
  parameter logic [31:0] ID_VALUE = 32'h1a4e_0001
) (
  input  logic             hclk,
  input  logic             hrst_n,
  input  logic             wclk,

  // HOST BUS
  input  logic             bus_select,
  input  logic             bus_valid,
  input  logic             bus_write,
  input  logic [4:0]       bus_addr,
  input  logic [31:0]      bus_wdata,
  output logic [31:0]      read_data,       // addressed register, zero outside this bank

  // RESETS AND CLOCKS
  output logic             host_rst_n,
  output logic             word_rst_n,
  output logic             core_rst_n,
  output logic             cclk,
  output logic             clock_present,

  // COUNTS
  output logic [15:0]      wake_count,
  output logic [15:0]      clock_timeout,
  output logic [15:0]      bias_wait,
  output logic [19:0]      step_timeout,

  // RATE
  input  logic [LANES-1:0] lane_busy,       // in bring-up or calibration
  input  logic [LANES-1:0] lane_calibrating,
  input  logic [LANES-1:0] lane_active,     // RUN, IDLE, WAKE or RATE
  input  logic [LANES-1:0] lane_in_rate,
  output logic             rate_steady,     // half applied as requested
  output logic             rate_park,       // lanes in RUN, IDLE or WAKE go to RATE
  output logic             rate_release,    // lanes in RATE leave it
  output logic             settling,        // half has switched and the clocks settle
  output logic             half
);

  logic        echo_rst_n;
  logic        word_arst_n;
  logic        half_request;
  logic [15:0] settle_count;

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

  // CORE CLOCK
  // One register makes cclk for every lane, so the lanes' 32:16 stages send their halves in step.
  always_ff @(posedge wclk or negedge word_rst_n)
    if (!word_rst_n) cclk <= 1'b0;
    else             cclk <= ~cclk;

  // REGISTERS
  lane_shared_registers #(.ID_VALUE(ID_VALUE)) registers (
    .clk           (hclk),
    .rst_n         (host_rst_n),
    .bus_select    (bus_select),
    .bus_valid     (bus_valid),
    .bus_write     (bus_write),
    .bus_addr      (bus_addr),
    .bus_wdata     (bus_wdata),
    .read_data     (read_data),
    .half_request  (half_request),
    .wake_count    (wake_count),
    .settle_count  (settle_count),
    .clock_timeout (clock_timeout),
    .bias_wait     (bias_wait),
    .step_timeout  (step_timeout)
  );

  // RATE
  // A change waits while any lane brings up or calibrates. With no lane running, half follows the
  // request at once. Otherwise every running lane is parked in RATE first, half switches, and the
  // lanes leave RATE after the settle count. A lane in OFF or FAIL takes no part. A lane started
  // during PARK does not hold it, because BIAS_WAIT waits for the park and the settle to end.
  typedef enum logic [1:0] {STEADY, PARK, SETTLE} phase_t;

  phase_t      phase;
  logic        half_applied;
  logic [16:0] timer;
  logic        lanes_parked;

  assign lanes_parked = lane_calibrating == '0 && (lane_active & ~lane_in_rate) == '0;
  assign rate_steady  = half_applied == half_request;
  assign rate_park    = phase == PARK;
  assign settling     = phase == SETTLE;
  assign rate_release = phase == SETTLE && timer > {1'b0, settle_count};

  always_ff @(posedge hclk or negedge host_rst_n)
    if (!host_rst_n) begin
      phase        <= STEADY;
      half_applied <= 1'b0;
      timer        <= '0;
      half         <= 1'b0;
    end else begin
      half <= half_applied;
      case (phase)
        STEADY:
          if (!rate_steady && lane_busy == '0) begin
            if (lane_active == '0) half_applied <= half_request;
            else                   phase        <= PARK;
          end
        PARK:
          if (lanes_parked) begin
            half_applied <= half_request;
            timer        <= '0;
            phase        <= SETTLE;
          end
        SETTLE:
          if (rate_release) phase <= STEADY;
          else              timer <= timer + 17'd1;
        default:
          phase <= STEADY;
      endcase
    end

endmodule
