module bpf_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic rst_n_sync
);

  // combined reset
  // pd high acts as rst_n low on every flop. Either pin asserts the reset at once and
  // without the clock, and a glitch of the gate can only assert it, which restarts the hold.
  // The release of either pin reaches the counter only through the synchroniser below.
  logic reset_n;

  assign reset_n = rst_n && !pd;

  // clock gate
  // pd clears the latch and keeps it closed, so in power-down clk meets only the NOR and the
  // AND, each held by its other input, and gclk resumes on a rising clk edge. The latch is the
  // kit's own cell because Yosys maps this reset in RTL to a latch opened by pd, which passes
  // a cut pulse when pd falls in clk high.
  logic latch_open;
  logic enable;
  logic gclk;

  assign latch_open = !(clk || pd);

  sg13g2_dlhrq_1 gate_latch (.D(1'b1), .GATE(latch_open), .RESET_B(!pd), .Q(enable));

  // The AND is the kit's cell too, so that the constraints can define the clock at its output
  // and the clock tree starts behind the gate, where it stops in power-down.
  sg13g2_and2_1 gate_and (.A(clk), .B(enable), .X(gclk));

  // release synchroniser
  logic [1:0] sync;

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};

  // hold counter
  // Edge 0 is the rising edge that sets sync[1], and count reads k after edge k.
  // rst_n_sync therefore rises at edge 32, which is the 34th rising edge counted
  // from the first one after the release. The count wraps to 0 there and holds.
  logic [4:0] count;

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      count      <= '0;
      rst_n_sync <= 1'b0;
    end else if (sync[1] && !rst_n_sync) begin
      count <= count + 5'd1;
      if (count == 5'd31) rst_n_sync <= 1'b1;
    end

endmodule
