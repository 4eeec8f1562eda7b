// Testbench top: lane_ctrl with the host clock and the lane's word clock, which the cocotb cases start, stop and re-time.
`timescale 1ps/1ps

module lane_bench_top (
  input  logic        hrst_n,
  input  logic        bus_valid,
  input  logic        bus_write,
  input  logic [4:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,
  output logic [15:0] d,
  output logic        half,
  output logic        idle,
  output logic [3:0]  post,
  output logic [11:0] calmask,
  output logic [5:0]  offset,
  output logic [5:0]  tap,
  output logic [5:0]  cmptrim,
  output logic        cmpclk,
  output logic [1:0]  cmpswap,
  input  logic        cmpout,

  // WORD CLOCK CONTROL
  input  logic        wclk_run,
  input  logic        wclk_stop_level,
  input  logic [15:0] wclk_half_ps      // read at every edge, so a new period starts glitch-free
);

  logic hclk = 1'b0;
  logic wclk;

  // CLOCKS
  // Both clocks are generated here rather than by cocotb clocks, because a VPI write on every
  // edge slows Icarus down.
  always #5000 hclk = ~hclk;

  always begin
    if (wclk_run === 1'b1) begin
      #(wclk_half_ps) wclk = wclk !== 1'b1;
    end else begin
      wclk = wclk_stop_level;
      @(wclk_run or wclk_stop_level);
    end
  end

  lane_ctrl lane (.*);

endmodule
