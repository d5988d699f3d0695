// Test-mode tally: counts the comparator's high decisions over 256 clocks.
module tally (
  input  logic       clk,    // comparator clock; Q is sampled on its falling edge
  input  logic       rst,    // synchronous, active high
  input  logic       start,  // synchronous; restarts a tally that is running
  input  logic       q,
  output logic [8:0] count,
  output logic       done
);

  logic [7:0] taken;
  logic       busy;

  always_ff @(negedge clk) begin
    if (rst) begin
      count <= '0;
      taken <= '0;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else if (start) begin
      count <= '0;
      taken <= '0;
      busy  <= 1'b1;
      done  <= 1'b0;
    end else if (busy) begin
      count <= count + {8'd0, q};
      taken <= taken + 8'd1;
      if (taken == 8'd255) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

endmodule
