// ----------------------------------------------------------------------
// reset_tb.sv   Unknown outputs after reset under random inputs
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  localparam int ROUNDS = 40;
  localparam int OUTPUTS = 25;

  logic       refclk = 1'b0, pclk = 1'b0, presetn;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0] paddr = 5'd0;
  logic [7:0] pwdata = 8'd0, prdata;
  logic [3:0] vc = 4'd0, band;
  logic [2:0] icp;
  logic       reflost = 1'b0, slip = 1'b0, fb = 1'b0;
  logic       pready, en, measure, detect_rst_n, ring_en, preset, div_rst, pfd_en, clk_en, lock;

  pentaband_logic dut (
    .refclk, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .vc, .reflost, .slip, .fb, .en, .measure, .detect_rst_n, .ring_en, .band, .icp, .preset, .div_rst,
    .pfd_en, .clk_en, .lock
  );

  logic [OUTPUTS-1:0] outputs, unknown = '0;
  logic               armed = 1'b0, clocks_stopped = 1'b0;
  int                 seed = 20261220;
  int                 samples = 0;

  assign outputs = {prdata, pready, en, measure, detect_rst_n, ring_en, band, icp, preset, div_rst, pfd_en, clk_en,
                    lock};

  always #12.5 pclk = ~pclk;

  // Every output bit, sampled on every input change once reset has been asserted
  task automatic sample();
    #0.1;
    if (armed) begin
      samples++;
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown[i] = 1'b1;
    end
  endtask

  // Writes bias towards CTRL with EN set, so the sequencer runs too.
  task automatic shake();
    int pick;
    pick = $urandom(seed) % 16;
    seed = seed + 1;
    psel    = $random(seed);
    penable = $random(seed);
    pwrite  = $random(seed);
    paddr   = (pick < 6) ? 5'(4 * pick) : 5'($random(seed));
    pwdata  = (pick < 3) ? 8'h07 : 8'($random(seed));
    vc      = $random(seed);
    reflost = ($random(seed) % 8) == 0;
    slip    = $random(seed);
    if (!clocks_stopped) begin
      refclk = $random(seed);
      fb     = $random(seed);
    end
  endtask

  initial begin
    // power-up: reset from time zero, inputs steady, no clock edge but PCLK
    presetn = 1'b0;
    #0.1 armed = 1'b1;
    clocks_stopped = 1'b1;
    shake();
    repeat (20) begin
      sample();
      #5;
    end

    for (int round = 0; round < ROUNDS; round++) begin
      clocks_stopped = (round % 4 == 1);

      // reset with random inputs
      #($urandom(seed) % 20 + 1);
      presetn = 1'b0;
      #0.1 armed = 1'b1;
      repeat ($urandom(seed) % 20 + 2) begin
        shake();
        sample();
        #($urandom(seed) % 5 + 1);
      end

      // released, still random
      presetn = 1'b1;
      clocks_stopped = (round % 4 == 2);
      repeat (400) begin
        shake();
        sample();
        #($urandom(seed) % 7 + 1);
      end
    end

    $display("reset_samples %0d", samples);
    $display("reset_unknowns %0d", $countones(unknown));
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i])
        $display("unknown output bit %0d", i);
    $finish;
  end

endmodule
