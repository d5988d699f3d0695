// Test-mode tally as sky130_fd_sc_hd cells, drawn by hand: the gate-level form of rtl/tally.sv
// without power pins, as the flow writes its routed netlist. A half-adder chain a counter, each
// next state gated by a clear; the taken chain's last carry is busy with all eight bits high.
module tally (clk, rst, start, q, count, done);
  input clk;
  input rst;
  input start;
  input q;
  output [8:0] count;
  output done;

  wire clk_n;
  wire clear_n;
  wire busy;
  wire last;
  wire busy_on;
  wire busy_set;
  wire busy_d;
  wire done_set;
  wire done_d;
  wire [9:0] count_carry;
  wire [8:0] count_sum;
  wire [8:0] count_d;
  wire [8:0] taken_carry;
  wire [7:0] taken;
  wire [7:0] taken_sum;
  wire [7:0] taken_d;

  // NEGATIVE EDGE: ONE INVERTER AHEAD OF THE RISING-EDGE FLOPS
  sky130_fd_sc_hd__inv_1 clock_inverter (.A(clk), .Y(clk_n));

  // CLEAR ON RESET OR START
  sky130_fd_sc_hd__nor2_1 clear (.A(rst), .B(start), .Y(clear_n));

  // COUNT: COUNT + Q WHILE BUSY
  sky130_fd_sc_hd__and2_1 count_in (.A(busy), .B(q), .X(count_carry[0]));
  genvar i;
  generate
    for (i = 0; i < 9; i = i + 1) begin : count_bit
      sky130_fd_sc_hd__ha_1 add (.A(count[i]), .B(count_carry[i]), .COUT(count_carry[i + 1]),
                                 .SUM(count_sum[i]));
      sky130_fd_sc_hd__and2_1 gate (.A(count_sum[i]), .B(clear_n), .X(count_d[i]));
      sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk_n), .D(count_d[i]), .Q(count[i]));
    end
  endgenerate

  // TAKEN: TAKEN + BUSY, WRAPPING TO ZERO AT THE LAST SAMPLE
  assign taken_carry[0] = busy;
  generate
    for (i = 0; i < 8; i = i + 1) begin : taken_bit
      sky130_fd_sc_hd__ha_1 add (.A(taken[i]), .B(taken_carry[i]), .COUT(taken_carry[i + 1]),
                                 .SUM(taken_sum[i]));
      sky130_fd_sc_hd__and2_1 gate (.A(taken_sum[i]), .B(clear_n), .X(taken_d[i]));
      sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk_n), .D(taken_d[i]), .Q(taken[i]));
    end
  endgenerate
  assign last = taken_carry[8];

  // BUSY: SET BY START, HELD UNTIL THE LAST SAMPLE, CLEARED BY RESET
  sky130_fd_sc_hd__and2b_1 busy_hold (.A_N(last), .B(busy), .X(busy_on));
  sky130_fd_sc_hd__or2_1 busy_start (.A(start), .B(busy_on), .X(busy_set));
  sky130_fd_sc_hd__and2b_1 busy_reset (.A_N(rst), .B(busy_set), .X(busy_d));
  sky130_fd_sc_hd__dfxtp_1 busy_flop (.CLK(clk_n), .D(busy_d), .Q(busy));

  // DONE: SET BY THE LAST SAMPLE, HELD UNTIL RESET OR START
  sky130_fd_sc_hd__or2_1 done_hold (.A(done), .B(last), .X(done_set));
  sky130_fd_sc_hd__and2_1 done_clear (.A(done_set), .B(clear_n), .X(done_d));
  sky130_fd_sc_hd__dfxtp_1 done_flop (.CLK(clk_n), .D(done_d), .Q(done));
endmodule
