// ----------------------------------------------------------------------
// pentaband_regs.sv   APB register block on PCLK
// ----------------------------------------------------------------------

module pentaband_regs (
  input  logic       pclk,
  input  logic       presetn,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [4:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // control
  output logic       en,
  output logic       clk_enable,
  output logic       search_enable,
  output logic       restart_toggle,
  output logic       band_override,
  output logic [2:0] band_value,
  output logic       pump_override,
  output logic [2:0] pump_value,

  // status, already in PCLK
  input  logic       lock,
  input  logic       reflost,
  input  logic       cal_fail,
  input  logic [2:0] band_index,
  input  logic [3:0] vc,
  input  logic [7:0] last_count
);

  // Word addresses
  localparam logic [4:0] CTRL   = 5'h00;
  localparam logic [4:0] BAND   = 5'h04;
  localparam logic [4:0] PUMP   = 5'h08;
  localparam logic [4:0] STATUS = 5'h0C;
  localparam logic [4:0] CODE   = 5'h10;
  localparam logic [4:0] COUNT  = 5'h14;

  logic write;

  assign pready = 1'b1;
  assign write  = psel && penable && pwrite;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      en             <= 1'b0;
      clk_enable     <= 1'b1;
      search_enable  <= 1'b1;
      restart_toggle <= 1'b0;
      band_override  <= 1'b0;
      band_value     <= 3'd0;
      pump_override  <= 1'b0;
      pump_value     <= 3'd0;
    end else if (write) begin
      case (paddr)
        CTRL: begin
          en            <= pwdata[0];
          clk_enable    <= pwdata[1];
          search_enable <= pwdata[2];
          if (pwdata[3])
            restart_toggle <= !restart_toggle;
        end
        BAND: begin
          band_override <= pwdata[7];
          band_value    <= pwdata[2:0];
        end
        PUMP: begin
          pump_override <= pwdata[7];
          pump_value    <= pwdata[2:0];
        end
        default: ;
      endcase
    end

  always_comb
    case (paddr)
      CTRL:    prdata = {5'b0, search_enable, clk_enable, en};
      BAND:    prdata = {band_override, 4'b0, band_value};
      PUMP:    prdata = {pump_override, 4'b0, pump_value};
      STATUS:  prdata = {lock, reflost, cal_fail, 2'b0, band_index};
      CODE:    prdata = {4'b0, vc};
      COUNT:   prdata = last_count;
      default: prdata = 8'h00;
    endcase

endmodule
