// Core word source: PRBS7 words, the all-ones word of the tap steps, or zero.
`timescale 1ps/1ps

module lane_prbs (
  input  logic        cclk,
  input  logic        rst_n,
  input  logic        prbs_enable,     // host domain
  input  logic        constant_ones,   // host domain
  output logic [31:0] word
);

  logic        prbs_sync;
  logic        ones_sync;
  logic [6:0]  history;                // last seven bits sent, bit 6 newest
  logic [31:0] prbs_next;

  lane_sync prbs_command (.clk(cclk), .rst_n(rst_n), .in(prbs_enable), .out(prbs_sync));
  lane_sync ones_command (.clk(cclk), .rst_n(rst_n), .in(constant_ones), .out(ones_sync));

  // x^7 + x^6 + 1, bit 0 sent first
  // Unrolled as nets, because Icarus spends most of a calibration run in a looping function here.
  logic [38:0] stream;

  assign stream[6:0] = history;
  for (genvar n = 7; n < 39; n++) begin : prbs_bits
    assign stream[n] = stream[n-7] ^ stream[n-6];
  end
  assign prbs_next = stream[38:7];

  always_ff @(posedge cclk or negedge rst_n)
    if (!rst_n) begin
      history <= 7'h7f;
      word    <= '0;
    end else if (ones_sync) begin
      word <= '1;
    end else if (prbs_sync) begin
      word    <= prbs_next;
      history <= prbs_next[31:25];
    end else begin
      word <= '0;
    end

endmodule
