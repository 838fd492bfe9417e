// ----------------------------------------------------------------------
// pentaband_cosim.sv   Pentaband logic with one input and one output vector
// ----------------------------------------------------------------------

// d_cosim lists the bits of each vector from the most significant down, and
// vlnggen reorders separate ports, so every signal is packed into two vectors.
module pentaband_cosim (
  input  logic [25:0] in,
  output logic [24:0] out
);

  pentaband_logic logic_core (
    .refclk  (in[25]),
    .pclk    (in[24]),
    .presetn (in[23]),
    .psel    (in[22]),
    .penable (in[21]),
    .pwrite  (in[20]),
    .paddr   (in[19:15]),
    .pwdata  (in[14:7]),
    .vc      (in[6:3]),
    .reflost (in[2]),
    .slip    (in[1]),
    .fb      (in[0]),

    .prdata       (out[24:17]),
    .pready       (out[16]),
    .en           (out[15]),
    .measure      (out[14]),
    .detect_rst_n (out[13]),
    .ring_en      (out[12]),
    .band         (out[11:8]),
    .icp          (out[7:5]),
    .preset       (out[4]),
    .div_rst      (out[3]),
    .pfd_en       (out[2]),
    .clk_en       (out[1]),
    .lock         (out[0])
  );

endmodule
