// Signed division rounded toward minus infinity, one quotient bit a cycle.
`timescale 1ps/1ps

module lane_divider (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [10:0] dividend,   // -31 to +31 times the divisor
  input  logic [3:0]         divisor,    // 2 to 10
  output logic               done,
  output logic signed [6:0]  quotient
);

  logic        busy;
  logic [3:0]  count;
  logic [3:0]  held_divisor;
  logic [9:0]  numerator;
  logic [4:0]  remainder;
  logic [9:0]  bits;
  logic [10:0] biased;
  logic [4:0]  partial;
  logic        fits;

  // A bias of 32 divisors makes the dividend positive, so a plain unsigned division floors it.
  assign biased  = dividend + {2'd0, divisor, 5'd0};
  assign partial = {remainder[3:0], numerator[9]};
  assign fits    = partial >= {1'b0, held_divisor};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy         <= 1'b0;
      count        <= '0;
      held_divisor <= '0;
      numerator    <= '0;
      remainder    <= '0;
      bits         <= '0;
      done         <= 1'b0;
      quotient     <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        busy         <= 1'b1;
        count        <= '0;
        held_divisor <= divisor;
        numerator    <= biased[9:0];
        remainder    <= '0;
        bits         <= '0;
      end else if (busy) begin
        numerator <= numerator << 1;
        remainder <= fits ? partial - {1'b0, held_divisor} : partial;
        bits      <= {bits[8:0], fits};
        count     <= count + 4'd1;
        if (count == 4'd9) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= 7'({bits[5:0], fits}) - 7'sd32;
        end
      end
    end

endmodule
