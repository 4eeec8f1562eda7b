// Word clock watchdog on the host clock.
`timescale 1ps/1ps

module lane_watchdog #(
  parameter int WINDOW = 16,   // hclk cycles without a completed round trip
  parameter int TRIPS  = 4     // round trips in a row before wclk counts as present
) (
  input  logic hclk,
  input  logic rst_n,
  input  logic wclk,
  input  logic echo_rst_n,     // word clock domain, released by hrst_n alone
  output logic present
);

  logic       request;
  logic [1:0] echo;
  logic       answer;
  logic [$clog2(WINDOW)-1:0] gap;
  logic [2:0] trips;

  // ECHO IN THE WORD CLOCK DOMAIN
  always_ff @(posedge wclk or negedge echo_rst_n)
    if (!echo_rst_n) echo <= '0;
    else             echo <= {echo[0], request};

  lane_sync answer_sync (.clk(hclk), .rst_n(rst_n), .in(echo[1]), .out(answer));

  // ROUND TRIPS ON HCLK
  // A request toggle is sent through two wclk registers and back, so each completed trip proves
  // wclk edges. A free-running wclk toggle sampled on hclk can alias to a constant. The request
  // leaves reset high against the echo's low, so the first trip counted is a real one.
  always_ff @(posedge hclk or negedge rst_n)
    if (!rst_n) begin
      request <= 1'b1;
      gap     <= '0;
      trips   <= '0;
      present <= 1'b0;
    end else if (answer == request) begin
      request <= ~request;
      gap     <= '0;
      if (trips == TRIPS - 1) present <= 1'b1;
      else                    trips   <= trips + 3'd1;
    end else if (gap == WINDOW - 1) begin
      trips   <= '0;
      present <= 1'b0;
    end else begin
      gap <= gap + 1'b1;
    end

endmodule
