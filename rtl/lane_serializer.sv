// Word-clock stage that sends each core word in two halves.
`timescale 1ps/1ps

module lane_serializer (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        cclk,   // wclk halved, from the shared part
  input  logic [31:0] word,   // core domain, changes after each rising cclk
  output logic [15:0] d
);

  logic [15:0] upper;

  // The core word is taken one wclk period after cclk rises, so it has a whole period to settle.
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      upper <= '0;
      d     <= '0;
    end else if (cclk) begin
      d     <= word[15:0];
      upper <= word[31:16];
    end else begin
      d <= upper;
    end

endmodule
