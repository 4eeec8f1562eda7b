// Testbench top: pair_ctrl with the host clock and the shared word clock, which the cocotb cases start, stop and re-time.
`timescale 1ps/1ps

module pair_bench_top (
  input  logic        hrst_n,
  input  logic        bus_valid,
  input  logic        bus_write,
  input  logic [5:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,
  output logic        half,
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
  output logic [15:0] d1,
  output logic        idle1,
  output logic [3:0]  post1,
  output logic [11:0] calmask1,
  output logic [5:0]  offset1,
  output logic [5:0]  tap1,
  output logic [5:0]  cmptrim1,
  output logic        cmpclk1,
  output logic [1:0]  cmpswap1,
  input  logic        cmpout1,

  // WORD CLOCK CONTROL
  input  logic        wclk_run,
  input  logic        wclk_stop_level,
  input  logic [15:0] wclk_half_ps      // read at every edge, so a new period starts glitch-free
);

  logic hclk = 1'b0;
  logic wclk;

  // CLOCKS
  always #5000 hclk = ~hclk;

  always begin
    if (wclk_run === 1'b1) begin
      #(wclk_half_ps) wclk = wclk !== 1'b1;
    end else begin
      wclk = wclk_stop_level;
      @(wclk_run or wclk_stop_level);
    end
  end

  pair_ctrl pair (.*);

endmodule
