// Self-checking bench of the calibration engine around tabulated models of the ring.
`timescale 1ns / 1ps

module bp_cal_tb;

  localparam real REF_PERIOD_NS = 20.0;
  localparam real WINDOW_NS = 16 * REF_PERIOD_NS;
  localparam int TARGET_COUNT = 80;
  localparam int FINAL_LOW = 78;  // ceil(0.96 x 80) + 1
  localparam int FINAL_HIGH = 82;  // floor(1.04 x 80) - 1
  localparam int EN_EDGES = 14;  // reference edges from reset release to the first en
  localparam int MAX_CURVES = 16;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       osc_clk = 1'b0;
  logic [7:0] code;
  logic       en, kick, ready, cal_error;

  int         failures = 0;
  int         unknown_outputs = 0;

  // RING MODEL
  real        ring_mhz       [256];  // frequency at each code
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
        osc_mhz = ring_mhz[code];
        #(500.0 / osc_mhz) osc_clk = 1'b1;
        #(500.0 / osc_mhz) osc_clk = 1'b0;
      end
      #(1.0);
    end
  end

  task automatic linear_ring(input real zero_mhz, input real slope);
    for (int at_code = 0; at_code < 256; at_code++) ring_mhz[at_code] = zero_mhz + slope * at_code;
  endtask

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

  // COUNT BUS AT EACH READ
  // The SDC gives the count bus one reference period of data path, so the handshake must hold it
  // still for at least twice that before the reference side reads it.
  localparam real COUNT_STILL_NS = 2 * REF_PERIOD_NS;
  int      window_edges = 0;
  int      reads = 0;
  realtime count_changed = 0.0;
  realtime least_still_ns = 1.0e9;

  function automatic int saturated_count(input int edges);
    return (edges < 510) ? edges : 510 + edges % 2;
  endfunction

  always @(posedge osc_clk or negedge rst_n)
    if (!rst_n) window_edges = 0;
    else if (dut.phase_osc == 2'b01) window_edges = 0;
    else if (dut.phase_osc == 2'b11) window_edges++;

  always @(dut.count) count_changed = $realtime;

  always @(posedge ref_clk)
    if (rst_n === 1'b1 && dut.state == dut.READ) begin
      reads++;
      check(dut.count == saturated_count(window_edges),
            $sformatf("count %0d read after %0d edges in the window", dut.count, window_edges));
      check($realtime - count_changed >= COUNT_STILL_NS,
            $sformatf("count read %0.2f ns after it last changed", $realtime - count_changed));
      if ($realtime - count_changed < least_still_ns) least_still_ns = $realtime - count_changed;
    end

  // CODES THE SEARCH CAN END ON
  // A window holds floor(n) or floor(n) + 1 edges of a ring that gives n edges in 320 ns, so a
  // trial may go either way where both 80 and 81 are possible. The ring's half period is rounded
  // to 1 ps, as Icarus delays it.
  task automatic count_range(input int at_code, output int least, output int most);
    real half_ps, edges;
    half_ps = $rtoi(500000.0 / ring_mhz[at_code] + 0.5);
    edges   = WINDOW_NS * 1000.0 / (2.0 * half_ps);
    least   = saturated_count($rtoi(edges - 1.0e-3));
    most    = saturated_count($rtoi(edges + 1.0e-3) + 1);
  endtask

  bit [255:0] resolvable;  // one bit a code
  logic [7:0] final_code;
  logic       final_error;

  task automatic find_resolvable();
    bit [255:0] trial, after;
    int least, most, kept, cleared;
    trial = 256'd1 << 128;
    for (int index = 7; index >= 0; index--) begin
      after = '0;
      for (int at_code = 0; at_code < 256; at_code++)
        if (trial[at_code]) begin
          count_range(at_code, least, most);
          kept    = at_code;
          cleared = at_code & ~(1 << index);
          if (index > 0) begin
            kept    = kept | (1 << (index - 1));
            cleared = cleared | (1 << (index - 1));
          end
          if (least <= TARGET_COUNT) after[kept] = 1'b1;
          if (most > TARGET_COUNT) after[cleared] = 1'b1;
        end
      trial = after;
    end
    resolvable = trial;
  endtask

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

  // One calibration on the present ring, with start dropped afterwards. Where in_limits is set
  // the ring is one the source must calibrate to 250 MHz within 4%.
  task automatic calibrate_case(input string name, input real offset_ns, input bit in_limits);
    bit reached;
    int least, most, lowest, highest;
    real final_mhz;
    phase_offset_ns = offset_ns;
    find_resolvable();
    lowest  = 255;
    highest = 0;
    for (int at_code = 0; at_code < 256; at_code++)
      if (resolvable[at_code]) begin
        if (at_code < lowest) lowest = at_code;
        highest = at_code;
      end

    start = 1'b1;
    wait_ready(400, reached);
    check(reached, {name, ": ready within 8 us"});
    check(!$isunknown(code) && resolvable[code], $sformatf(
          "%s: code %0d is not one the search resolves (%0d to %0d)", name, code, lowest, highest));
    final_code  = code;
    final_error = cal_error;
    final_mhz   = ring_mhz[code];
    count_range(code, least, most);
    if (cal_error)
      check(least < FINAL_LOW || most > FINAL_HIGH, $sformatf(
            "%s: cal_error with a final count of %0d to %0d", name, least, most));
    else
      check(most >= FINAL_LOW && least <= FINAL_HIGH, $sformatf(
            "%s: no cal_error with a final count of %0d to %0d", name, least, most));
    if (in_limits) begin
      check(!cal_error, {name, ": no cal_error"});
      check(final_mhz > 240.0 && final_mhz < 260.0, $sformatf("%s: %0.1f MHz within 4%%", name,
                                                              final_mhz));
    end
    check(en, {name, ": en held after ready"});
    $display("case %s: code %0d (resolvable %0d to %0d), %0.1f MHz, cal_error %b", name, code,
             lowest, highest, final_mhz, cal_error);
    repeat (20) @(posedge ref_clk);
    check(en && ready, {name, ": source keeps running while start is high"});
    start = 1'b0;
    repeat (4) @(posedge ref_clk);
    check(!en && !ready, {name, ": start low lowers en and ready"});
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic linear_case(input real zero_mhz, input real slope, input real offset_ns,
                             input string name);
    linear_ring(zero_mhz, slope);
    calibrate_case(name, offset_ns, 1'b1);
  endtask

  // MODEL CURVES
  // Lines are CURVE CODE FREQ_MHZ, with # comments. Every curve needs all 256 codes once, and
  // anything else on a line makes the file unreadable.
  string curve_names[MAX_CURVES];
  real   curve_mhz  [MAX_CURVES] [256];
  bit    curve_seen [MAX_CURVES] [256];
  int    curve_total = 0;

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_name(input string word);
    if (word.len() == 0) return 1'b0;
    for (int place = 0; place < word.len(); place++)
      if (!(is_digit(word[place]) || word[place] == "_" ||
            (word[place] >= "a" && word[place] <= "z") || (word[place] >= "A" && word[place] <= "Z")))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit is_count(input string word);
    if (word.len() == 0 || word.len() > 3) return 1'b0;
    for (int place = 0; place < word.len(); place++) if (!is_digit(word[place])) return 1'b0;
    return 1'b1;
  endfunction

  // decimal number with an optional exponent, as Python and C print them
  function automatic bit is_number(input string word);
    int  place = 0;
    int  digits = 0;
    if (place < word.len() && (word[place] == "+" || word[place] == "-")) place++;
    while (place < word.len() && is_digit(word[place])) begin
      place++;
      digits++;
    end
    if (place < word.len() && word[place] == ".") begin
      place++;
      while (place < word.len() && is_digit(word[place])) begin
        place++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (place < word.len() && (word[place] == "e" || word[place] == "E")) begin
      place++;
      if (place < word.len() && (word[place] == "+" || word[place] == "-")) place++;
      digits = 0;
      while (place < word.len() && is_digit(word[place])) begin
        place++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return place == word.len();
  endfunction

  task automatic read_curves(input string path, output bit readable);
    int    file, line_number, total_words, curve, at_code;
    string line, word, words[4];
    bit    after_space;
    real   mhz;
    readable = 1'b1;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL: model curves %s cannot be opened", path);
      readable = 1'b0;
      return;
    end

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;

      // split into words
      total_words = 0;
      after_space = 1'b1;
      foreach (words[index]) words[index] = "";
      for (int place = 0; place < line.len(); place++)
        if (is_space(line[place])) after_space = 1'b1;
        else begin
          if (after_space) total_words++;
          after_space = 1'b0;
          if (total_words <= 4) words[total_words-1] = {words[total_words-1], line.substr(place, place)};
        end
      if (total_words == 0 || words[0][0] == "#") continue;

      if (total_words != 3 || !is_name(words[0]) || !is_count(words[1]) || !is_number(words[2])) begin
        $display("FAIL: model curves %s line %0d unreadable: %s", path, line_number, line);
        readable = 1'b0;
        continue;
      end
      // Icarus 13 crashes on a method of an array element, so each word is copied first.
      word    = words[1];
      at_code = word.atoi();
      word    = words[2];
      mhz     = word.atoreal();
      if (at_code > 255 || !(mhz > 1.0 && mhz < 5000.0)) begin
        $display("FAIL: model curves %s line %0d out of range: %s", path, line_number, line);
        readable = 1'b0;
        continue;
      end

      curve = -1;
      for (int index = 0; index < curve_total; index++)
        if (curve_names[index] == words[0]) curve = index;
      if (curve < 0) begin
        if (curve_total == MAX_CURVES) begin
          $display("FAIL: model curves %s hold more than %0d curves", path, MAX_CURVES);
          readable = 1'b0;
          continue;
        end
        curve = curve_total++;
        curve_names[curve] = words[0];
        for (int index = 0; index < 256; index++) curve_seen[curve][index] = 1'b0;
      end
      if (curve_seen[curve][at_code]) begin
        $display("FAIL: model curves %s line %0d repeats code %0d of %s", path, line_number,
                 at_code, words[0]);
        readable = 1'b0;
      end
      curve_seen[curve][at_code] = 1'b1;
      curve_mhz[curve][at_code]  = mhz;
    end
    $fclose(file);

    // every curve complete, and the four the model must give
    for (int curve_index = 0; curve_index < curve_total; curve_index++)
      for (int index = 0; index < 256; index++)
        if (!curve_seen[curve_index][index]) begin
          $display("FAIL: model curves %s: %s has no code %0d", path, curve_names[curve_index], index);
          readable = 1'b0;
          break;
        end
    foreach (words[index]) words[index] = "";
    words[0] = "tt";
    words[1] = "slow";
    words[2] = "fast";
    words[3] = "worst_step";
    foreach (words[index]) begin
      curve = -1;
      for (int curve_index = 0; curve_index < curve_total; curve_index++)
        if (curve_names[curve_index] == words[index]) curve = curve_index;
      if (curve < 0) begin
        $display("FAIL: model curves %s have no curve %s", path, words[index]);
        readable = 1'b0;
      end
    end
  endtask

  initial begin
    bit reached, readable;
    logic [7:0] held_code;
    string curves_path;

    if (!$value$plusargs("curves=%s", curves_path)) curves_path = "tests/cases/model_curves.txt";
    read_curves(curves_path, readable);
    if (!readable) failures++;

    // RESET
    linear_ring(113.0, 1.78);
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
    linear_case(113.0, 1.78, 0.0, "tt");
    linear_case(131.0, 1.90, 0.37, "slow");
    linear_case(95.0, 1.44, 0.71, "fast");
    linear_case(160.0, 2.32, 0.13, "cold crossing");
    linear_case(78.0, 1.18, 0.9, "hot crossing");

    // window edges against every oscillator phase
    for (int step = 0; step < 8; step++) begin
      linear_case(113.0, 1.78, 0.55 * step, $sformatf("phase step %0d", step));
    end

    // CALIBRATION ON THE MODEL'S CURVES
    // Each curve is the ring at a corner or under DAC mismatch, so each must end within 4%.
    if (readable)
      for (int curve = 0; curve < curve_total; curve++) begin
        for (int at_code = 0; at_code < 256; at_code++) ring_mhz[at_code] = curve_mhz[curve][at_code];
        calibrate_case({"model ", curve_names[curve]}, 0.29 * curve, 1'b1);
      end

    // RING OUT OF REACH
    // 76 and 84 periods a window are 5% slow and fast at every code, so both must raise cal_error.
    linear_ring(237.5, 0.0);
    calibrate_case("5% slow at every code", 0.21, 1'b0);
    check(final_code == 8'hff && final_error, "5% slow ends at code 255 with cal_error");
    linear_ring(262.5, 0.0);
    calibrate_case("5% fast at every code", 0.43, 1'b0);
    check(final_code == 8'h00 && final_error, "5% fast ends at code 0 with cal_error");

    // START HIGH FROM RESET
    // The first en waits for the bias, a fixed number of reference edges after rst_n rises.
    linear_ring(113.0, 1.78);
    rst_n = 1'b0;
    start = 1'b1;
    repeat (2) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    begin
      int edges;
      edges = 0;
      while (!en && edges < 40) begin
        @(posedge ref_clk);
        edges++;
        #1;
      end
      check(en && edges == EN_EDGES, $sformatf("en rose %0d reference edges after reset", edges));
    end
    wait_ready(400, reached);
    check(reached && !cal_error, "calibration with start high from reset");
    start = 1'b0;
    repeat (4) @(posedge ref_clk);

    // KICK AFTER ENABLE
    linear_ring(113.0, 1.78);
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

    // FAST RING WITHOUT WRAPPING
    linear_case(100.0, 3.05, 0.0, "490 MHz first trial");
    linear_case(100.0, 5.625, 0.0, "820 MHz first trial");

    // SATURATING COUNT
    // Above 1.6 GHz a window holds more than 511 edges at every code, so every trial must read
    // 510 or 511, clear its bit, and the search must end at code 0 with cal_error.
    linear_ring(1700.0, 1.0);
    calibrate_case("saturating count", 0.0, 1'b0);
    check(final_code == 8'd0 && final_error, "saturating count ends at code 0 with cal_error");

    // EARLIEST READ
    // At 100.5 MHz the oscillator side can close the window just ahead of a reference edge, and
    // READ then takes the count three reference cycles after its last change.
    least_still_ns = 1.0e9;
    linear_ring(100.5, 0.0);
    for (int step = 0; step < 10; step++) calibrate_case($sformatf("earliest read %0d", step), step,
                                                          1'b0);
    check(least_still_ns < 62.0, $sformatf("earliest read never reached (%0.2f ns)",
                                           least_still_ns));
    $display("earliest read: count still %0.2f ns before READ", least_still_ns);

    check(windows_opened > 100, $sformatf("only %0d windows seen", windows_opened));
    check(reads > 100, $sformatf("only %0d reads seen", reads));
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // watchdog by count of reference cycles
  initial begin
    repeat (100000) @(posedge ref_clk);
    failures++;
    $display("FAIL: bench watchdog");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
