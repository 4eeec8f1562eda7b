// Two-register synchroniser for a level from another clock domain.
`timescale 1ps/1ps

module lane_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic in,
  output logic out
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= 1'b0;
      out   <= 1'b0;
    end else begin
      stage <= in;
      out   <= stage;
    end

endmodule
