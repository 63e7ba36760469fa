module bpf_ctrl (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);

  // release synchroniser
  logic [1:0] sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  // hold counter
  // Edge 0 is the rising edge that sets sync[1], and count reads k after edge k.
  // rst_n_sync therefore rises at edge 32, which is the 34th rising edge counted
  // from the first one after rst_n's release. The count wraps to 0 there and holds.
  logic [4:0] count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count      <= '0;
      rst_n_sync <= 1'b0;
    end else if (sync[1] && !rst_n_sync) begin
      count <= count + 5'd1;
      if (count == 5'd31) rst_n_sync <= 1'b1;
    end

endmodule
