// ----------------------------------------------------------------------
// pentaband_gray.sv   Value crossing between clocks as Gray code
// ----------------------------------------------------------------------

module pentaband_gray #(
  parameter int WIDTH = 8
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] value,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] shown
);

  logic [WIDTH-1:0] walk, gray, gray_sync;

  // The crossed copy walks one step a cycle towards the value, so the Gray
  // register only ever changes one bit at a time, whatever jump the value makes.
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      walk <= '0;
      gray <= '0;
    end else begin
      if (walk < value)
        walk <= walk + 1'b1;
      else if (walk > value)
        walk <= walk - 1'b1;
      gray <= walk ^ (walk >> 1);
    end

  pentaband_sync #(.WIDTH(WIDTH)) sync (
    .clk(dst_clk), .rst_n(dst_rst_n), .d(gray), .q(gray_sync)
  );

  always_comb
    for (int i = 0; i < WIDTH; i++)
      shown[i] = ^(gray_sync >> i);

endmodule
