// Test-mode sweep of one column: the model and the tally, one 256-clock tally at each step of TPA - TPB.
// Prints applied_mv = and highs = for each step, then bench done.
`timescale 1ns / 1ps

module tally_sweep #(
  parameter real    VOS_MV   = 0.0,
  parameter real    VN_UV    = -1.0,
  parameter real    START_MV = 0.0,   // first TPA - TPB
  parameter real    STEP_MV  = 0.0,
  parameter integer STEPS    = 0,
  parameter integer SEED     = 1
);

  // Delay and energy have no bearing on a count: test values. Every decision lands within 1.7 ns of
  // the rising edge for overdrives above 1 uV, and within 25 ns down to 1e-100 mV, before the
  // falling edge at 50 ns, so Q never holds an old decision.
  localparam real T0_NS   = 1.0;
  localparam real TAU_NS  = 0.1;
  localparam real V1_MV   = 1.0;
  localparam real E_PJ    = 0.0;
  localparam real HALF_NS = 50.0;
  localparam real LIMIT_NS = (STEPS + 1) * 260 * 2 * HALF_NS;

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       start = 1'b0;
  real        tpa = 0.0;
  logic       q, qb, en;
  real        energy_pj, vos_mv;
  logic [8:0] count;
  logic       done;

  olocomparator #(
    .T0_NS(T0_NS), .TAU_NS(TAU_NS), .V1_MV(V1_MV), .E_PJ(E_PJ),
    .VOS_MV(VOS_MV), .SIGMA_VOS_MV(0.0), .VN_UV(VN_UV), .SEED(SEED)
  ) dut (
    .clk(clk), .test(1'b1), .col(0.0), .ramp(0.0), .tpa(tpa), .tpb(0.0),
    .q(q), .qb(qb), .en(en), .energy_pj(energy_pj), .vos_mv(vos_mv)
  );

  tally counter (.clk(clk), .rst(rst), .start(start), .q(q), .count(count), .done(done));

  always #(HALF_NS) clk = !clk;

  // WATCHDOG: A TALLY THAT NEVER ENDS
  initial begin
    #(LIMIT_NS);
    $fatal(1, "tally_sweep: no tally done after %0.0f ns", LIMIT_NS);
  end

  // RESET, THEN ONE TALLY A STEP; THE START IS TAKEN ON A FALLING EDGE
  initial begin
    if (STEPS < 1 || VN_UV < 0.0)
      $fatal(1, "tally_sweep: STEPS must be at least 1 and VN_UV given");
    repeat (2) @(negedge clk);
    #1 rst = 1'b0;
    for (int i = 0; i < STEPS; i++) begin
      tpa   = 1.0e-3 * (START_MV + i * STEP_MV);
      start = 1'b1;
      @(negedge clk);
      #1 start = 1'b0;
      @(posedge done);
      #1;
      if (count > 9'd256 || $isunknown(count))
        $fatal(1, "tally_sweep: count %0d at step %0d", count, i);
      $display("applied_mv = %.9f", 1.0e3 * tpa);
      $display("highs = %0d", count);
    end
    $display("bench done");
    $finish;
  end

endmodule
