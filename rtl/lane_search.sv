// Binary search for the code where the comparator decision flips.
`timescale 1ps/1ps

module lane_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              abort,
  input  logic              start,
  input  logic              cmpout,   // synchronised
  output logic              cmpclk,
  output logic signed [6:0] code,     // trial code, the flip code once done
  output logic              done,
  output logic              found     // the end codes decide differently
);

  localparam logic signed [6:0] CODE_MIN = -7'sd31;
  localparam logic signed [6:0] CODE_MAX = 7'sd31;

  typedef enum logic [1:0] {READY, LOW_END, HIGH_END, BISECT} phase_t;

  phase_t            phase;
  logic signed [6:0] low;
  logic signed [6:0] high;
  logic              low_decision;
  logic              decide;
  logic              decided;
  logic              decision;
  logic signed [6:0] next_low;
  logic signed [6:0] next_high;
  logic signed [7:0] span;
  logic signed [7:0] middle;

  lane_decision decision_unit (
    .clk      (clk),
    .rst_n    (rst_n),
    .abort    (abort),
    .start    (decide),
    .cmpout   (cmpout),
    .cmpclk   (cmpclk),
    .done     (decided),
    .decision (decision)
  );

  // NEXT INTERVAL
  always_comb begin
    next_low  = low;
    next_high = high;
    if (phase == BISECT) begin
      if (decision == low_decision) next_low  = code;
      else                          next_high = code;
    end
    span   = 8'(next_high) - 8'(next_low);
    middle = (8'(next_high) + 8'(next_low)) >>> 1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= READY;
      low          <= CODE_MIN;
      high         <= CODE_MAX;
      low_decision <= 1'b0;
      code         <= '0;
      decide       <= 1'b0;
      done         <= 1'b0;
      found        <= 1'b0;
    end else if (abort) begin
      phase  <= READY;
      decide <= 1'b0;
      done   <= 1'b0;
    end else begin
      decide <= 1'b0;
      done   <= 1'b0;

      if (start) begin
        phase  <= LOW_END;
        low    <= CODE_MIN;
        high   <= CODE_MAX;
        code   <= CODE_MIN;
        found  <= 1'b0;
        decide <= 1'b1;
      end else if (decided) begin
        case (phase)
          LOW_END: begin
            low_decision <= decision;
            phase        <= HIGH_END;
            code         <= CODE_MAX;
            decide       <= 1'b1;
          end
          HIGH_END: begin
            if (decision == low_decision) begin
              phase <= READY;
              done  <= 1'b1;
            end else begin
              phase  <= BISECT;
              code   <= middle[6:0];
              decide <= 1'b1;
            end
          end
          BISECT: begin
            low  <= next_low;
            high <= next_high;
            if (span > 8'sd1) begin
              code   <= middle[6:0];
              decide <= 1'b1;
            end else begin
              phase <= READY;
              code  <= next_high;
              found <= 1'b1;
              done  <= 1'b1;
            end
          end
          default: phase <= READY;
        endcase
      end
    end

endmodule
