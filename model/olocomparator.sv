// Real-number model of one olocomparator column: a decision each rising clock edge, with its offset, noise, delay and energy.
`timescale 1ns / 1ps

module olocomparator #(
  parameter real    T0_NS        = -1.0,  // clock-to-output delay at an overdrive of V1_MV
  parameter real    TAU_NS       = -1.0,  // regeneration time constant
  parameter real    V1_MV        = -1.0,  // overdrive at which the delay is T0_NS
  parameter real    VOS_MV       = 0.0,   // offset of this column, fixed part
  parameter real    SIGMA_VOS_MV = -1.0,  // offset sigma from mismatch, drawn once with SEED
  parameter real    VN_UV        = -1.0,  // input-referred noise, rms, drawn each decision
  parameter real    E_PJ         = -1.0,  // supply and bias energy of one clock cycle
  parameter integer SEED         = 1
) (
  input  logic clk,
  input  logic test,
  input  real  col,
  input  real  ramp,
  input  real  tpa,
  input  real  tpb,
  output logic q,
  output logic qb,
  output logic en,
  output real  energy_pj,
  output real  vos_mv
);

  integer seed = SEED;
  integer cycle = 0;
  real    vin_mv;
  real    vod_mv;
  real    t_ns;

  function automatic real unit_normal();
    unit_normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // PARAMETERS FROM THE BLOCK RUNS
  // Negative defaults mark a figure that the instantiating bench has not given: the model refuses to run on it.
  initial begin
    if (T0_NS <= 0.0 || TAU_NS <= 0.0 || V1_MV <= 0.0 || SIGMA_VOS_MV < 0.0 || VN_UV < 0.0 || E_PJ < 0.0)
      $fatal(1, "olocomparator: T0_NS, TAU_NS, V1_MV, SIGMA_VOS_MV, VN_UV and E_PJ must come from the block runs");
    vos_mv    = VOS_MV + SIGMA_VOS_MV * unit_normal();
    energy_pj = 0.0;
    en        = 1'b0;
  end

  // EVALUATION: TEST MUX, OVERDRIVE, DELAY LAW
  always @(posedge clk) begin
    cycle     = cycle + 1;
    en        = 1'b1;
    energy_pj = energy_pj + E_PJ;
    vin_mv    = test ? 1.0e3 * (tpa - tpb) : 1.0e3 * (col - ramp);
    vod_mv    = vin_mv - vos_mv + 1.0e-3 * VN_UV * unit_normal();
    if (vod_mv != 0.0) begin
      t_ns = T0_NS + TAU_NS * $ln(V1_MV / (vod_mv < 0.0 ? -vod_mv : vod_mv));
      if (t_ns < 0.0) t_ns = 0.0;
      decide(cycle, vod_mv > 0.0, t_ns);
    end
  end

  // A decision that the falling edge overtakes never splits: Q holds and EN falls with the clock.
  task automatic decide(input integer this_cycle, input logic high, input real delay_ns);
    fork
      begin
        #(delay_ns);
        if (this_cycle == cycle && clk && en) begin
          q  = high;
          qb = !high;
          en = 1'b0;
        end
      end
    join_none
  endtask

  // RESET PHASE
  always @(negedge clk) en = 1'b0;

endmodule
