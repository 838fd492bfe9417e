// ----------------------------------------------------------------------
// pentaband_logic.sv   Sequencer and register block of Pentaband
// ----------------------------------------------------------------------

module pentaband_logic (
  input  logic       refclk,

  // APB
  input  logic       pclk,
  input  logic       presetn,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [4:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // analog blocks
  input  logic [3:0] vc,
  input  logic       reflost,
  input  logic       slip,
  input  logic       fb,
  output logic       en,
  output logic       measure,
  output logic       detect_rst_n,
  output logic       ring_en,
  output logic [3:0] band,
  output logic [2:0] icp,
  output logic       preset,
  output logic       div_rst,
  output logic       pfd_en,
  output logic       clk_en,
  output logic       lock
);

  logic       clk_enable, search_enable, restart_toggle;
  logic       band_override, pump_override;
  logic [2:0] band_value, pump_value;
  logic       cal_fail, ref_rst_n;
  logic [2:0] band_index, band_shown;
  logic [7:0] last_count, count_shown;
  logic       lock_s, reflost_s, cal_fail_s;
  logic [3:0] vc_s;

  // EN powers the bias and the REFLOST timer directly, and holds the sequencer in reset while low.
  pentaband_regs regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .en, .clk_enable, .search_enable, .restart_toggle, .band_override, .band_value, .pump_override, .pump_value,
    .lock(lock_s), .reflost(reflost_s), .cal_fail(cal_fail_s), .band_index(band_shown), .vc(vc_s),
    .last_count(count_shown)
  );

  pentaband_ctrl ctrl (
    .refclk, .rst_n(presetn & en),
    .clk_enable, .search_enable, .restart_toggle, .band_override, .band_value, .pump_override, .pump_value,
    .vc, .reflost, .slip, .fb,
    .measure, .detect_rst_n, .ring_en, .band, .icp, .preset, .div_rst, .pfd_en, .clk_en,
    .lock, .cal_fail, .band_index, .last_count, .ref_rst_n
  );

  // Status into PCLK
  pentaband_sync #(.WIDTH(7)) status_sync (
    .clk(pclk), .rst_n(presetn),
    .d({lock, reflost, cal_fail, vc}), .q({lock_s, reflost_s, cal_fail_s, vc_s})
  );

  pentaband_gray #(.WIDTH(3)) band_cross (
    .src_clk(refclk), .src_rst_n(ref_rst_n), .value(band_index),
    .dst_clk(pclk), .dst_rst_n(presetn), .shown(band_shown)
  );

  pentaband_gray #(.WIDTH(8)) count_cross (
    .src_clk(refclk), .src_rst_n(ref_rst_n), .value(last_count),
    .dst_clk(pclk), .dst_rst_n(presetn), .shown(count_shown)
  );

endmodule
