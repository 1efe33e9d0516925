// Reset synchroniser
module reset_synchroniser (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

  // Release four clock edges after rst_n rises. The input synchronisers then hold two samples
  // taken after release, so the first edge counted lies two clocks after rst_n is seen high.
  logic [2:0] stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= '0;
      rst_sync_n <= 1'b0;
    end else begin
      stage      <= {stage[1:0], 1'b1};
      rst_sync_n <= stage[2];
    end
  end

endmodule
