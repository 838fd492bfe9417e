// ----------------------------------------------------------------------
// pentaband_reset.sv   Reset asserted at once, released on a clock edge
// ----------------------------------------------------------------------

module pentaband_reset (
  input  logic clk,
  input  logic rst_n,
  output logic sync_n
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= 1'b0;
      sync_n <= 1'b0;
    end else begin
      meta   <= 1'b1;
      sync_n <= meta;
    end

endmodule
