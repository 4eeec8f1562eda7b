// Host registers of the clock path: half, the wake, settle and bring-up counts, the step time-out and the ID.
`timescale 1ps/1ps

module lane_shared_registers #(
  parameter logic [31:0] ID_VALUE = 32'h1a4e_0001
) (
  input  logic        clk,
  input  logic        rst_n,

  // HOST BUS
  input  logic        bus_select,      // the access is in this block's bank
  input  logic        bus_valid,
  input  logic        bus_write,
  input  logic [4:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] read_data,       // addressed register, zero outside this block's bank

  // CONTROL AND COUNTS
  output logic        half_request,
  output logic [15:0] wake_count,
  output logic [15:0] settle_count,
  output logic [15:0] clock_timeout,
  output logic [15:0] bias_wait,
  output logic [19:0] step_timeout
);

  localparam logic [4:0] CTRL   = 5'd0;
  localparam logic [4:0] WAKE   = 5'd5;
  localparam logic [4:0] SETTLE = 5'd6;
  localparam logic [4:0] CLOCK  = 5'd7;
  localparam logic [4:0] BIAS   = 5'd8;
  localparam logic [4:0] STEP   = 5'd9;
  localparam logic [4:0] ID     = 5'd11;

  logic write;

  assign write = bus_valid && bus_write && bus_select;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half_request  <= 1'b0;
      wake_count    <= 16'd200;
      settle_count  <= 16'd200;
      clock_timeout <= 16'd1000;
      bias_wait     <= 16'd500;
      step_timeout  <= 20'd10000;
    end else if (write) begin
      case (bus_addr)
        CTRL:   half_request  <= bus_wdata[3];
        WAKE:   wake_count    <= bus_wdata[15:0];
        SETTLE: settle_count  <= bus_wdata[15:0];
        CLOCK:  clock_timeout <= bus_wdata[15:0];
        BIAS:   bias_wait     <= bus_wdata[15:0];
        STEP:   step_timeout  <= bus_wdata[19:0];
        default: ;
      endcase
    end

  // READ BACK
  // CTRL holds only half here, and the lane's own CTRL bits are ORed in beside it.
  always_comb
    if (!bus_select)
      read_data = '0;
    else
      case (bus_addr)
        CTRL:    read_data = {28'd0, half_request, 3'd0};
        WAKE:    read_data = {16'd0, wake_count};
        SETTLE:  read_data = {16'd0, settle_count};
        CLOCK:   read_data = {16'd0, clock_timeout};
        BIAS:    read_data = {16'd0, bias_wait};
        STEP:    read_data = {12'd0, step_timeout};
        ID:      read_data = ID_VALUE;
        default: read_data = '0;
      endcase

endmodule
