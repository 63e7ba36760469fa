`timescale 1ns / 1ps

module bpf_run;

  localparam realtime HALF_PERIOD = 500ns;
  localparam realtime SAMPLE_BEFORE_FALL = 30ns;
  localparam realtime DRIVE_DELAY = 1ns;
  localparam int RESET_CYCLES = 3;
  localparam realtime RESET_PULSE_START = 250ns;
  localparam realtime RESET_PULSE_LENGTH = 150ns;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real in_diff = 0.0;
  real bp_diff, lp_diff;

  bpf_model model (
    .clk(clk),
    .rst_n(rst_n),
    .in_diff(in_diff),
    .bp_diff(bp_diff),
    .lp_diff(lp_diff)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // One stimulus value a cycle (hex of $realtobits), applied just after each rising edge from the
  // release on. Every cycle writes bp, lp and in (hex) from the end of phase 1. With +reset_at=K,
  // rst_n pulses low inside phase 2 of cycle K only, to show that a fall clears at once.
  initial begin
    string stimulus_file, record_file;
    int stimulus, record, count, cycle, reset_at;
    logic [63:0] bits;

    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = -1;

    if (!$value$plusargs("stimulus=%s", stimulus_file))
      $fatal(1, "bpf_run: no stimulus file given (+stimulus=FILE)");
    if (!$value$plusargs("record=%s", record_file))
      $fatal(1, "bpf_run: no record file given (+record=FILE)");
    stimulus = $fopen(stimulus_file, "r");
    if (stimulus == 0) $fatal(1, "bpf_run: cannot open %s", stimulus_file);
    record = $fopen(record_file, "w");
    if (record == 0) $fatal(1, "bpf_run: cannot write %s", record_file);

    repeat (RESET_CYCLES) @(posedge clk);
    cycle = 0;
    forever begin
      count = $fscanf(stimulus, "%h", bits);
      if (count != 1) break;
      #(DRIVE_DELAY);
      rst_n = 1'b1;
      in_diff = $bitstoreal(bits);
      #(HALF_PERIOD - SAMPLE_BEFORE_FALL - DRIVE_DELAY);
      $fdisplay(record, "%h %h %h", $realtobits(bp_diff), $realtobits(lp_diff), $realtobits(in_diff));
      if (cycle == reset_at) begin
        @(negedge clk);
        #(RESET_PULSE_START) rst_n = 1'b0;
        #(RESET_PULSE_LENGTH) rst_n = 1'b1;
      end
      cycle++;
      @(posedge clk);
    end
    $fclose(record);
    $finish;
  end

endmodule
