// ----------------------------------------------------------------------
// pentaband_master.sv   APB register master running the C bring-up
// ----------------------------------------------------------------------

// d_cosim lists the bits of each vector from the most significant down, and
// vlnggen reorders separate ports, so every signal is packed into two vectors.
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

  logic       presetn = 1'b0;
  logic       psel    = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite  = 1'b0;
  logic [4:0] paddr   = 5'd0;
  logic [7:0] pwdata  = 8'd0;
  logic       watch   = 1'b0;
  logic       done    = 1'b0;
  logic       fail    = 1'b0;

  logic [3:0] reset_left = 4'd8;
  logic [7:0] last_read  = 8'd0;
  int         idle_left  = 0;
  int         request, address, value;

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
        default: begin
          done <= 1'b1;
          fail <= (value != 0);
        end
      endcase
    end

endmodule
