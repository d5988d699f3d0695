// Self-checking bench of the test-mode tally around the comparator model: counts, restart, reset, back-to-back runs and done timing.
`timescale 1ns / 1ps

module tally_bench;

  // TIMING
  // Inputs change a quarter period after the rising edge, outputs are read a quarter period
  // after the falling edge: a tally that samples on the wrong edge is seen half a clock off.
  localparam real    PERIOD_NS = 100.0;  // 10 MHz
  localparam integer SAMPLES   = 256;
  localparam integer COLUMNS   = 2;

  // TEST STIMULUS
  // Noise and offsets are stimulus for the tally, not the comparator's figures. SIGMA_VOS_MV = 0
  // leaves each column's offset at exactly its VOS_MV, so TPA - TPB = VOS_MV + od_mv gives the
  // overdrive od_mv and P(high) = Phi(od_mv / vn).
  localparam real VN_UV   = 1000.0;  // 1 mV rms: round windows
  localparam real VN_MV   = VN_UV * 1.0e-3;
  localparam real VOS0_MV = 3.0;     // one offset of each sign
  localparam real VOS1_MV = -4.5;
  localparam real TPB_V   = 0.9;
  localparam real FAR_MV  = 20.0 * VN_MV;  // no decision left to chance: P(low) below 1e-88
  localparam real ALPHA   = 1.0e-6;        // binomial tail outside each count window, either side

  // DELAY AND ENERGY: BENCH TEST VALUES
  // Every decision settles within 1 + 0.2 * ln(1 mV / 1e-16 mV) < 9 ns of the rising edge, long
  // before the falling edge at 50 ns, so the count depends on offset and noise alone.
  localparam real T0_NS  = 1.0;
  localparam real TAU_NS = 0.2;
  localparam real V1_MV  = 1.0;
  localparam real E_PJ   = 0.1;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic start = 1'b0;
  real  od_mv = -FAR_MV;

  logic [8:0] count [COLUMNS];
  logic       done  [COLUMNS];
  real        vos_mv [COLUMNS];

  always #(PERIOD_NS / 2) clk = ~clk;

  // COLUMNS: MODEL AND TALLY
  for (genvar c = 0; c < COLUMNS; c++) begin : column
    localparam real VOS_MV = c == 0 ? VOS0_MV : VOS1_MV;
    real  tpa;
    real  tpb = TPB_V;
    real  energy_pj;
    real  vos;
    logic q, qb, en;

    always @(od_mv) tpa = TPB_V + 1.0e-3 * (VOS_MV + od_mv);
    initial tpa = TPB_V + 1.0e-3 * (VOS_MV + od_mv);

    olocomparator #(
      .T0_NS(T0_NS), .TAU_NS(TAU_NS), .V1_MV(V1_MV), .VOS_MV(VOS_MV), .SIGMA_VOS_MV(0.0),
      .VN_UV(VN_UV), .E_PJ(E_PJ), .SEED(11 + c)
    ) comparator (
      .clk, .test(1'b1), .col(0.0), .ramp(0.0), .tpa, .tpb,
      .q, .qb, .en, .energy_pj, .vos_mv(vos)
    );

    tally counter (.clk, .rst, .start, .q, .count(count[c]), .done(done[c]));

    always @(vos) vos_mv[c] = vos;
  end

  // CHECKS
  integer failures = 0;
  integer checks = 0;

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (ok !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL at %0t ns: %s", $time / 1000, what);
    end
  endtask

  // One clock: start, reset and overdrive set a quarter period after the rising edge (the
  // overdrive is decided at the next one), then on to a quarter period after the falling edge.
  task automatic step(input logic start_in, input logic rst_in, input real od_in_mv);
    @(posedge clk);
    #(PERIOD_NS / 4);
    start = start_in;
    rst   = rst_in;
    od_mv = od_in_mv;
    #(PERIOD_NS / 2);
  endtask

  // EXPECTED COUNT WINDOW
  // P(N(0,1) > z) for z >= 0, as erfc(z / sqrt 2) / 2 by Abramowitz and Stegun 7.1.26 (error below 1.5e-7).
  function automatic real upper_tail(input real z);
    real x, t;
    x = z / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.3275911 * x);
    upper_tail = 0.5 * t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
                 + t * (-1.453152027 + t * 1.061405429)))) * $exp(-x * x);
  endfunction

  function automatic real ln_factorial(input integer n);
    ln_factorial = 0.0;
    for (int k = 2; k <= n; k++) ln_factorial = ln_factorial + $ln(k);
  endfunction

  // P(count = k) of a binomial of SAMPLES trials with ln p and ln(1 - p).
  function automatic real binomial(input integer k, input real ln_p, input real ln_q);
    binomial = $exp(ln_factorial(SAMPLES) - ln_factorial(k) - ln_factorial(SAMPLES - k)
                    + k * ln_p + (SAMPLES - k) * ln_q);
  endfunction

  // The window [lo, hi] leaves at most ALPHA of the count's distribution below lo and above hi.
  task automatic count_window(input real od_in_mv, output integer lo, output integer hi);
    real z, p_high, p_low, tail;
    z = od_in_mv / VN_MV;
    // Each probability from its own tail, so neither is lost to rounding near 1.
    p_low  = z >= 0.0 ? upper_tail(z) : 1.0 - upper_tail(-z);
    p_high = z >= 0.0 ? 1.0 - upper_tail(z) : upper_tail(-z);
    if (p_low <= 0.0) begin
      lo = SAMPLES;
      hi = SAMPLES;
    end else if (p_high <= 0.0) begin
      lo = 0;
      hi = 0;
    end else begin
      lo = 0;
      tail = binomial(0, $ln(p_high), $ln(p_low));
      while (tail <= ALPHA) begin
        lo = lo + 1;
        tail = tail + binomial(lo, $ln(p_high), $ln(p_low));
      end
      hi = SAMPLES;
      tail = binomial(SAMPLES, $ln(p_high), $ln(p_low));
      while (tail <= ALPHA) begin
        hi = hi - 1;
        tail = tail + binomial(hi, $ln(p_high), $ln(p_low));
      end
    end
  endtask

  // ONE TALLY
  // Start, then SAMPLES decisions at od_in_mv; the decision after the last one is at after_mv.
  // Done must stay low through the first SAMPLES - 1 samples and rise with the last one, and
  // the count must lie in its window.
  task automatic tally_run(input real od_in_mv, input real after_mv);
    integer lo, hi;
    logic   early [COLUMNS];
    count_window(od_in_mv, lo, hi);
    step(1'b1, 1'b0, od_in_mv);
    for (int c = 0; c < COLUMNS; c++) begin
      check(done[c] === 1'b0 && count[c] === 9'd0, $sformatf("column %0d: start clears count and done", c));
      early[c] = 1'b0;
    end
    for (int k = 1; k <= SAMPLES; k++) begin
      step(1'b0, 1'b0, k < SAMPLES ? od_in_mv : after_mv);
      if (k < SAMPLES)
        for (int c = 0; c < COLUMNS; c++) early[c] = early[c] | (done[c] !== 1'b0);
    end
    for (int c = 0; c < COLUMNS; c++) begin
      check(!early[c], $sformatf("column %0d at %+.1f mV: done low through sample %0d", c, od_in_mv, SAMPLES - 1));
      check(done[c] === 1'b1, $sformatf("column %0d at %+.1f mV: done after sample %0d", c, od_in_mv, SAMPLES));
      check(count[c] >= lo && count[c] <= hi,
            $sformatf("column %0d at %+.1f mV: count %0d in %0d to %0d", c, od_in_mv, count[c], lo, hi));
      $display("column %0d, overdrive %+.1f mV: count %0d, window %0d to %0d", c, od_in_mv, count[c], lo, hi);
    end
  endtask

  // Start, then n decisions far above the offset: the count follows every sample exactly.
  task automatic partial_run(input integer n, input string what);
    logic wrong [COLUMNS];
    step(1'b1, 1'b0, FAR_MV);
    for (int c = 0; c < COLUMNS; c++) wrong[c] = 1'b0;
    for (int k = 1; k <= n; k++) begin
      step(1'b0, 1'b0, FAR_MV);
      for (int c = 0; c < COLUMNS; c++) wrong[c] = wrong[c] | (count[c] !== k) | (done[c] !== 1'b0);
    end
    for (int c = 0; c < COLUMNS; c++)
      check(!wrong[c], $sformatf("column %0d, %s: count equals the samples taken, done low", c, what));
  endtask

  // n clocks with Q toggling: count and done hold.
  task automatic hold(input integer n, input string what);
    logic [8:0] held [COLUMNS];
    logic       moved [COLUMNS];
    for (int c = 0; c < COLUMNS; c++) begin
      held[c] = count[c];
      moved[c] = 1'b0;
    end
    for (int k = 1; k <= n; k++) begin
      step(1'b0, 1'b0, k % 2 ? FAR_MV : -FAR_MV);
      for (int c = 0; c < COLUMNS; c++) moved[c] = moved[c] | (count[c] !== held[c]) | (done[c] !== 1'b1);
    end
    for (int c = 0; c < COLUMNS; c++)
      check(!moved[c], $sformatf("column %0d, %s: count and done hold", c, what));
  endtask

  // SEQUENCE
  logic wrong [COLUMNS];

  initial begin
    // Reset, then idle: nothing counts.
    step(1'b0, 1'b1, -FAR_MV);
    for (int c = 0; c < COLUMNS; c++)
      check(vos_mv[c] == (c == 0 ? VOS0_MV : VOS1_MV), $sformatf("column %0d: offset is VOS_MV", c));
    for (int c = 0; c < COLUMNS; c++) wrong[c] = 1'b0;
    for (int k = 0; k < 8; k++) begin
      step(1'b0, 1'b0, k % 2 ? FAR_MV : -FAR_MV);
      for (int c = 0; c < COLUMNS; c++) wrong[c] = wrong[c] | (count[c] !== 9'd0) | (done[c] !== 1'b0);
    end
    step(1'b0, 1'b0, -FAR_MV);
    for (int c = 0; c < COLUMNS; c++) check(!wrong[c], $sformatf("column %0d: idle after reset", c));

    // Far above and far below, with the decisions either side of the window on the other side:
    // 256 and 0 exactly, so a short count, a lost clock or a shifted window shows.
    tally_run(FAR_MV, -FAR_MV);
    hold(40, "after a full count");
    tally_run(-FAR_MV, FAR_MV);
    hold(40, "after an empty count");

    // Back to back, each start on the clock after done: the Phi law about each offset.
    tally_run(0.0, VN_MV);
    tally_run(VN_MV, -VN_MV);
    tally_run(-VN_MV, 0.5 * VN_MV);
    tally_run(0.5 * VN_MV, -0.5 * VN_MV);
    tally_run(-0.5 * VN_MV, 2.0 * VN_MV);
    tally_run(2.0 * VN_MV, -2.0 * VN_MV);
    tally_run(-2.0 * VN_MV, 3.0 * VN_MV);
    tally_run(3.0 * VN_MV, -FAR_MV);
    hold(20, "after back-to-back runs");

    // Restart: a start after 100 high samples begins a new tally of 256 low ones.
    partial_run(100, "before a restart");
    tally_run(-FAR_MV, FAR_MV);

    // Reset in the middle: count and done clear and stay clear while Q keeps deciding high.
    partial_run(100, "before a reset");
    step(1'b0, 1'b1, FAR_MV);
    for (int c = 0; c < COLUMNS; c++) begin
      check(count[c] === 9'd0 && done[c] === 1'b0, $sformatf("column %0d: reset in the middle clears", c));
      wrong[c] = 1'b0;
    end
    for (int k = 0; k < 300; k++) begin
      step(1'b0, 1'b0, FAR_MV);
      for (int c = 0; c < COLUMNS; c++) wrong[c] = wrong[c] | (count[c] !== 9'd0) | (done[c] !== 1'b0);
    end
    for (int c = 0; c < COLUMNS; c++) check(!wrong[c], $sformatf("column %0d: nothing counts after a reset", c));
    tally_run(FAR_MV, -FAR_MV);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("bench done");
    $finish;
  end

endmodule
