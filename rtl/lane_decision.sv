// Comparator decision, the majority of eight strobes after a settle wait.
`timescale 1ps/1ps

module lane_decision #(
  parameter int SETTLE  = 16,   // hclk cycles before the first strobe
  parameter int STROBES = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic abort,
  input  logic start,
  input  logic cmpout,          // synchronised
  output logic cmpclk,
  output logic done,
  output logic decision
);

  logic       busy;
  logic [5:0] tick;
  logic [1:0] strobe_delay;
  logic [3:0] votes;
  logic [3:0] taken;
  logic [3:0] total;

  assign total = votes + {3'd0, cmpout};

  // Each vote waits two cycles for the cmpout synchroniser. The comparator holds its output
  // through the next precharge, so the value sampled is still that strobe's.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy         <= 1'b0;
      tick         <= '0;
      cmpclk       <= 1'b0;
      strobe_delay <= '0;
      votes        <= '0;
      taken        <= '0;
      done         <= 1'b0;
      decision     <= 1'b0;
    end else if (abort) begin
      busy         <= 1'b0;
      cmpclk       <= 1'b0;
      strobe_delay <= '0;
      done         <= 1'b0;
    end else begin
      done         <= 1'b0;
      strobe_delay <= {strobe_delay[0], cmpclk};

      if (start) begin
        busy   <= 1'b1;
        tick   <= '0;
        votes  <= '0;
        taken  <= '0;
        cmpclk <= 1'b0;
      end else if (busy) begin
        tick   <= tick + 6'd1;
        cmpclk <= tick >= SETTLE && tick < SETTLE + 2 * STROBES && !tick[0];

        if (strobe_delay[1]) begin
          votes <= total;
          taken <= taken + 4'd1;
          if (taken == STROBES - 1) begin
            busy     <= 1'b0;
            done     <= 1'b1;
            decision <= total > STROBES / 2;
          end
        end
      end
    end

endmodule
