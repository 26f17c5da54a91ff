// Self-checking bench of the calibration engine around a linear model of the ring.
`timescale 1ns / 1ps

module bp_cal_tb;

  localparam real REF_PERIOD_NS = 20.0;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       osc_clk = 1'b0;
  logic [7:0] code;
  logic       en, kick, ready, cal_error;

  int         failures = 0;
  int         unknown_outputs = 0;

  // RING MODEL
  real        mhz_at_zero = 113.0;  // tt plan figures
  real        mhz_per_code = 1.78;
  real        phase_offset_ns = 0.0;
  logic       osc_stopped = 1'b0;
  real        osc_mhz;

  bp_cal dut (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .start    (start),
      .osc_clk  (osc_clk),
      .code     (code),
      .en       (en),
      .kick     (kick),
      .ready    (ready),
      .cal_error(cal_error)
  );

  always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // The ring runs only while enabled, at the frequency of the present code, and starts at a
  // chosen phase against the reference so that the window edges sweep across it.
  initial begin
    forever begin
      wait (en && !osc_stopped);
      #(phase_offset_ns);
      while (en && !osc_stopped && !$isunknown(code)) begin
        osc_mhz = mhz_at_zero + mhz_per_code * code;
        #(500.0 / osc_mhz) osc_clk = 1'b1;
        #(500.0 / osc_mhz) osc_clk = 1'b0;
      end
      #(1.0);
    end
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s (code %0d en %b ready %b cal_error %b)", $time, what, code, en,
               ready, cal_error);
    end
  endtask

  // WAIT BEFORE EACH WINDOW
  // 140 ns is the bound of the code_settle row, which the ring's measured settling must meet.
  localparam real SETTLE_NS = 140.0;
  realtime code_changed = 0.0;
  int windows_opened = 0;

  always @(code) code_changed = $realtime;

  always @(dut.phase_ref)
    if (dut.phase_ref == 2'b11) begin
      windows_opened++;
      check($realtime - code_changed >= SETTLE_NS - 0.01,
            $sformatf("window opens %0.1f ns after the code step", $realtime - code_changed));
    end

  task automatic check_known(input string when);
    // Icarus 13 misreads $isunknown of a concatenation, so each output is tested alone.
    if ($isunknown(code) || $isunknown(en) || $isunknown(kick) || $isunknown(ready) ||
        $isunknown(cal_error)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t after %s: code %b en %b kick %b ready %b cal_error %b", $time, when,
               code, en, kick, ready, cal_error);
    end
  endtask

  function automatic int best_code(real zero_mhz, real slope);
    // largest code whose window count stays at or below the target, as the search decides
    int result = 0;
    for (int trial = 7; trial >= 0; trial--) begin
      int candidate = result | (1 << trial);
      if ((zero_mhz + slope * candidate) * 0.32 <= 80.5) result = candidate;
    end
    return result;
  endfunction

  task automatic wait_ready(input int limit_cycles, output bit reached);
    reached = 1'b0;
    for (int cycle = 0; cycle < limit_cycles; cycle++) begin
      @(posedge ref_clk);
      if (ready) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  task automatic calibrate_case(input real zero_mhz, input real slope, input real offset_ns,
                                input string name);
    bit reached;
    int expected;
    real final_mhz;
    mhz_at_zero     = zero_mhz;
    mhz_per_code    = slope;
    phase_offset_ns = offset_ns;
    expected        = best_code(zero_mhz, slope);
    start           = 1'b1;
    wait_ready(400, reached);
    check(reached, {name, ": ready within 8 us"});
    final_mhz = zero_mhz + slope * code;
    check(!cal_error, {name, ": no cal_error"});
    check(code >= expected - 1 && code <= expected + 1, $sformatf("%s: code %0d near %0d", name,
                                                                  code, expected));
    check(final_mhz > 240.0 && final_mhz < 260.0, $sformatf("%s: %0.1f MHz within 4%%", name,
                                                            final_mhz));
    check(en, {name, ": en held after ready"});
    $display("case %s: code %0d (expected %0d), %0.1f MHz", name, code, expected, final_mhz);
    repeat (20) @(posedge ref_clk);
    check(en && ready, {name, ": source keeps running while start is high"});
    start = 1'b0;
    repeat (4) @(posedge ref_clk);
    check(!en && !ready, {name, ": start low lowers en and ready"});
    repeat (4) @(posedge ref_clk);
  endtask

  initial begin
    bit reached;
    logic [7:0] held_code;

    // RESET
    rst_n = 1'b0;
    #1;
    check_known("time zero with reset asserted");
    repeat (3) @(posedge ref_clk);
    check_known("reset");
    check(!en && !ready && !kick && !cal_error, "outputs low in reset");
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    check_known("reset release");

    // CALIBRATION AT THE PLANNED CORNERS
    calibrate_case(113.0, 1.78, 0.0, "tt");
    calibrate_case(131.0, 1.90, 0.37, "slow");
    calibrate_case(95.0, 1.44, 0.71, "fast");
    calibrate_case(160.0, 2.32, 0.13, "cold crossing");
    calibrate_case(78.0, 1.18, 0.9, "hot crossing");

    // window edges against every oscillator phase
    for (int step = 0; step < 8; step++) begin
      calibrate_case(113.0, 1.78, 0.55 * step, $sformatf("phase step %0d", step));
    end

    // KICK AFTER ENABLE
    mhz_at_zero = 113.0;
    mhz_per_code = 1.78;
    start = 1'b1;
    @(posedge en);
    check(kick, "kick rises with en");
    repeat (3) @(posedge ref_clk);
    check(!kick, "kick lasts two reference cycles");

    // SECOND START WHILE RUNNING
    wait_ready(400, reached);
    start = 1'b0;
    repeat (1) @(posedge ref_clk);
    start = 1'b1;
    repeat (4) @(posedge ref_clk);
    check(!ready, "a new start clears ready during the search");
    wait_ready(400, reached);
    check(reached && !cal_error, "second calibration completes");

    // ONE-CYCLE START PULSE
    start = 1'b0;
    repeat (4) @(posedge ref_clk);
    start = 1'b1;
    @(posedge ref_clk);
    start = 1'b0;
    repeat (6) @(posedge ref_clk);
    check(!en && !ready, "a start pulse ends when start falls");

    // START DROPPED MID-SEARCH
    start = 1'b1;
    repeat (60) @(posedge ref_clk);
    check(en && !ready, "search under way");
    start = 1'b0;
    repeat (4) @(posedge ref_clk);
    check(!en && !ready && !kick, "start low mid-search stops the source");

    // RESET MID-SEARCH
    start = 1'b1;
    repeat (60) @(posedge ref_clk);
    rst_n = 1'b0;
    #3;
    check_known("reset mid-search");
    check(!en && !ready, "reset mid-search lowers en and ready");
    start = 1'b0;
    repeat (2) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);

    // OSCILLATOR STOPPED MID-SEARCH
    start = 1'b1;
    repeat (80) @(posedge ref_clk);
    osc_stopped = 1'b1;
    wait_ready(200, reached);
    check(reached && cal_error, "a dead oscillator ends in cal_error");
    held_code = code;
    repeat (30) @(posedge ref_clk);
    check(code == held_code && en, "code held after time-out");
    check_known("time-out");
    start = 1'b0;
    osc_stopped = 1'b0;
    repeat (4) @(posedge ref_clk);

    // NO OSCILLATOR FROM THE START
    osc_stopped = 1'b1;
    start = 1'b1;
    wait_ready(200, reached);
    check(reached && cal_error, "no oscillator at all ends in cal_error");
    start = 1'b0;
    osc_stopped = 1'b0;
    repeat (4) @(posedge ref_clk);

    // FAST RING SATURATES WITHOUT WRAPPING
    calibrate_case(100.0, 3.05, 0.0, "490 MHz first trial");
    calibrate_case(100.0, 5.625, 0.0, "820 MHz first trial");

    check(windows_opened > 100, $sformatf("only %0d windows seen", windows_opened));
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // watchdog by count of reference cycles
  initial begin
    repeat (40000) @(posedge ref_clk);
    failures++;
    $display("FAIL: bench watchdog");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
