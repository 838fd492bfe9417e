// ----------------------------------------------------------------------
// logic_tb.sv   Self-checking cases of the logic around pb_model
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module logic_tb;

  import pentaband_pkg::*;

  localparam real VMID = 0.47 * 1.8;

  // Register addresses
  localparam logic [4:0] CTRL   = 5'h00;
  localparam logic [4:0] BAND   = 5'h04;
  localparam logic [4:0] PUMP   = 5'h08;
  localparam logic [4:0] STATUS = 5'h0C;
  localparam logic [4:0] CODE   = 5'h10;
  localparam logic [4:0] COUNT  = 5'h14;

  // ====================================================================
  // Clocks
  // ====================================================================

  logic refclk = 1'b0, pclk = 1'b0, presetn = 1'b0;
  real  ref_period = 20.0, ref_duty = 0.5;
  logic ref_run = 1'b1, ref_level = 1'b0;

  always begin
    if (ref_run) begin
      refclk = 1'b1;
      #(ref_period * ref_duty);
      refclk = 1'b0;
      #(ref_period * (1.0 - ref_duty));
    end else begin
      refclk = ref_level;
      @(ref_run);
    end
  end

  always #12.5 pclk = ~pclk;

  // ====================================================================
  // Logic and model
  // ====================================================================

  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0] paddr = 5'd0;
  logic [7:0] pwdata = 8'd0, prdata;
  logic       pready;
  logic [3:0] vc, band;
  logic [2:0] icp;
  logic       reflost, slip, fb, en, measure, detect_rst_n, ring_en, preset, div_rst, pfd_en, clk_en, lock, clk;

  pentaband_logic dut (
    .refclk, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .vc, .reflost, .slip, .fb, .en, .measure, .detect_rst_n, .ring_en, .band, .icp, .preset, .div_rst,
    .pfd_en, .clk_en, .lock
  );

  pb_model model (
    .refclk, .en, .measure, .detect_rst_n, .ring_en, .band, .icp, .preset, .div_rst, .pfd_en, .clk_en,
    .vc, .reflost, .slip, .fb, .clk
  );

  // ====================================================================
  // APB master
  // ====================================================================

  task automatic apb_write(input logic [4:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; penable <= 1'b0; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    data = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // ====================================================================
  // Checks
  // ====================================================================

  logic [8*24-1:0] case_name;
  int    failures = 0;

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= 20)
        $display("check failed at %0.1f ns: %s", $realtime, message);
    end
  endtask

  function automatic int ones(input logic [3:0] code);
    return code[0] + code[1] + code[2] + code[3];
  endfunction

  // ====================================================================
  // Event record
  // ====================================================================

  int  cycle = 0;
  int  en_cycle = -1, measure_on = -1, measure_off = -1, preset_on = -1, preset_off = -1;
  int  pfd_on = -1, lock_on = -1, clk_en_on = -1, measure_rises = 0, band_changes = 0, lock_rises = 0;
  int  band_change_cycle[$];
  real lock_time = -1.0, clk_en_fall = -1.0e9, reflost_rise = -1.0, reflost_fall = -1.0, en_time = -1.0;
  real pfd_time = -1.0, first_clk = -1.0, band_change_time = -1.0, up_width = 0.0, up_start = 0.0;
  int  clk_edges = 0;
  logic pump_override = 1'b0;

  always @(posedge refclk) cycle++;

  always @(posedge en)      begin en_cycle = cycle; en_time = $realtime; end
  always @(posedge measure) begin measure_on = cycle; measure_rises++; end
  always @(negedge measure) measure_off = cycle;
  always @(posedge preset)  preset_on = cycle;
  always @(negedge preset)  preset_off = cycle;
  always @(posedge pfd_en)  begin pfd_on = cycle; pfd_time = $realtime; end
  always @(posedge lock)    begin lock_on = cycle; lock_time = $realtime; lock_rises++; end
  always @(posedge clk_en)  clk_en_on = cycle;
  always @(negedge clk_en)  clk_en_fall = $realtime;
  always @(posedge reflost) reflost_rise = $realtime;
  always @(negedge reflost) reflost_fall = $realtime;
  always @(posedge model.up) up_start = $realtime;
  always @(negedge model.up) up_width = $realtime - up_start;

  always @(band)
    if (ring_en === 1'b1) begin
      band_changes++;
      band_change_cycle.push_back(cycle);
      band_change_time = $realtime;
      check(reflost !== 1'b1, "band changed while REFLOST was high");
    end

  always @(icp)
    if (en === 1'b1)
      check(reflost !== 1'b1, "pump code changed while REFLOST was high");

  // REFLOST clears LOCK, clk_en and pfd_en and sets the preset at once.
  always @(posedge reflost) begin
    #0.01;
    check(lock === 1'b0 && clk_en === 1'b0 && pfd_en === 1'b0, "LOCK, clk_en or pfd_en still high after REFLOST");
    check(preset === 1'b1, "preset low after REFLOST");
  end

  always @(preset)
    if (preset !== 1'b1 && reflost === 1'b1)
      check(1'b0, "preset released while REFLOST was high");

  // The loss flag holds the preset until the restart has begun.
  always @(negedge reflost) begin
    #0.01;
    if (ring_en === 1'b1)
      check(preset === 1'b1, "preset low as REFLOST fell");
  end

  // Band, pump table and known outputs on every REFCLK edge after EN
  logic [15:0] driven;

  assign driven = {measure, detect_rst_n, ring_en, band, icp, preset, div_rst, pfd_en, clk_en, lock};

  always @(posedge refclk)
    if (en === 1'b1 && en_cycle >= 0 && cycle > en_cycle + 3) begin
      check((^driven) !== 1'bx, $sformatf("unknown output %b", driven));
      check(band == 4'((5'd1 << ones(band)) - 5'd1), "band not thermometer coded");
      if (!pump_override)
        check(icp === pump_code(3'(ones(band))), "pump code does not follow the band");
    end

  // CLK only while clk_en is high, but for three ring cycles of the gate's synchroniser
  always @(posedge clk) begin
    clk_edges++;
    if (first_clk < 0.0) first_clk = $realtime;
    check(clk_en === 1'b1 || $realtime - clk_en_fall < 3.5 * ref_period / 8.0, "CLK edge while clk_en was low");
    check(reflost !== 1'b1 || $realtime - reflost_rise < 0.1, "CLK edge while REFLOST was high");
  end

  // ====================================================================
  // Steps
  // ====================================================================

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge refclk);
  endtask

  task automatic enable();
    apb_write(CTRL, 8'h07);
  endtask

  // Waits for a signal level, bounded by REFCLK cycles or, with REFCLK stopped, by time
  task automatic wait_lock(input int limit, output logic seen);
    int start;
    start = cycle;
    seen = 1'b0;
    while (!seen && cycle - start < limit) begin
      @(posedge refclk);
      seen = (lock === 1'b1);
    end
  endtask

  task automatic stop_reference(input logic level, input real length);
    ref_level = level;
    ref_run = 1'b0;
    #(length);
    ref_run = 1'b1;
  endtask

  // FB period against REFCLK over 16 cycles
  task automatic check_frequency();
    real start, finish;
    @(posedge fb);
    start = $realtime;
    repeat (16) @(posedge fb);
    finish = $realtime;
    check((finish - start) / 16.0 > ref_period * 0.999 && (finish - start) / 16.0 < ref_period * 1.001,
          $sformatf("FB period %0.4f ns against REFCLK %0.4f ns", (finish - start) / 16.0, ref_period));
  endtask

  task automatic check_status(input int expected_band, input logic locked, input logic failed);
    logic [7:0] value;
    apb_read(STATUS, value);
    check(value[7] === locked, $sformatf("STATUS LOCK %b", value[7]));
    check(value[6] === 1'b0, "STATUS REFLOST set");
    check(value[5] === failed, $sformatf("STATUS CAL_FAIL %b", value[5]));
    check(value[2:0] === 3'(expected_band), $sformatf("STATUS BAND %0d, expected %0d", value[2:0], expected_band));
  endtask

  // Start-up to LOCK with the band that the search must keep
  task automatic start_and_lock(input int expected_band);
    logic seen;
    enable();
    wait_lock(TIMEOUT_CYCLES + 800, seen);
    check(seen, "no LOCK");
    check(ones(band) == expected_band, $sformatf("band %0d kept, expected %0d", ones(band), expected_band));
    if (seen) begin
      check(lock_on - pfd_on >= LOCK_CYCLES, $sformatf("LOCK %0d cycles after pfd_en", lock_on - pfd_on));
      wait_cycles(4);
      check(clk_en === 1'b1 && clk_en_on - lock_on <= 1, "clk_en did not follow LOCK");
      check(dut.ctrl.cal_fail === 1'b0, "CAL_FAIL with LOCK");
      wait_cycles(300);
      check_frequency();
    end
  endtask

  // Cycle spacing of the sequence from EN
  task automatic check_steps(input int expected_band);
    int counts;
    logic [7:0] value;
    check(measure_on - en_cycle >= BIAS_CYCLES && measure_on - en_cycle <= BIAS_CYCLES + 5,
          $sformatf("measure %0d cycles after EN", measure_on - en_cycle));
    check(measure_off - measure_on == MEASURE_CYCLES, $sformatf("measure high %0d cycles", measure_off - measure_on));
    check(preset_on - measure_off <= 1 && preset_on >= measure_off, "preset did not follow measure");
    check(band_change_cycle.size() > 0 && band_change_cycle[0] - measure_off <= 2, "no band set at step 3");
    for (int i = 2; i < band_change_cycle.size(); i++)
      check(band_change_cycle[i] - band_change_cycle[i - 1] >= SETTLE_CYCLES + COUNT_CYCLES
            && band_change_cycle[i] - band_change_cycle[i - 1] <= SETTLE_CYCLES + COUNT_CYCLES + 2,
            $sformatf("band step after %0d cycles", band_change_cycle[i] - band_change_cycle[i - 1]));
    counts = band_change_cycle.size();
    check(counts <= 5, $sformatf("%0d band changes in the search", counts));
    check(pfd_on - preset_off >= ALIGN_CYCLES - 1 && pfd_on - preset_off <= ALIGN_CYCLES,
          $sformatf("pfd_en %0d cycles after the preset", pfd_on - preset_off));
    check(first_clk < 0.0 || first_clk > lock_time, "CLK before LOCK");
    apb_read(CODE, value);
    check(value[3:0] === vc, $sformatf("CODE %b against VC %b", value[3:0], vc));
    apb_read(COUNT, value);
    check(value === dut.ctrl.last_count && value != 8'd0, $sformatf("COUNT %0d", value));
    check_status(expected_band, 1'b1, 1'b0);
  endtask

  // ====================================================================
  // Cases
  // ====================================================================

  task automatic loss_case(input logic [8*8-1:0] state, input logic level, input real length);
    logic seen, closed;
    int   rises, changes, kept;
    real  back;
    ref_period = 20.0;
    if (state == "enable") begin
      ref_run = 1'b0;
      ref_level = level;
      enable();
      #(length);
      check(reflost === 1'b1, "REFLOST low with no REFCLK after EN");
      ref_run = 1'b1;
      wait_lock(TIMEOUT_CYCLES + 800, seen);
      check(seen, "no LOCK after the reference started");
      return;
    end
    enable();
    case (state)
      "detect": begin wait (measure === 1'b1); wait_cycles(5); end
      "preset": begin wait (preset === 1'b1); wait_cycles(2); end
      "search": begin wait (preset === 1'b1); wait_cycles(20); end
      "align":  begin wait (preset === 1'b1); wait (preset === 1'b0); wait_cycles(1); end
      "pull":   begin wait (pfd_en === 1'b1); wait_cycles(10); end
      default:  begin wait (lock === 1'b1); wait_cycles(20); end
    endcase

    // past step 5 once the preset has been released
    closed  = (preset_on >= 0 && preset_off >= preset_on);
    rises   = measure_rises;
    changes = band_changes;
    kept    = ones(band);
    stop_reference(level, length);
    back = $realtime;
    check(reflost_rise > back - length && reflost_rise < back - length + 50.0, "REFLOST did not rise");
    wait_lock(TIMEOUT_CYCLES + 800, seen);
    check(seen, "no LOCK after the loss");
    if (closed) begin
      check(pfd_time > back - length && lock_on - pfd_on >= LOCK_CYCLES, "steps 5 to 7 not repeated after the loss");
      check(measure_rises == rises, "detector restarted after a loss past step 5");
      check(band_changes == changes && ones(band) == kept, "band changed after a loss past step 5");
      check(lock_time - back < 10000.0, $sformatf("relock took %0.0f ns", lock_time - back));
    end else
      check(measure_rises == rises + 1, $sformatf("detector ran %0d times more after the loss", measure_rises - rises));
    check(clk_en === 1'b1, "clk_en low after relock");
  endtask

  initial begin
    logic seen;

    if (!$value$plusargs("case=%s", case_name)) begin
      $display("logic_tb: no +case");
      $finish;
    end

    #100 presetn = 1'b1;

    case (case_name)

      // Every step of the sequence at 50 and 100 MHz
      "sequence_50": begin
        start_and_lock(1);
        check_steps(1);
        check(lock_time - en_time < 20000.0, $sformatf("lock took %0.0f ns", lock_time - en_time));
      end
      "sequence_100": begin
        ref_period = 10.0;
        start_and_lock(3);
        check_steps(3);
      end

      // Detector reading two bands low, corrected by the search
      "preset_two_off": begin
        ref_period = 10.0;
        model.detector_scale = 0.6;
        start_and_lock(3);
        check(band_change_cycle.size() == 5, $sformatf("%0d band changes", band_change_cycle.size()));
      end

      // Bands 3 and 4 at 700 and 900 MHz at vmid count 28 and 36, a tie
      "search_tie": begin
        ref_period = 10.0;
        model.ring_scale = 700.0e6 / model.frequency(3, VMID);
        model.top_scale = 900.0e6 / model.frequency(4, VMID);
        start_and_lock(3);
        check(dut.ctrl.last_count == 8'd36, $sformatf("band 4 counted %0d", dut.ctrl.last_count));
      end

      // End bands with the ring moved
      "end_band_top_slow": begin
        ref_period = 10.0;
        model.ring_scale = 0.8;
        start_and_lock(4);
      end
      "end_band_bottom_fast": begin
        model.ring_scale = 1.2;
        start_and_lock(0);
      end

      // References outside 50 to 100 MHz
      "reference_40": begin
        ref_period = 25.0;
        start_and_lock(0);
      end
      "reference_120": begin
        ref_period = 1000.0 / 120.0;
        start_and_lock(4);
      end

      // Ring 40% slow: no band reaches 800 MHz
      "calibration_failure": begin
        ref_period = 10.0;
        model.ring_scale = 0.6;
        enable();
        wait (pfd_en === 1'b1);
        wait_cycles(TIMEOUT_CYCLES - 20);
        check(dut.ctrl.cal_fail === 1'b0, "CAL_FAIL before the time-out");
        wait_cycles(70);
        check(dut.ctrl.cal_fail === 1'b1, "no CAL_FAIL");
        check(lock_rises == 0, "LOCK with the ring 40% slow");
        check(clk_edges == 0, $sformatf("%0d CLK edges with CAL_FAIL", clk_edges));
        check_status(4, 1'b0, 1'b1);
        wait_cycles(500);
        check(clk_edges == 0, "CLK after CAL_FAIL");
      end

      // Steady 3 ns phase error from a leak on the filter
      "phase_error_3ns": begin
        ref_period = 10.0;
        model.leak = -1.8e-6;
        enable();
        wait (pfd_en === 1'b1);
        wait_cycles(TIMEOUT_CYCLES - 100);
        check(up_width > 2.5 && up_width < 3.5, $sformatf("phase error %0.2f ns", up_width));
        check(lock_rises == 0, "LOCK at a 3 ns phase error");
        check(clk_edges == 0, "CLK at a 3 ns phase error");
      end

      // Reference loss in each state, ending on either level
      "loss_enable_low":   loss_case("enable", 1'b0, 2000.0);
      "loss_enable_high":  loss_case("enable", 1'b1, 2000.0);
      "loss_detect_low":   loss_case("detect", 1'b0, 2000.0);
      "loss_detect_high":  loss_case("detect", 1'b1, 2000.0);
      "loss_preset_low":   loss_case("preset", 1'b0, 2000.0);
      "loss_preset_high":  loss_case("preset", 1'b1, 2000.0);
      "loss_search_low":   loss_case("search", 1'b0, 2000.0);
      "loss_search_high":  loss_case("search", 1'b1, 2000.0);
      "loss_align_low":    loss_case("align", 1'b0, 2000.0);
      "loss_align_high":   loss_case("align", 1'b1, 2000.0);
      "loss_pull_low":     loss_case("pull", 1'b0, 2000.0);
      "loss_pull_high":    loss_case("pull", 1'b1, 2000.0);
      "loss_locked_low":   loss_case("locked", 1'b0, 2000.0);
      "loss_locked_high":  loss_case("locked", 1'b1, 2000.0);

      // Loss after CAL_FAIL: a new attempt from vmid, which fails again
      "loss_failed": begin
        ref_period = 10.0;
        model.ring_scale = 0.6;
        enable();
        wait (dut.ctrl.cal_fail === 1'b1);
        wait_cycles(10);
        stop_reference(1'b1, 2000.0);
        wait_cycles(20);
        check(dut.ctrl.cal_fail === 1'b0, "CAL_FAIL kept through the new attempt");
        check(measure_rises == 1, "detector restarted after a loss past step 5");
        wait_cycles(TIMEOUT_CYCLES + 50);
        check(dut.ctrl.cal_fail === 1'b1, "no CAL_FAIL after the new attempt");
        check(lock_rises == 0 && clk_edges == 0, "LOCK or CLK with the ring 40% slow");
      end

      // Slips while locked: three keep LOCK, four clear it
      "slips_three": begin
        start_and_lock(1);
        model.forced_slips = 3;
        wait_cycles(20);
        check(lock === 1'b1 && lock_rises == 1 && clk_en === 1'b1, "LOCK lost on three slips");
      end
      "slips_four": begin
        start_and_lock(1);
        model.forced_slips = 4;
        wait_cycles(12);
        check(lock === 1'b0 && clk_en === 1'b0, "LOCK kept on four slips");
        wait_lock(TIMEOUT_CYCLES, seen);
        check(seen && lock_rises == 2, "no new LOCK after the slips");
        check(measure_rises == 1 && band_changes <= 5, "search repeated after the slips");
      end

      // CTRL fields: no search, gate held, then restart
      "register_control": begin
        apb_write(CTRL, 8'h01);
        wait_lock(TIMEOUT_CYCLES + 800, seen);
        check(seen, "no LOCK with the search off");
        check(band_changes == 1 && ones(band) == 1, "band other than the preset with the search off");
        wait_cycles(20);
        check(clk_en === 1'b0 && clk_edges == 0, "CLK with CLK_EN clear");
        apb_write(CTRL, 8'h03);
        wait_cycles(6);
        check(clk_en === 1'b1, "clk_en low with CLK_EN set");
        apb_write(CTRL, 8'h0F);
        wait_cycles(6);
        check(measure_rises == 2 && lock === 1'b0, "RESTART did not restart the detector");
        wait_lock(TIMEOUT_CYCLES + 800, seen);
        check(seen && clk_en === 1'b1, "no LOCK after RESTART");
      end

      // Loss of about three cycles
      "loss_short": begin
        start_and_lock(1);
        stop_reference(1'b1, 60.0);
        check(lock === 1'b0, "LOCK high after a 60 ns stop");
        wait_lock(TIMEOUT_CYCLES, seen);
        check(reflost_rise > 0.0, "REFLOST did not rise on a 60 ns stop");
        check(seen, "no LOCK after a short loss");
      end

      // Long loss with a leaking filter: vctrl held at vmid
      "loss_long": begin
        model.leak = -0.2e-6;
        start_and_lock(1);
        ref_level = 1'b0;
        ref_run = 1'b0;
        #40000.0;
        check(model.vc1 > VMID - 0.01 && model.vc1 < VMID + 0.01, $sformatf("vctrl %0.3f V after 40 us", model.vc1));
        ref_run = 1'b1;
        wait_lock(TIMEOUT_CYCLES, seen);
        check(seen, "no LOCK after a long loss");
        check(lock_time - reflost_fall < 10000.0, $sformatf("relock took %0.0f ns", lock_time - reflost_fall));
      end

      // Band change from the register port while locked
      "band_override": begin
        real fall;
        start_and_lock(1);
        apb_write(BAND, 8'h80);
        wait (band === 4'b0000);
        #1;
        fall = clk_en_fall;
        check(fall > 0.0 && band_change_time - fall >= ref_period,
              $sformatf("band changed %0.1f ns after clk_en fell", band_change_time - fall));
        check(icp === pump_code(3'd0), "pump code not from band 0");
        wait_lock(TIMEOUT_CYCLES + 200, seen);
        check(seen, "no LOCK in the override band");
        check(ones(band) == 0, "override band not kept");
        wait_cycles(8);
        check_status(0, 1'b1, 1'b0);

        // pump code from the register port
        pump_override = 1'b1;
        apb_write(PUMP, 8'h85);
        wait_cycles(6);
        check(icp === 3'd5, $sformatf("pump override gave %0d", icp));
        apb_write(PUMP, 8'h00);
        wait_cycles(6);
        check(icp === pump_code(3'd0), "pump code not back to the table");
        pump_override = 1'b0;
      end

      default: begin
        $display("logic_tb: unknown case %0s", case_name);
        $finish;
      end
    endcase

    if (failures == 0)
      $display("case %0s pass 0", case_name);
    else
      $display("case %0s fail %0d", case_name, failures);
    $finish;
  end

  // Bound on simulated time
  initial begin
    #200000.0;
    $display("check failed: case did not finish in 200 us");
    $display("case %0s fail %0d", case_name, failures + 1);
    $finish;
  end

endmodule
