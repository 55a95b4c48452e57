// Reset synchroniser, asserted at once and released on the second clock edge.
module rx_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic sync_rst_n
);

  logic first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first      <= 1'b0;
      sync_rst_n <= 1'b0;
    end else begin
      first      <= 1'b1;
      sync_rst_n <= first;
    end
  end

endmodule
