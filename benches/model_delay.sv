// Clock-to-output of the real-number model at 1, 5 and 50 mV, each decision after an opposite full-scale one.
`timescale 1ns / 1ps

module model_delay #(
  parameter real T0_NS  = -1.0,
  parameter real TAU_NS = -1.0,
  parameter real V1_MV  = -1.0,
  parameter real VOS_MV = 0.0,
  parameter real E_PJ   = -1.0,
  parameter real VDD    = -1.0
);

  // The transistors' transient runs are noiseless, so the model is compared with its noise and mismatch at zero.
  logic clk = 1'b0;
  logic q, qb, en;
  real  col, ramp, energy_pj, vos_mv;
  real  edge_ns, rise_ns, fall_ns;
  real  overdrive_mv [3] = '{1.0, 5.0, 50.0};

  olocomparator #(
    .T0_NS(T0_NS), .TAU_NS(TAU_NS), .V1_MV(V1_MV), .VOS_MV(VOS_MV),
    .SIGMA_VOS_MV(0.0), .VN_UV(0.0), .E_PJ(E_PJ), .SEED(1)
  ) dut (
    .clk, .test(1'b0), .col, .ramp, .tpa(0.0), .tpb(0.0), .q, .qb, .en, .energy_pj, .vos_mv
  );

  // ONE DECISION: INPUT SET IN THE RESET HALF, CLOCK RISES, Q READ AT THE FALLING EDGE
  task automatic decide(input real vin_mv, output real delay_ns);
    real start_ns;
    col  = 0.5 * VDD + 0.5e-3 * vin_mv;
    ramp = 0.5 * VDD - 0.5e-3 * vin_mv;
    #25 clk = 1'b1;
    start_ns = $realtime;
    delay_ns = -1.0;
    fork
      begin
        @(q);
        delay_ns = $realtime - start_ns;
      end
      #50;
    join_any
    disable fork;
    clk = 1'b0;
    #25;
  endtask

  initial begin
    if (VDD <= 0.0) $fatal(1, "model_delay: VDD must be given");
    foreach (overdrive_mv[k]) begin
      decide(-500.0, edge_ns);
      decide(VOS_MV + overdrive_mv[k], rise_ns);
      decide(500.0, edge_ns);
      decide(VOS_MV - overdrive_mv[k], fall_ns);
      if (rise_ns < 0.0 || fall_ns < 0.0) $fatal(1, "model_delay: no decision at %g mV", overdrive_mv[k]);
      $display("model_tcq_%0dmv_ns = %g", $rtoi(overdrive_mv[k]), rise_ns > fall_ns ? rise_ns : fall_ns);
    end
    $display("bench done");
    $finish;
  end

endmodule
