// ----------------------------------------------------------------------
// pentaband_master.sv   APB register master running the C bring-up
// ----------------------------------------------------------------------

// One input and one output vector, as for the logic, because vlnggen
// reorders separate ports. An unknown request from the C side ends the run
// with fail set.
module pentaband_master (
  input  logic [12:0] in,
  output logic [19:0] out
);

  // Requests of the C program, one each call
  localparam int IDLE  = 0;
  localparam int READ  = 1;
  localparam int WRITE = 2;
  localparam int MARK  = 3;
  localparam int END   = 4;

  import "DPI-C" function int master_next(input int read_data, input int option, output int address,
                                          output int value);

  logic       pclk, pready;
  logic [7:0] prdata;
  logic [2:0] option;

  logic       presetn, psel, penable, pwrite, watch, done, fail;
  logic [4:0] paddr;
  logic [7:0] pwdata, last_read;
  logic [3:0] reset_left;
  int         idle_left, request, address, value;

  initial begin
    {presetn, psel, penable, pwrite, watch, done, fail} = '0;
    paddr      = '0;
    pwdata     = '0;
    last_read  = '0;
    reset_left = 4'd8;
    idle_left  = 0;
  end

  assign pclk   = in[12];
  assign prdata = in[11:4];
  assign pready = in[3];
  assign option = in[2:0];

  assign out = {presetn, psel, penable, pwrite, paddr, pwdata, watch, done, fail};

  // PRESETn for eight cycles, then one C request whenever the bus is free.
  // A transfer is setup, access (until PREADY) and one cycle back to idle.
  always @(posedge pclk)
    if (reset_left != 4'd0) begin
      reset_left <= reset_left - 4'd1;
      presetn    <= (reset_left == 4'd1);
    end else if (penable) begin
      if (pready) begin
        psel    <= 1'b0;
        penable <= 1'b0;
        if (!pwrite)
          last_read <= prdata;
      end
    end else if (psel)
      penable <= 1'b1;
    else if (idle_left > 0)
      idle_left <= idle_left - 1;
    else if (!done) begin
      request = master_next({24'd0, last_read}, {29'd0, option}, address, value);
      case (request)
        READ: begin
          psel   <= 1'b1;
          pwrite <= 1'b0;
          paddr  <= address[4:0];
        end
        WRITE: begin
          psel   <= 1'b1;
          pwrite <= 1'b1;
          paddr  <= address[4:0];
          pwdata <= value[7:0];
        end
        IDLE:
          idle_left <= value - 1;
        MARK:
          watch <= value[0];
        END: begin
          done <= 1'b1;
          fail <= (value != 0);
        end
        default: begin
          done <= 1'b1;
          fail <= 1'b1;
        end
      endcase
    end

endmodule
