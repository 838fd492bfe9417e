// ----------------------------------------------------------------------
// pb_model.sv   Behavioural analog blocks around the Pentaband logic
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module pb_model (
  input  logic       refclk,
  input  logic       en,
  input  logic       measure,
  input  logic       detect_rst_n,
  input  logic       ring_en,
  input  logic [3:0] band,
  input  logic [2:0] icp,
  input  logic       preset,
  input  logic       div_rst,
  input  logic       pfd_en,
  input  logic       clk_en,
  output logic [3:0] vc,
  output logic       reflost,
  output logic       slip,
  output logic       fb,
  output logic       clk
);

  // Typical-corner figures
  localparam real VMID        = 0.47 * 1.8;
  localparam real R_ZERO      = 27.0e3;
  localparam real C1          = 24.0e-12;
  localparam real PRESET_TAU  = 20.0;
  localparam real TIMEOUT     = 22.0;
  localparam real WINDOW      = 1.0;

  // Set by the testbench
  real ring_scale     = 1.0;
  real top_scale      = 1.0;
  real detector_scale = 1.0;
  real leak           = 0.0;
  int  forced_slips   = 0;

  real vc1   = VMID;
  real vctrl = VMID;
  real pump  = 0.0;
  real last  = 0.0;
  logic hold = 1'b0;

  logic ring = 1'b0;
  logic up = 1'b0, dn = 1'b0;
  logic pfd_active;

  // ====================================================================
  // Loop filter
  // ====================================================================

  // Integrates over the interval just ended with the state it held, then
  // takes the present state, so it is called after every change.
  task automatic update();
    real dt;
    dt = ($realtime - last) * 1.0e-9;
    last = $realtime;
    if (hold)
      vc1 = VMID + (vc1 - VMID) * $exp(-dt * 1.0e9 / PRESET_TAU);
    else
      vc1 = vc1 + (pump + leak) * dt / C1;
    if (vc1 < 0.0) vc1 = 0.0;
    if (vc1 > 1.8) vc1 = 1.8;
    hold = (preset === 1'b1);
    pump = 2.0e-6 * (icp + 1) * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
    vctrl = hold ? vc1 : vc1 + pump * R_ZERO;
  endtask

  always @(preset or icp) update();

  // ====================================================================
  // Ring and divider
  // ====================================================================

  function automatic int ones(input logic [3:0] code);
    return code[0] + code[1] + code[2] + code[3];
  endfunction

  // Band b spans 280 to 406 MHz times 1.307^b over 0.40 to 1.35 V.
  function automatic real frequency(input int b, input real v);
    real clipped;
    clipped = (v < 0.2) ? 0.2 : (v > 1.6) ? 1.6 : v;
    return ring_scale * (b == 4 ? top_scale : 1.0) * 280.0e6 * (1.307 ** b) * (1.45 ** ((clipped - 0.40) / 0.95));
  endfunction

  always begin
    if (ring_en === 1'b1) begin
      update();
      #(0.5e9 / frequency(ones(band), vctrl));
      ring = ~ring;
    end else begin
      ring = 1'b0;
      @(ring_en);
    end
  end

  logic [2:0] divider = 3'd0;

  always @(posedge ring or posedge div_rst)
    if (div_rst)
      divider <= 3'd0;
    else
      divider <= divider + 3'd1;

  assign fb = divider[2];

  // ====================================================================
  // PFD and pump
  // ====================================================================

  assign pfd_active = (pfd_en === 1'b1) && !reflost;

  always @(posedge refclk)
    if (pfd_active) begin
      up = 1'b1;
      if (dn) {up, dn} = 2'b00;
      update();
    end

  always @(posedge fb)
    if (pfd_active) begin
      dn = 1'b1;
      if (up) {up, dn} = 2'b00;
      update();
    end

  always @(negedge pfd_active) begin
    {up, dn} = 2'b00;
    update();
  end

  // ====================================================================
  // Lock window
  // ====================================================================

  // UP still high a window after REF means FB late, DN still high a window
  // after FB means FB early.
  logic early = 1'b0;

  initial slip = 1'b0;

  always @(posedge fb) begin
    #(WINDOW);
    if (dn) early = 1'b1;
  end

  always @(posedge refclk) begin
    #(WINDOW);
    slip  = pfd_active && (up || early || forced_slips > 0);
    early = 1'b0;
    if (forced_slips > 0)
      forced_slips--;
  end

  // ====================================================================
  // Detector
  // ====================================================================

  // Twice the set time of each detector step, ns
  function automatic real threshold(input int step);
    case (step)
      0:       return 9.3;
      1:       return 12.2;
      2:       return 15.9;
      default: return 20.8;
    endcase
  endfunction

  real edge_time = 0.0;
  real rise_time = -1.0;

  initial vc = 4'b0000;

  always @(posedge refclk) begin
    if (measure === 1'b1 && detect_rst_n === 1'b1 && rise_time >= 0.0) begin
      int count;
      count = 0;
      for (int i = 0; i < 4; i++)
        if ($realtime - rise_time > threshold(i) * detector_scale && count == i)
          count++;
      vc = 4'((1 << count) - 1);
    end
    rise_time = $realtime;
  end

  always @(negedge detect_rst_n) vc = 4'b0000;

  // REFLOST times out 22 ns after the last REFCLK edge while EN is set.
  initial reflost = 1'b0;

  always @(refclk) begin
    edge_time = $realtime;
    reflost   = 1'b0;
  end

  always @(posedge en) edge_time = $realtime;

  always #0.5
    if (en !== 1'b1)
      reflost = 1'b0;
    else if ($realtime - edge_time > TIMEOUT)
      reflost = 1'b1;

  // ====================================================================
  // Output gate
  // ====================================================================

  logic gate_meta = 1'b0, gate = 1'b0, gate_latch = 1'b0;

  always @(posedge ring or posedge reflost)
    if (reflost)
      {gate, gate_meta} = 2'b00;
    else
      {gate, gate_meta} = {gate_meta, clk_en === 1'b1};

  always @(ring or gate)
    if (!ring) gate_latch = gate;

  assign clk = ring & gate_latch;

endmodule
