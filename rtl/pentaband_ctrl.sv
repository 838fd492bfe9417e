// ----------------------------------------------------------------------
// pentaband_ctrl.sv   Start-up sequence, band search and lock on REFCLK
// ----------------------------------------------------------------------

module pentaband_ctrl
  import pentaband_pkg::*;
(
  input  logic       refclk,
  input  logic       rst_n,

  // register block, PCLK domain
  input  logic       clk_enable,
  input  logic       search_enable,
  input  logic       restart_toggle,
  input  logic       band_override,
  input  logic [2:0] band_value,
  input  logic       pump_override,
  input  logic [2:0] pump_value,

  // analog blocks
  input  logic [3:0] vc,
  input  logic       reflost,
  input  logic       slip,
  input  logic       fb,
  output logic       measure,
  output logic       detect_rst_n,
  output logic       ring_en,
  output logic [3:0] band,
  output logic [2:0] icp,
  output logic       preset,
  output logic       div_rst,
  output logic       pfd_en,
  output logic       clk_en,

  // status
  output logic       lock,
  output logic       cal_fail,
  output logic [2:0] band_index,
  output logic [7:0] last_count,
  output logic       ref_rst_n
);

  typedef enum logic [3:0] {
    BIAS, DETECT, PRESET, SETTLE, COUNT, CHOOSE, ALIGN, PULL, LOCKED, FAILED, LOST, HOLD, RETUNE
  } state_t;

  state_t      state;
  logic [10:0] timer;
  logic [10:0] timeout;
  logic [6:0]  quiet;
  logic [2:0]  slips;
  logic        closed;
  logic        lost_clear;
  logic        drop_n;
  logic        align_hold;
  logic        preset_hold;

  // ====================================================================
  // Resets
  // ====================================================================

  pentaband_reset ref_reset (.clk(refclk), .rst_n(rst_n), .sync_n(ref_rst_n));

  // ====================================================================
  // Inputs into REFCLK
  // ====================================================================

  logic       clk_enable_s, search_enable_s, restart_s, restart_seen;
  logic       band_override_s, pump_override_s;
  logic [2:0] band_value_s, band_value_last, pump_value_s;
  logic [3:0] vc_s;
  logic       reflost_s, slip_s, lost_seen, lost_meta;

  pentaband_sync #(.WIDTH(12), .RESET(12'b110000000000)) control_sync (
    .clk(refclk), .rst_n(ref_rst_n),
    .d({clk_enable, search_enable, restart_toggle, band_override, band_value, pump_override, pump_value, reflost}),
    .q({clk_enable_s, search_enable_s, restart_s, band_override_s, band_value_s, pump_override_s, pump_value_s,
        reflost_s})
  );

  pentaband_sync #(.WIDTH(5)) analog_sync (
    .clk(refclk), .rst_n(ref_rst_n), .d({vc, slip}), .q({vc_s, slip_s})
  );

  // Loss flag, set by REFLOST whatever REFCLK does. Its only asynchronous
  // control is the set, so reset clears it on REFCLK and masks it until then.
  logic lost_raw, lost;

  always_ff @(posedge refclk or posedge reflost)
    if (reflost)
      lost_raw <= 1'b1;
    else if (!ref_rst_n || lost_clear)
      lost_raw <= 1'b0;

  assign lost = lost_raw & ref_rst_n;

  // The flag's own synchroniser is cleared with it, so the old level in the
  // chain cannot send the sequencer back into LOST after the restart.
  always_ff @(posedge refclk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      lost_meta <= 1'b0;
      lost_seen <= 1'b0;
    end else if (lost_clear) begin
      lost_meta <= 1'b0;
      lost_seen <= 1'b0;
    end else begin
      lost_meta <= lost;
      lost_seen <= lost_meta;
    end

  assign drop_n = ref_rst_n & ~lost;

  // A multi-bit override is taken only once two samples agree.
  logic band_steady, band_request;

  always_ff @(posedge refclk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band_value_last <= 3'd0;
      restart_seen    <= 1'b0;
    end else begin
      band_value_last <= band_value_s;
      restart_seen    <= restart_s;
    end

  logic [2:0] override_band;
  assign band_steady   = (band_value_s == band_value_last);
  assign override_band = (band_value_s > 3'(BANDS - 1)) ? 3'(BANDS - 1) : band_value_s;
  assign band_request  = band_override_s && band_steady && (override_band != band_index);

  // ====================================================================
  // FB count
  // ====================================================================

  logic       fb_rst_n;
  logic [7:0] fb_binary, fb_gray, fb_gray_s, fb_now, count_base;

  pentaband_reset fb_reset (.clk(fb), .rst_n(ref_rst_n), .sync_n(fb_rst_n));

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_binary <= 8'd0;
      fb_gray   <= 8'd0;
    end else begin
      fb_binary <= fb_binary + 8'd1;
      fb_gray   <= (fb_binary + 8'd1) ^ ((fb_binary + 8'd1) >> 1);
    end

  pentaband_sync #(.WIDTH(8)) fb_sync (.clk(refclk), .rst_n(ref_rst_n), .d(fb_gray), .q(fb_gray_s));

  always_comb
    for (int i = 0; i < 8; i++)
      fb_now[i] = ^(fb_gray_s >> i);

  // ====================================================================
  // Band search
  // ====================================================================

  logic       search_start, count_valid, search_done;
  logic [2:0] search_band, preset_band;

  assign preset_band = 3'(BANDS - 1) - ({2'b0, vc_s[0]} + {2'b0, vc_s[1]} + {2'b0, vc_s[2]} + {2'b0, vc_s[3]});

  pentaband_search search (
    .clk(refclk), .rst_n(ref_rst_n),
    .start(search_start), .start_band(band_index),
    .count_valid(count_valid), .count(fb_now - count_base),
    .band(search_band), .done(search_done)
  );

  // ====================================================================
  // Sequencer
  // ====================================================================

  logic restart_request, past_align, retunable;

  assign past_align = (state == ALIGN) || (state == PULL) || (state == LOCKED) || (state == FAILED)
                      || (state == HOLD) || (state == RETUNE);
  assign retunable  = (state == SETTLE) || (state == COUNT) || (state == PULL) || (state == LOCKED)
                      || (state == FAILED) || (state == HOLD);
  assign restart_request = (restart_s != restart_seen);
  assign search_start    = (state == PRESET) && (timer == 11'd0);
  assign count_valid     = (state == COUNT) && (timer == 11'd0);

  always_ff @(posedge refclk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= BIAS;
      timer        <= 11'(BIAS_CYCLES - 1);
      timeout      <= 11'd0;
      quiet        <= 7'd0;
      slips        <= 3'd0;
      closed       <= 1'b0;
      lost_clear   <= 1'b0;
      measure      <= 1'b0;
      detect_rst_n <= 1'b0;
      ring_en      <= 1'b0;
      band_index   <= 3'd0;
      preset_hold  <= 1'b0;
      align_hold   <= 1'b0;
      cal_fail     <= 1'b0;
      last_count   <= 8'd0;
      count_base   <= 8'd0;
    end else begin
      lost_clear <= 1'b0;
      if (timer != 11'd0)
        timer <= timer - 11'd1;
      if (timeout != 11'd0)
        timeout <= timeout - 11'd1;

      if (lost_seen && state != LOST && !lost_clear) begin
        // loss: band, pump and preset hold
        state       <= LOST;
        measure     <= 1'b0;
        preset_hold <= 1'b1;
        closed      <= closed || past_align;
      end else if (restart_request && state != BIAS) begin
        state        <= DETECT;
        timer        <= 11'(MEASURE_CYCLES - 1);
        detect_rst_n <= 1'b0;
        measure      <= 1'b1;
        closed       <= 1'b0;
        cal_fail     <= 1'b0;
        preset_hold  <= 1'b1;
      end else begin
        case (state)

          // step 1: bias settles
          BIAS:
            if (timer == 11'd0) begin
              state        <= DETECT;
              timer        <= 11'(MEASURE_CYCLES - 1);
              detect_rst_n <= 1'b0;
              measure      <= 1'b1;
            end

          // step 2: detector measures
          DETECT: begin
            detect_rst_n <= 1'b1;
            if (timer == 11'd0) begin
              state   <= PRESET;
              timer   <= 11'(PRESET_CYCLES - 1);
              measure <= 1'b0;
            end
          end

          // step 3: preset band, vctrl to vmid, ring on
          PRESET: begin
            preset_hold <= 1'b1;
            ring_en     <= 1'b1;
            if (timer == 11'(PRESET_CYCLES - 1))
              band_index <= band_override_s ? override_band : preset_band;
            if (timer == 11'd0) begin
              if (search_enable_s && !band_override_s) begin
                state      <= COUNT;
                timer      <= 11'(COUNT_CYCLES - 1);
                count_base <= fb_now;
              end else begin
                state <= ALIGN;
                timer <= 11'(ALIGN_CYCLES - 1);
              end
            end
          end

          // step 4: count FB at vmid, band by band
          SETTLE:
            if (timer == 11'd0) begin
              state      <= COUNT;
              timer      <= 11'(COUNT_CYCLES - 1);
              count_base <= fb_now;
            end

          COUNT:
            if (timer == 11'd0) begin
              state      <= CHOOSE;
              last_count <= fb_now - count_base;
            end

          CHOOSE: begin
            band_index <= search_band;
            if (search_done) begin
              state <= ALIGN;
              timer <= 11'(ALIGN_CYCLES - 1);
            end else begin
              // this cycle is the first of the settling time
              state <= SETTLE;
              timer <= 11'(SETTLE_CYCLES - 2);
            end
          end

          // step 5: release preset, align the divider, enable the PFD
          ALIGN: begin
            preset_hold <= 1'b0;
            align_hold  <= (timer != 11'd0);
            if (timer == 11'(ALIGN_CYCLES - 1))
              timeout <= 11'(TIMEOUT_CYCLES - 1);
            if (timer == 11'd0) begin
              state <= PULL;
              quiet <= 7'd0;
            end
          end

          // steps 6 and 7: pull-in, then LOCK after enough quiet cycles
          PULL:
            if (timeout == 11'd0) begin
              state    <= FAILED;
              cal_fail <= 1'b1;
            end else if (slip_s)
              quiet <= 7'd0;
            else if (quiet == 7'(LOCK_CYCLES - 1)) begin
              state <= LOCKED;
              slips <= 3'd0;
            end else
              quiet <= quiet + 7'd1;

          LOCKED:
            if (!slip_s)
              slips <= 3'd0;
            else if (slips == 3'(SLIP_LIMIT - 1)) begin
              state   <= PULL;
              quiet   <= 7'd0;
              timeout <= 11'(TIMEOUT_CYCLES - 1);
            end else
              slips <= slips + 3'd1;

          FAILED: ;

          // REFLOST high: wait for its end, then restart
          LOST:
            if (!reflost_s) begin
              lost_clear  <= 1'b1;
              cal_fail    <= 1'b0;
              preset_hold <= 1'b1;
              if (closed) begin
                state <= HOLD;
                timer <= 11'(PRESET_CYCLES - 1);
              end else begin
                state        <= DETECT;
                timer        <= 11'(MEASURE_CYCLES - 1);
                detect_rst_n <= 1'b0;
                measure      <= 1'b1;
              end
            end

          // vctrl back to vmid before steps 5 to 7 again
          HOLD: begin
            preset_hold <= 1'b1;
            if (timer == 11'd0) begin
              state <= ALIGN;
              timer <= 11'(ALIGN_CYCLES - 1);
            end
          end

          // band change from the register port, once the gate has closed
          RETUNE:
            if (timer == 11'd0) begin
              band_index  <= override_band;
              preset_hold <= 1'b1;
              state       <= HOLD;
              timer       <= 11'(PRESET_CYCLES - 1);
            end

          default: state <= BIAS;
        endcase

        if (band_request && retunable) begin
          state  <= RETUNE;
          timer  <= 11'd2;
          closed <= 1'b1;
        end
      end
    end

  // ====================================================================
  // Outputs that REFLOST clears at once
  // ====================================================================

  logic locked_next, loop_next;

  assign locked_next = (state == LOCKED) && !band_request && !lost_seen;
  assign loop_next   = (state == PULL) || (state == LOCKED) || (state == FAILED) || (state == ALIGN && timer == 11'd0);

  always_ff @(posedge refclk or negedge drop_n)
    if (!drop_n) begin
      lock   <= 1'b0;
      clk_en <= 1'b0;
      pfd_en <= 1'b0;
    end else begin
      lock   <= locked_next;
      clk_en <= locked_next && clk_enable_s;
      pfd_en <= loop_next && !lost_seen && !band_request;
    end

  // vctrl is held at vmid from the moment REFLOST rises, in reset too
  assign preset = preset_hold | lost | reflost;

  // Divider release on the falling edge, so that its first FB edge lands
  // near the next rising REFCLK edge.
  always_ff @(negedge refclk or negedge ref_rst_n)
    if (!ref_rst_n)
      div_rst <= 1'b1;
    else
      div_rst <= align_hold || (state == BIAS);

  // ====================================================================
  // Band and pump code
  // ====================================================================

  always_ff @(posedge refclk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band <= 4'b0000;
      icp  <= pump_code(3'd0);
    end else if (state != LOST) begin
      band <= 4'((5'd1 << band_index) - 5'd1);
      icp  <= pump_override_s ? pump_value_s : pump_code(band_index);
    end

endmodule
