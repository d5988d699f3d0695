// Reset test of the tally: from power-up, with every register and Q unknown, one reset edge leaves count and done known.
`timescale 1ns / 1ps

module tally_reset;

  // TIMING
  // Inputs change a quarter period after the rising edge; outputs are read a quarter period after the falling edge.
  localparam real PERIOD_NS = 100.0;

  logic       clk = 1'b0;
  logic       rst = 1'b0;
  logic       start = 1'b0;
  logic       q = 1'bx;
  logic [8:0] count;
  logic       done;

  always #(PERIOD_NS / 2) clk = ~clk;

  tally dut (.clk, .rst, .start, .q, .count, .done);

  integer unknown_outputs = 0;

  // One clock: inputs set a quarter period after the rising edge, on to a quarter period after the falling edge.
  task automatic step(input logic start_in, input logic rst_in, input logic q_in);
    @(posedge clk);
    #(PERIOD_NS / 4);
    start = start_in;
    rst   = rst_in;
    q     = q_in;
    #(PERIOD_NS / 2);
  endtask

  // Unknown bits of count and done.
  task automatic look(input string what);
    integer unknown;
    unknown = 0;
    for (int b = 0; b < 9; b++) unknown = unknown + (count[b] !== 1'b0 && count[b] !== 1'b1);
    unknown = unknown + (done !== 1'b0 && done !== 1'b1);
    if (unknown) $display("UNKNOWN at %0t ns, %s: count %b, done %b", $time / 1000, what, count, done);
    unknown_outputs = unknown_outputs + unknown;
  endtask

  // SEQUENCE
  initial begin
    // Power-up: registers unknown, Q unknown, then Q toggling through unknown states.
    step(1'b0, 1'b0, 1'bx);
    step(1'b0, 1'b0, 1'b1);
    step(1'b0, 1'b0, 1'bx);
    step(1'b0, 1'b0, 1'b0);

    // Reset for one falling edge, Q unknown.
    step(1'b0, 1'b1, 1'bx);
    look("at the reset edge");

    // Idle with Q unknown or toggling.
    for (int k = 0; k < 6; k++) begin
      step(1'b0, 1'b0, k % 3 == 0 ? 1'bx : k[0]);
      look("idle after reset");
    end

    // A tally with Q toggling.
    step(1'b1, 1'b0, 1'b1);
    look("at start");
    for (int k = 0; k < 8; k++) begin
      step(1'b0, 1'b0, k[0]);
      look("counting after reset");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("bench done");
    $finish;
  end

endmodule
