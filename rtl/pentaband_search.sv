// ----------------------------------------------------------------------
// pentaband_search.sv   Band search on FB counts at vmid
// ----------------------------------------------------------------------

module pentaband_search
  import pentaband_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [2:0] start_band,
  input  logic       count_valid,
  input  logic [7:0] count,
  output logic [2:0] band,
  output logic       done
);

  typedef enum logic [1:0] {IDLE, FIRST, WALK, DONE} state_t;

  state_t     state;
  logic [7:0] here;
  logic       up;

  // Distance of a count from the target
  function automatic logic [7:0] distance(input logic [7:0] value);
    return (value >= 8'(TARGET)) ? value - 8'(TARGET) : 8'(TARGET) - value;
  endfunction

  logic [2:0] next_up, next_down, previous;
  logic       top, bottom, bracketed;
  logic [7:0] near, far;

  assign next_up   = band + 3'd1;
  assign next_down = band - 3'd1;
  assign previous  = up ? next_down : next_up;
  assign top       = (band == 3'(BANDS - 1));
  assign bottom    = (band == 3'd0);
  assign bracketed = up ? (count >= 8'(TARGET)) : (count <= 8'(TARGET));
  assign near      = distance(here);
  assign far       = distance(count);

  assign done    = (state == DONE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      band  <= 3'd0;
      here  <= 8'd0;
      up    <= 1'b0;
    end else if (start) begin
      state <= FIRST;
      band  <= start_band;
    end else if (count_valid) begin
      case (state)

        // preset band
        FIRST: begin
          here <= count;
          up   <= (count < 8'(TARGET));
          if (count == 8'(TARGET))
            state <= DONE;
          else if (count < 8'(TARGET)) begin
            if (top)
              state <= DONE;
            else begin
              band  <= next_up;
              state <= WALK;
            end
          end else begin
            if (bottom)
              state <= DONE;
            else begin
              band  <= next_down;
              state <= WALK;
            end
          end
        end

        // next band in the same direction
        WALK: begin
          if (bracketed) begin
            state <= DONE;
            if (near < far || (near == far && up))
              band <= previous;
          end else if (up ? top : bottom)
            state <= DONE;
          else begin
            here <= count;
            band <= up ? next_up : next_down;
          end
        end

        default: ;
      endcase
    end

endmodule
