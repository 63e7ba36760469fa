`timescale 1ns / 1ps

module reset_tb;

  localparam realtime HALF_PERIOD = 500ns;
  localparam realtime DRIVE_DELAY = 1ns;
  localparam int RELEASE_EDGE = 34;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  wire rst_n_sync;
  bit armed = 0;
  int failures = 0;

  bpf_ctrl control (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .rst_n_sync(rst_n_sync)
  );

  always #(HALF_PERIOD) clk = ~clk;

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endfunction

  // from the first assertion of rst_n or pd on, the output is never unknown
  always @(rst_n_sync)
    if (armed && $isunknown(rst_n_sync)) fail($sformatf("rst_n_sync goes to %b", rst_n_sync));

  always @(clk)
    if (armed) begin
      #(DRIVE_DELAY);
      if ($isunknown(rst_n_sync)) fail($sformatf("rst_n_sync is %b after a clk edge", rst_n_sync));
    end

  // by_pd picks the pin: pd high stands for rst_n low
  task automatic assert_mid_phase(logic level, bit by_pd);
    if (clk !== level) @(clk);
    #(HALF_PERIOD / 2);
    if (by_pd) pd = 1'b1;
    else rst_n = 1'b0;
    armed = 1;
    #(DRIVE_DELAY);
    if (rst_n_sync !== 1'b0)
      fail($sformatf("rst_n_sync is %b just after %s", rst_n_sync, by_pd ? "pd rises" : "rst_n falls"));
    repeat (4) @(posedge clk);
    #(DRIVE_DELAY);
    if (rst_n_sync !== 1'b0)
      fail($sformatf("rst_n_sync is %b while %s is held", rst_n_sync, by_pd ? "pd" : "rst_n"));
  endtask

  task automatic release_mid_phase(logic level, bit by_pd);
    if (clk !== level) @(clk);
    #(HALF_PERIOD / 2);
    if (by_pd) pd = 1'b0;
    else rst_n = 1'b1;
    #(DRIVE_DELAY);
    if (rst_n_sync !== 1'b0)
      fail($sformatf("rst_n_sync is %b just after %s", rst_n_sync, by_pd ? "pd falls" : "rst_n rises"));
    for (int edge_number = 1; edge_number <= RELEASE_EDGE + 8; edge_number++) begin
      @(posedge clk);
      #(DRIVE_DELAY);
      if (rst_n_sync !== (edge_number >= RELEASE_EDGE))
        fail($sformatf("rst_n_sync is %b after rising edge %0d from the release of %s", rst_n_sync,
                       edge_number, by_pd ? "pd" : "rst_n"));
    end
  endtask

  // The flip-flops start unknown and are clocked for two cycles before the first assertion,
  // which is of pd under +pd_first and of rst_n otherwise.
  initial begin
    bit first;
    first = $test$plusargs("pd_first");
    repeat (2) @(posedge clk);
    assert_mid_phase(1'b1, first);
    release_mid_phase(1'b0, first);
    assert_mid_phase(1'b0, first);
    release_mid_phase(1'b1, first);
    assert_mid_phase(1'b1, !first);
    release_mid_phase(1'b0, !first);
    assert_mid_phase(1'b0, !first);
    release_mid_phase(1'b1, !first);
    $display("reset_tb: %0d failures", failures);
    $finish;
  end

endmodule
