// ----------------------------------------------------------------------
// pentaband_pkg.sv   Sequence lengths and pump table of pentaband_ctrl
// ----------------------------------------------------------------------

package pentaband_pkg;

  // Sequence lengths in REFCLK cycles
  localparam int BIAS_CYCLES    = 32;
  localparam int MEASURE_CYCLES = 16;
  localparam int PRESET_CYCLES  = 8;
  localparam int SETTLE_CYCLES  = 8;
  localparam int COUNT_CYCLES   = 32;
  localparam int ALIGN_CYCLES   = 4;
  localparam int LOCK_CYCLES    = 64;
  localparam int SLIP_LIMIT     = 4;
  localparam int TIMEOUT_CYCLES = 1200;

  // Band search
  localparam int BANDS = 5;
  localparam int TARGET = 32;

  // Pump code of each band, 2 uA x (icp + 1)
  function automatic logic [2:0] pump_code(input logic [2:0] band);
    case (band)
      3'd0:    return 3'd4;
      3'd1:    return 3'd4;
      3'd2:    return 3'd2;
      3'd3:    return 3'd2;
      default: return 3'd1;
    endcase
  endfunction

endpackage
