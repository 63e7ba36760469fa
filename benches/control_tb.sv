`timescale 1ns / 1ps

module control_tb;

  localparam realtime HALF_PERIOD = 500ns;
  localparam realtime DRIVE_DELAY = 1ns;
  localparam realtime SAMPLE_BEFORE_FALL = 30ns;
  localparam int RELEASE_EDGE = 34;
  localparam real STEP = 0.1;
  localparam int RING_SAMPLES = 60;

  // unit-capacitor counts of the array
  localparam real ALPHA1 = 24.0 / 29.0;
  localparam real ALPHA2 = 8.0 / 18.0;
  localparam real ALPHA3 = 8.0 / 18.0;
  localparam real ALPHA_IN = 2.0 / 29.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic rst_n_sync;
  real in_diff = STEP;
  real bp_diff, lp_diff;
  int failures = 0;

  bpf_ctrl control (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .rst_n_sync(rst_n_sync)
  );

  bpf_model model (
    .clk(clk),
    .rst_n(rst_n_sync),
    .in_diff(in_diff),
    .bp_diff(bp_diff),
    .lp_diff(lp_diff)
  );

  always #(HALF_PERIOD) clk = ~clk;

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic void expect_cleared(string when);
    if (bp_diff != 0.0 || lp_diff != 0.0)
      fail($sformatf("integrators not at zero %s (bp %g, lp %g)", when, bp_diff, lp_diff));
  endfunction

  function automatic string pin_name(bit by_pd);
    return by_pd ? "pd" : "rst_n";
  endfunction

  // Releases rst_n (or lowers pd) at the given time into the present phase and follows the
  // hold edge by edge, with a non-zero input throughout, so that a free integrator would move.
  task automatic release_and_hold(realtime into_phase, bit by_pd);
    logic phase;
    in_diff = STEP;
    phase = clk;
    #(into_phase);
    if (clk !== phase) fail("release point lies beyond the phase");
    if (by_pd) pd = 1'b0;
    else rst_n = 1'b1;
    #(DRIVE_DELAY);
    if (rst_n !== 1'b1 || pd !== 1'b0) fail("the release leaves rst_n low or pd high");
    expect_cleared($sformatf("at the release of %s", pin_name(by_pd)));

    for (int edge_number = 1; edge_number <= RELEASE_EDGE; edge_number++) begin
      @(posedge clk);
      #(DRIVE_DELAY);
      if (rst_n_sync !== (edge_number >= RELEASE_EDGE))
        fail($sformatf("rst_n_sync is %b after rising edge %0d of the hold from %s", rst_n_sync, edge_number,
                       pin_name(by_pd)));
      expect_cleared($sformatf("in phase 1 after rising edge %0d", edge_number));
      if (edge_number == RELEASE_EDGE) break;
      @(negedge clk);
      #(DRIVE_DELAY);
      expect_cleared($sformatf("in phase 2 after rising edge %0d", edge_number));
    end

    // the first integration after the release takes the one-cycle pulse
    @(negedge clk);
    #(DRIVE_DELAY);
    if (magnitude(bp_diff - ALPHA_IN * STEP) > 1e-3 * ALPHA_IN * STEP)
      fail($sformatf("bp is %g after the first phase 2 of the release, not %g", bp_diff, ALPHA_IN * STEP));
    @(posedge clk);
    #(DRIVE_DELAY);
    in_diff = 0.0;
  endtask

  // The record of bp at the end of phase 1 after a one-cycle pulse, against the difference
  // equations of the two integrators with the unit-capacitor counts.
  task automatic ring(int samples);
    real expected_a, expected_b, next_a, next_b, input_value;
    real early_peak, late_peak;
    real record[RING_SAMPLES];
    int crossings, first_crossing, last_crossing;

    expected_a = 0.0;
    expected_b = 0.0;
    early_peak = 0.0;
    late_peak = 0.0;
    for (int sample = 0; sample < samples; sample++) begin
      #(HALF_PERIOD - SAMPLE_BEFORE_FALL - DRIVE_DELAY);
      record[sample] = bp_diff;
      input_value = sample == 0 ? STEP : 0.0;
      next_a = expected_a + ALPHA_IN * input_value - ALPHA1 * expected_b;
      next_b = expected_b + ALPHA2 * expected_a - ALPHA3 * expected_b;
      expected_a = next_a;
      expected_b = next_b;

      // samples near a zero crossing carry no sign
      if (magnitude(expected_a) > 0.1 * ALPHA_IN * STEP && record[sample] * expected_a <= 0.0)
        fail($sformatf("bp sample %0d after the pulse is %g, expected sign of %g", sample, record[sample], expected_a));
      if (magnitude(record[sample] - expected_a) > 0.05 * ALPHA_IN * STEP)
        fail($sformatf("bp sample %0d after the pulse is %g, expected %g", sample, record[sample], expected_a));
      if (sample < samples / 2) begin
        if (magnitude(record[sample]) > early_peak) early_peak = magnitude(record[sample]);
      end else if (magnitude(record[sample]) > late_peak) late_peak = magnitude(record[sample]);
      @(posedge clk);
      #(DRIVE_DELAY);
    end

    // period from the rising zero crossings
    crossings = 0;
    first_crossing = 0;
    last_crossing = 0;
    for (int sample = 1; sample < samples; sample++)
      if (record[sample - 1] < 0.0 && record[sample] >= 0.0) begin
        if (crossings == 0) first_crossing = sample;
        last_crossing = sample;
        crossings++;
      end
    if (crossings < 3)
      fail($sformatf("bp crosses zero upwards %0d times in %0d samples after the pulse", crossings, samples));
    else if ((last_crossing - first_crossing) < 9.0 * (crossings - 1) ||
             (last_crossing - first_crossing) > 11.0 * (crossings - 1))
      fail($sformatf("bp rings with %0.2f samples a period, not near 10",
                     real'(last_crossing - first_crossing) / (crossings - 1)));

    // about 0.3 of the early peak is left after 30 samples
    if (!(late_peak > 0.15 * early_peak && late_peak < 0.6 * early_peak))
      fail($sformatf("bp peak falls from %g to %g over the record, not a decaying ring", early_peak, late_peak));
  endtask

  // Asserts rst_n (or raises pd) in the middle of the present phase and checks that both
  // integrators are at zero at once and until the phase ends, then that they stay there for
  // longer than a hold.
  task automatic reset_mid_phase(logic level, bit by_pd);
    string action;
    action = by_pd ? "pd rises" : "rst_n falls";
    if (level) @(posedge clk);
    else @(negedge clk);
    #(HALF_PERIOD / 2);
    if (bp_diff == 0.0 || lp_diff == 0.0)
      fail($sformatf("an integrator is already at zero before the reset in phase %0d (bp %g, lp %g)",
                     level ? 1 : 2, bp_diff, lp_diff));
    in_diff = STEP;
    if (by_pd) pd = 1'b1;
    else rst_n = 1'b0;
    #(DRIVE_DELAY);
    if (rst_n_sync !== 1'b0) fail($sformatf("rst_n_sync is %b just after %s", rst_n_sync, action));
    expect_cleared($sformatf("just after %s in phase %0d", action, level ? 1 : 2));
    #(HALF_PERIOD / 2 - 2 * DRIVE_DELAY);
    if (clk !== level) fail("the phase of the reset ended early");
    expect_cleared($sformatf("at the end of phase %0d in which %s", level ? 1 : 2, action));

    for (int edge_number = 1; edge_number <= RELEASE_EDGE + 4; edge_number++) begin
      @(posedge clk);
      #(DRIVE_DELAY);
      if (rst_n_sync !== 1'b0)
        fail($sformatf("rst_n_sync is %b at rising edge %0d while %s is held", rst_n_sync, edge_number,
                       by_pd ? "pd" : "rst_n"));
      expect_cleared($sformatf("at rising edge %0d while %s is held", edge_number, by_pd ? "pd" : "rst_n"));
    end
  endtask

  // With pd high, rst_n falls and rises again and must not start the hold.
  task automatic toggle_rst_n_in_power_down();
    if (pd !== 1'b1) fail("pd is low where the bench expects power-down");
    @(negedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    for (int edge_number = 1; edge_number <= RELEASE_EDGE + 4; edge_number++) begin
      @(posedge clk);
      #(DRIVE_DELAY);
      if (rst_n_sync !== 1'b0)
        fail($sformatf("rst_n_sync is %b at rising edge %0d after rst_n rises with pd high", rst_n_sync,
                       edge_number));
      expect_cleared($sformatf("at rising edge %0d after rst_n rises with pd high", edge_number));
    end
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #(DRIVE_DELAY);
    expect_cleared("while rst_n is held low from the start");

    // rst_n released in phase 1, ring, rst_n asserted in phase 1
    release_and_hold(200ns, 1'b0);
    ring(RING_SAMPLES);
    reset_mid_phase(1'b1, 1'b0);

    // rst_n released in phase 2, ring, pd raised in phase 2
    @(negedge clk);
    release_and_hold(300ns, 1'b0);
    ring(RING_SAMPLES);
    reset_mid_phase(1'b0, 1'b1);

    // pd lowered in phase 1, ring, pd raised in phase 1
    @(posedge clk);
    release_and_hold(200ns, 1'b1);
    ring(RING_SAMPLES);
    reset_mid_phase(1'b1, 1'b1);

    // rst_n pulsed in power-down, then pd lowered in phase 2, ring
    toggle_rst_n_in_power_down();
    @(negedge clk);
    release_and_hold(300ns, 1'b1);
    ring(RING_SAMPLES);

    $display("control_tb: %0d failures", failures);
    $finish;
  end

endmodule
