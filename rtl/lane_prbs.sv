// Core word source: PRBS7, PRBS15 or PRBS31 words, the all-ones word of the tap steps, or zero.
`timescale 1ps/1ps

module lane_prbs #(
  parameter logic [30:0] START = '1    // history at reset, bit 30 newest
) (
  input  logic        cclk,
  input  logic        rst_n,
  input  logic        prbs_enable,     // host domain
  input  logic [1:0]  pattern,         // host domain, 0 PRBS7, 1 PRBS15, 2 PRBS31, 3 PRBS7
  input  logic        constant_ones,   // host domain
  output logic [31:0] word,
  output logic [3:0]  source           // pattern, enable and constant word behind word
);

  logic        prbs_sync;
  logic        ones_sync;
  logic [1:0]  pattern_sync;
  logic [30:0] history;                // last 31 bits sent, bit 30 newest
  logic        empty;
  logic [30:0] seed;
  logic [31:0] prbs_next;

  lane_sync prbs_command    (.clk(cclk), .rst_n(rst_n), .in(prbs_enable),   .out(prbs_sync));
  lane_sync ones_command    (.clk(cclk), .rst_n(rst_n), .in(constant_ones), .out(ones_sync));
  lane_sync pattern_low     (.clk(cclk), .rst_n(rst_n), .in(pattern[0]),    .out(pattern_sync[0]));
  lane_sync pattern_high    (.clk(cclk), .rst_n(rst_n), .in(pattern[1]),    .out(pattern_sync[1]));

  // ALL-ZERO HISTORY
  // An upset that clears the selected pattern's bits would lock the generator on zero words, so
  // such a history is replaced by ones before the next word is made from it.
  assign empty = pattern_sync == 2'd1 ? history[30:16] == '0
               : pattern_sync == 2'd2 ? history == '0
               : history[30:24] == '0;

  assign seed = empty ? '1 : history;

  // RECURRENCES, BIT 0 SENT FIRST
  // Bit n is bit n-a xor bit n-b. Each slice of b new bits takes only bits made before it, so the
  // slices are vector assignments, which Icarus runs far faster than one net a bit.
  logic [38:0] stream7;                // x^7 + x^6 + 1
  logic [46:0] stream15;               // x^15 + x^14 + 1
  logic [62:0] stream31;               // x^31 + x^28 + 1

  assign stream7[6:0]   = seed[30:24];
  assign stream15[14:0] = seed[30:16];
  assign stream31[30:0] = seed;
  for (genvar low = 7; low < 39; low += 6) begin : prbs7_slices
    localparam int HIGH = low + 5 < 38 ? low + 5 : 38;
    assign stream7[HIGH:low] = stream7[HIGH-7:low-7] ^ stream7[HIGH-6:low-6];
  end
  for (genvar low = 15; low < 47; low += 14) begin : prbs15_slices
    localparam int HIGH = low + 13 < 46 ? low + 13 : 46;
    assign stream15[HIGH:low] = stream15[HIGH-15:low-15] ^ stream15[HIGH-14:low-14];
  end
  for (genvar low = 31; low < 63; low += 28) begin : prbs31_slices
    localparam int HIGH = low + 27 < 62 ? low + 27 : 62;
    assign stream31[HIGH:low] = stream31[HIGH-31:low-31] ^ stream31[HIGH-28:low-28];
  end

  assign prbs_next = pattern_sync == 2'd1 ? stream15[46:15]
                   : pattern_sync == 2'd2 ? stream31[62:31]
                   : stream7[38:7];

  // WORD REGISTER
  always_ff @(posedge cclk or negedge rst_n)
    if (!rst_n) begin
      history <= START;
      word    <= '0;
      source  <= 4'b0001;
    end else begin
      source <= {pattern_sync, prbs_sync, ones_sync};
      if (ones_sync) begin
        word <= '1;
      end else if (prbs_sync) begin
        word    <= prbs_next;
        history <= prbs_next[31:1];
      end else begin
        word <= '0;
      end
    end

endmodule
