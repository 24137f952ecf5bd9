// Self-checking bench of vref_trim against the real-number model of the reference.

`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD_NS = 1000.0;   // 1 MHz
  localparam real MARGIN_V  = 0.75e-3;  // test points beyond a tap; must exceed the calibrated offset
  localparam real TEMP_C    = 27.0;
  localparam real SUPPLY_V  = 3.3;
  localparam int  TIMEOUT   = 60;       // cycles from TRIM to DONE
  localparam int  CAL_LIMIT = 30;       // cycles from TRIM to the CAL release
  localparam int  CAL_BITS  = 7;        // calibration compares ahead of the search
  localparam int  DROP      = 5;        // cycles of a core restart (por high)
  localparam real BEYOND_V  = 2.0e-3;   // offset past either end of the trim's range
  localparam real FAR_V     = 30.0e-3;  // offset far past either end
  localparam int  SETTLE    = 4;        // cycles from a reset's release to EN, clock and CAL low
  localparam real RESIDUAL  = 0.4;      // offset null's distance from code 64, trim steps

  // DEVICE AND MODEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic       por = 1'b1;
  real        vtest = 0.0;

  logic       ready, cmp;
  logic [5:0] set, clr, tap;
  logic       clk_set, clk_clr, en_set, en_clr, cal_set, cal_clr;
  logic [6:0] ofs_set, ofs_clr, offset;
  logic [4:0] code;
  logic       done, range, valid;
  real        vref;

  vref_trim dut (.*);

  vref_model model (
    .temp_c (TEMP_C), .vdd (SUPPLY_V), .vtest (vtest), .por (por),
    .set (set), .clr (clr), .clk_set (clk_set), .clk_clr (clk_clr), .en_set (en_set), .en_clr (en_clr),
    .cal_set (cal_set), .cal_clr (cal_clr), .ofs_set (ofs_set), .ofs_clr (ofs_clr),
    .ready (ready), .cmp (cmp), .tap (tap), .vref (vref)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // PROBE MODEL
  // A second instance, driven directly, gives the tap voltages and the
  // comparator decisions that the expected results are worked out from.
  logic [5:0] probe_index = 6'd0;
  logic       probe_clock = 1'b0;
  logic       probe_cal = 1'b0;
  logic [6:0] probe_ofs = 7'd64;
  real        probe_vtest = 0.0;
  logic       probe_cmp;
  real        probe_vref;

  vref_model probe (
    .temp_c (TEMP_C), .vdd (SUPPLY_V), .vtest (probe_vtest), .por (1'b0),
    .set (probe_index), .clr (~probe_index), .clk_set (probe_clock), .clk_clr (!probe_clock),
    .en_set (1'b1), .en_clr (1'b0), .cal_set (probe_cal), .cal_clr (!probe_cal),
    .ofs_set (probe_ofs), .ofs_clr (~probe_ofs), .ready (), .cmp (probe_cmp), .tap (), .vref (probe_vref)
  );

  real tap_v [64];
  real file_offset_v;   // the parameter file's comparator offset
  real lsb_v;           // its offset trim step

  task automatic probe_compare(input int index, input real level, input logic calibrate, input int trim_code,
                               output logic decision);
    probe_index = 6'(index);
    probe_vtest = level;
    probe_cal = calibrate;
    probe_ofs = 7'(trim_code);
    #1 probe_clock = 1'b1;
    #1 probe_clock = 1'b0;
    #1 decision = probe_cmp;
  endtask

  // Both models take the offset of a case, in place of the file's.
  task automatic set_offset(input real volts);
    model.cmp_offset_v = volts;
    probe.cmp_offset_v = volts;
  endtask

  // RESULTS
  int cases = 0;
  int failures = 0;

  task automatic report(input string name, input logic pass, input string figures);
    cases++;
    if (!pass) failures++;
    $display("%0s %0s: %0s", pass ? "PASS" : "FAIL", name, figures);
  endtask

  // COMPARES AND DRIVE MONITOR
  // A compare is a rising CLK_SET that the model takes (READY high); the
  // tap and CAL that the level shifters hold at that edge are kept.
  int         clock_edges = 0;   // every rising CLK_SET, READY or not
  int         compares = 0;
  logic [5:0] compare_tap [64];
  logic       compare_cal [64];

  always @(posedge clk_set) begin
    clock_edges++;
    if (ready) begin
      if (compares < 64) begin
        compare_tap[compares] = tap;
        compare_cal[compares] = model.cal;
      end
      compares++;
    end
  end

  int overlaps = 0;
  int drive_samples = 0;

  always @(negedge clk) begin
    drive_samples++;
    if ((set & clr) != 6'd0 || (clk_set && clk_clr) || (en_set && en_clr) || (cal_set && cal_clr)
        || (ofs_set & ofs_clr) != 7'd0)
      overlaps++;
  end

  // DECISION TIMING
  // Every decision of the model's comparator needs its latch clock low for
  // a whole cycle before it, and the tap, CAL, the trim code and EN steady
  // for at least a cycle. The check waits 1 ns after the clock edge, so an
  // input that moves in the same time step as the clock is seen whichever
  // event Icarus runs first.
  realtime clock_fell = 0.0;
  realtime inputs_moved = 0.0;
  realtime least_low = 1.0e9;
  realtime least_settled = 1.0e9;
  int      decisions = 0;

  always @(negedge model.clock) clock_fell = $realtime;
  always @(model.tap or model.cal or model.ofs or posedge model.enable) inputs_moved = $realtime;

  always @(posedge model.clock) begin
    realtime edge_at;
    edge_at = $realtime;
    #1;
    if (model.enable) begin
      decisions++;
      if (edge_at - clock_fell < least_low) least_low = edge_at - clock_fell;
      if (edge_at - inputs_moved < least_settled) least_settled = edge_at - inputs_moved;
    end
  end

  // TRIM TIMING
  // Clock edges from TRIM's rising edge to the CAL release, and the most
  // of every search case.
  int since_trim = 0;
  int calibration_cycles = -1;
  int longest_calibration = 0;
  int longest_trim = 0;

  always @(posedge trim) begin
    since_trim = 0;
    calibration_cycles = -1;
  end

  always @(posedge clk) since_trim++;

  always @(negedge cal_set) if (calibration_cycles < 0) calibration_cycles = since_trim;

  task automatic note_times(input int trim_cycles);
    if (trim_cycles < 0 || calibration_cycles < 0) begin
      longest_trim = TIMEOUT + 1;
      longest_calibration = CAL_LIMIT + 1;
    end else begin
      if (trim_cycles > longest_trim) longest_trim = trim_cycles;
      if (calibration_cycles > longest_calibration) longest_calibration = calibration_cycles;
    end
  endtask

  // Inputs change 300 ns ahead of a rising clock edge, as in the decks.
  task automatic tick();
    @(posedge clk);
    #(PERIOD_NS * 0.7);
  endtask

  task automatic ticks(input int count);
    repeat (count) tick();
  endtask

  // EXPECTED RESULTS
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int nearest_code(input real level);
    int best = 0;
    for (int c = 1; c < 32; c++)
      if (magnitude(level - tap_v[2 * c]) < magnitude(level - tap_v[2 * best])) best = c;
    return best;
  endfunction

  // The calibration keeps the highest trim code at which the shorted
  // comparator still reads 0, or code 0 when every code reads 1.
  task automatic expected_offset(output int found);
    logic decision;
    found = 0;
    for (int c = 0; c < 128; c++) begin
      probe_compare(31, 0.0, 1'b1, c, decision);
      if (!decision) found = c;
    end
  endtask

  // With that trim code the search returns the highest code whose half tap
  // the comparator reads as below VTEST, and RANGE follows the comparator
  // at tap 0 or tap 62.
  task automatic expected_search(input real level, input int trim_code, output int found, output logic outside);
    logic decision;
    found = 0;
    for (int c = 1; c < 32; c++) begin
      probe_compare(2 * c - 1, level, 1'b0, trim_code, decision);
      if (decision) found = c;
    end
    outside = 1'b0;
    if (found == 0) begin
      probe_compare(0, level, 1'b0, trim_code, decision);
      outside = !decision;
    end else if (found == 31) begin
      probe_compare(62, level, 1'b0, trim_code, decision);
      outside = decision;
    end
  endtask

  // A trim code of 0 or 127 raises RANGE as well.
  task automatic expected_trim(input real level, output int found, output logic outside, output int trim_code);
    expected_offset(trim_code);
    expected_search(level, trim_code, found, outside);
    outside |= trim_code == 0 || trim_code == 127;
  endtask

  // SEQUENCES
  task automatic reset_logic();
    rst_n = 1'b0;
    trim = 1'b0;
    load = 1'b0;
    ticks(3);
    rst_n = 1'b1;
    ticks(1);
  endtask

  task automatic pulse_trim();
    trim = 1'b1;
    ticks(2);
    trim = 1'b0;
  endtask

  // DONE must fall after the request and rise again; returns the cycles
  // from the request to DONE, or -1 on a time-out.
  task automatic await_done(input int since, output int cycles);
    logic cleared = 1'b0;
    cycles = since;
    while (!(cleared && done) && cycles < TIMEOUT) begin
      if (!done) cleared = 1'b1;
      tick();
      cycles++;
    end
    if (!(cleared && done)) cycles = -1;
  endtask

  task automatic await_compares(input int count);
    int waited = 0;
    while (compares < count && waited < TIMEOUT) begin
      tick();
      waited++;
    end
  endtask

  task automatic await_search_start();
    int waited = 0;
    while (!en_set && waited < TIMEOUT) begin
      tick();
      waited++;
    end
  endtask

  // SEARCH CASE
  // The search with its calibration; the result and the trim code must be
  // those of the model with its present offset.
  task automatic run_search(input real level, output int cycles, output int held_tap, output logic held_valid);
    vtest = level;
    pulse_trim();
    await_done(2, cycles);
    note_times(cycles);

    // the shifters take the result and VALID follows
    ticks(3);
    held_tap = tap;
    held_valid = valid;
  endtask

  task automatic search(input string name, input real level);
    int   expect_code, expect_offset, cycles, held_tap;
    logic expect_range, pass, held_valid;
    expected_trim(level, expect_code, expect_range, expect_offset);

    run_search(level, cycles, held_tap, held_valid);
    pass = cycles > 0 && code == 5'(expect_code) && range == expect_range && offset == 7'(expect_offset)
           && held_tap == 2 * expect_code && held_valid;

    report(name, pass, $sformatf(
      "vtest %.6f V, code %0d range %0d offset %0d done %0d after %0d cycles, tap %0d valid %0d, expected code %0d range %0d offset %0d",
      level, code, range, offset, done, cycles, held_tap, held_valid, expect_code, expect_range, expect_offset));
    if (!pass) reset_logic();
  endtask

  // CASES
  task automatic check_setup();
    logic decision, decided;
    real  spacing, least;
    decided = 1'b1;
    least = 1.0;
    for (int index = 0; index < 63; index++) begin
      probe_compare(index, tap_v[index] + MARGIN_V, 1'b0, 64, decision);
      decided &= decision;
      probe_compare(index, tap_v[index] - MARGIN_V, 1'b0, 64, decision);
      decided &= !decision;
      spacing = tap_v[index + 1] - tap_v[index];
      if (spacing < least) least = spacing;
    end
    report("setup", decided && 2.0 * MARGIN_V < least && lsb_v > 0.0 && lsb_v < MARGIN_V, $sformatf(
      "tap 0 %.6f V, tap 62 %.6f V, least tap spacing %.3f mV, margin %.3f mV %0s the comparator at every tap, trim step %.4f mV",
      tap_v[0], tap_v[62], least * 1e3, MARGIN_V * 1e3, decided ? "decides" : "does not decide", lsb_v * 1e3));
  endtask

  task automatic codes_and_boundaries();
    for (int c = 0; c < 32; c++)
      search($sformatf("search_code_%02d", c), tap_v[2 * c]);
    for (int c = 0; c < 31; c++) begin
      search($sformatf("search_boundary_%02d_%02d_low", c, c + 1), tap_v[2 * c + 1] - MARGIN_V);
      search($sformatf("search_boundary_%02d_%02d_high", c, c + 1), tap_v[2 * c + 1] + MARGIN_V);
    end
    search("search_end_low", tap_v[0] + MARGIN_V);
    search("search_end_high", tap_v[62] - MARGIN_V);
  endtask

  task automatic out_of_span();
    search("range_below_just", tap_v[0] - MARGIN_V);
    search("range_below_step", 2.0 * tap_v[0] - tap_v[2]);
    search("range_below_far", 0.8 * tap_v[32]);
    search("range_above_just", tap_v[62] + MARGIN_V);
    search("range_above_step", 2.0 * tap_v[62] - tap_v[60]);
    search("range_above_far", 1.2 * tap_v[32]);
  endtask

  task automatic field_loads();
    int   held_tap;
    logic pass;
    for (int c = 0; c < 32; c++) begin
      code_in = 5'(c);
      load = 1'b1;
      ticks(2);
      load = 1'b0;
      ticks(5);
      held_tap = tap;
      pass = code == 5'(c) && valid && held_tap == 2 * c && !en_set && !done;
      report($sformatf("load_code_%02d", c), pass, $sformatf(
        "code %0d valid %0d tap %0d en_set %0d done %0d, expected code %0d tap %0d",
        code, valid, held_tap, en_set, done, c, 2 * c));
    end
  endtask

  // The field code survives a core restart: POR presets tap 32 and the
  // logic drives its code again once READY is back.
  task automatic load_restart();
    int   restored, preset_tap;
    logic pass;
    reset_logic();
    code_in = 5'd5;
    load = 1'b1;
    ticks(2);
    load = 1'b0;
    ticks(5);
    por = 1'b1;
    ticks(DROP);
    preset_tap = tap;
    por = 1'b0;
    restored = 0;
    while (!(tap == 6'd10 && valid) && restored < TIMEOUT) begin
      tick();
      restored++;
    end
    pass = preset_tap == 32 && tap == 6'd10 && valid && code == 5'd5;
    report("load_restart", pass, $sformatf(
      "tap %0d during the restart, tap %0d valid %0d %0d cycles after READY, expected tap 10",
      preset_tap, tap, valid, restored));
  endtask

  task automatic trim_before_ready();
    int   cycles, early, held_tap, expect_code, expect_offset;
    logic pass, quiet, expect_range;
    real  level;
    level = tap_v[26];
    expected_trim(level, expect_code, expect_range, expect_offset);
    vtest = level;
    por = 1'b1;
    reset_logic();
    early = clock_edges;
    pulse_trim();
    quiet = 1'b1;
    for (int i = 0; i < 20; i++) begin
      quiet &= !en_set && !clk_set && set == 6'd0 && clr == 6'd0 && !done
               && !cal_set && !cal_clr && ofs_set == 7'd0 && ofs_clr == 7'd0;
      tick();
    end
    early = clock_edges - early;
    held_tap = tap;
    por = 1'b0;
    await_done(0, cycles);
    pass = quiet && early == 0 && held_tap == 32 && cycles > 0 && code == 5'(expect_code) && range == expect_range
           && offset == 7'(expect_offset);
    report("trim_before_ready", pass, $sformatf(
      "%0d comparator clocks and drives %0s while READY low, tap %0d; code %0d range %0d offset %0d done %0d %0d cycles after READY, expected code %0d offset %0d",
      early, quiet ? "quiet" : "active", held_tap, code, range, offset, done, cycles, expect_code, expect_offset));
  endtask

  // A request made during a core restart clears DONE at once and waits
  // for READY.
  task automatic trim_while_restarting();
    int   cycles, expect_code, expect_offset, early, waited;
    logic pass, cleared, expect_range;
    real  level;
    level = tap_v[45];
    expected_trim(level, expect_code, expect_range, expect_offset);
    vtest = level;
    pulse_trim();
    await_done(2, cycles);
    pass = cycles > 0;

    por = 1'b1;
    ticks(2);
    early = clock_edges;
    pulse_trim();
    waited = 2;
    while (done && waited < 8) begin
      tick();
      waited++;
    end
    cleared = !done;
    ticks(10);
    early = clock_edges - early;
    por = 1'b0;
    await_done(0, cycles);
    pass = pass && cleared && early == 0 && cycles > 0 && code == 5'(expect_code) && range == expect_range
           && offset == 7'(expect_offset);
    report("trim_while_restarting", pass, $sformatf(
      "DONE %0s %0d cycles after TRIM, %0d comparator clocks while READY low; code %0d range %0d offset %0d done %0d %0d cycles after READY, expected code %0d offset %0d",
      cleared ? "fell" : "still high", waited, early, code, range, offset, done, cycles, expect_code, expect_offset));
    if (!pass) reset_logic();
  endtask

  // POR is pulsed while the trial after the given number of compares is
  // driven: 0 to 6 for calibration bits 6 to 0, 7 to 11 for search bits 4
  // to 0, 12 for the edge compare. A calibration bit lasts two cycles, so
  // that drop starts as soon as the compare before it is seen.
  task automatic ready_drop(input string name, input int after, input real level, input real offset_v);
    int   expect_code, expect_offset, cycles, restart, taken, calibrations;
    logic expect_range, pass, low;
    set_offset(offset_v);
    expected_trim(level, expect_code, expect_range, expect_offset);
    vtest = level;
    compares = 0;
    pulse_trim();
    await_search_start();
    await_compares(after);
    ticks(after == 0 ? 1 : after < CAL_BITS ? 0 : 2);

    por = 1'b1;
    low = 1'b1;
    for (int i = 0; i < DROP; i++) begin
      low &= !done;
      tick();
    end
    por = 1'b0;
    restart = compares;

    await_done(0, cycles);
    taken = compares - restart;
    calibrations = 0;
    for (int i = restart; i < compares && i < 64; i++) calibrations += compare_cal[i];
    pass = low && cycles > 0 && taken == CAL_BITS + ((expect_code == 0 || expect_code == 31) ? 6 : 5)
           && calibrations == CAL_BITS && compare_cal[restart] && compare_tap[restart] == 6'd31
           && !compare_cal[restart + CAL_BITS] && compare_tap[restart + CAL_BITS] == 6'd31
           && code == 5'(expect_code) && range == expect_range && offset == 7'(expect_offset);
    report(name, pass, $sformatf(
      "DONE %0s during the drop, %0d compares before it, %0d after it (%0d calibrating) from tap %0d; code %0d range %0d offset %0d, expected code %0d range %0d offset %0d",
      low ? "low" : "high", restart, taken, calibrations, compare_tap[restart], code, range, offset,
      expect_code, expect_range, expect_offset));
    set_offset(file_offset_v);
    if (!pass) reset_logic();
  endtask

  // LOAD is read only while the logic is idle, so a load strobe that ends
  // within a search is ignored, and one that outlasts it is taken once the
  // search has finished.
  task automatic load_during_search();
    int   expect_code, expect_offset, cycles, held_tap, found;
    logic pass, expect_range;
    real  level;
    level = tap_v[18];
    expected_trim(level, expect_code, expect_range, expect_offset);

    vtest = level;
    compares = 0;
    pulse_trim();
    await_compares(CAL_BITS + 2);
    code_in = 5'd27;
    load = 1'b1;
    ticks(3);
    load = 1'b0;
    await_done(0, cycles);
    ticks(6);
    held_tap = tap;
    pass = cycles > 0 && code == 5'(expect_code) && held_tap == 2 * expect_code && valid && done;
    report("load_within_search", pass, $sformatf(
      "LOAD of code 27 during bit 2: code %0d tap %0d valid %0d done %0d, expected code %0d",
      code, held_tap, valid, done, expect_code));

    compares = 0;
    pulse_trim();
    await_compares(CAL_BITS + 2);
    load = 1'b1;
    await_done(0, cycles);
    found = code;
    pass = cycles > 0 && found == expect_code;
    ticks(6);
    held_tap = tap;
    pass = pass && code == 5'd27 && held_tap == 54 && valid && !done;
    load = 1'b0;
    report("load_over_search_end", pass, $sformatf(
      "LOAD of code 27 from bit 2 on: code %0d at DONE after %0d cycles, then code %0d tap %0d valid %0d done %0d, expected code %0d then code 27 tap 54 done 0",
      found, cycles, code, held_tap, valid, done, expect_code));
    ticks(4);
  endtask

  // RESET WITHIN A SEARCH
  // The reset leaves the shifters with EN high, the trial tap and perhaps
  // CAL and the latch clock high. Once READY is synchronised again the
  // logic must clear EN, the clock and CAL, and leave the tap as it is,
  // because no code is held. Reset also brings the trim code back to 64,
  // so the offset is set to calibrate away from 64. The compare count picks
  // the moment: below CAL_BITS within the calibration, right after a
  // compare (clock high), otherwise a cycle later (clock low).
  task automatic reset_during(input string name, input int after);
    logic pass, at_reset, idle, preset, enabled, calibrating, clocked, cleared;
    int   later, trim_code, held_tap, settled;
    set_offset(file_offset_v + 20.0 * lsb_v);
    vtest = tap_v[42];
    compares = 0;
    pulse_trim();
    await_compares(after);
    if (after >= CAL_BITS) tick();
    trim_code = model.ofs;
    held_tap = model.tap;
    enabled = model.enable;
    calibrating = model.cal;
    clocked = model.clock;
    rst_n = 1'b0;
    #1;
    at_reset = set == 6'd0 && clr == 6'd0 && !clk_set && !clk_clr && !en_set && !en_clr
               && !cal_set && !cal_clr && ofs_set == 7'd0 && ofs_clr == 7'd0
               && code == 5'd16 && offset == 7'd64 && !done && !range && !valid;
    ticks(3);
    rst_n = 1'b1;

    later = clock_edges;
    settled = -1;
    cleared = 1'b1;
    idle = 1'b1;
    for (int i = 1; i <= 40; i++) begin
      tick();
      if (settled < 0 && !model.enable && !model.clock && !model.cal) settled = i;
      if (settled >= 0) cleared &= !model.enable && !model.clock && !model.cal;
      idle &= set == 6'd0 && clr == 6'd0 && model.tap == held_tap && !clk_set && !en_set && !cal_set
              && code == 5'd16 && offset == 7'd64 && !done && !valid;
    end
    later = clock_edges - later;
    preset = model.ofs == 7'd64;
    pass = at_reset && enabled && calibrating == (after < CAL_BITS) && settled > 0 && settled <= SETTLE
           && cleared && idle && later == 0 && preset && trim_code != 64;
    report(name, pass, $sformatf(
      "EN %0d CAL %0d clock %0d tap %0d trim code %0d at reset, outputs %0s; EN, clock and CAL low %0d cycles after the release (at most %0d)%0s, tap %0d and logic %0s with %0d comparator clocks in 40 cycles, trim code %0d",
      enabled, calibrating, clocked, held_tap, trim_code, at_reset ? "at their reset values" : "not reset",
      settled, SETTLE, cleared ? "" : " but not held", model.tap, idle ? "idle" : "active", later, model.ofs));
    set_offset(file_offset_v);
  endtask

  // CALIBRATION CASES
  // An offset whose null lies within half a step of trim codes 1 to 126
  // calibrates to within half a code of it, and the search then returns
  // the nearest code as if there were no offset. Otherwise the trim code
  // ends at 0 or 127 and RANGE rejects the part, whatever the search found.
  task automatic offset_case(input string name, input real offset_v, input real level);
    int   expect_code, expect_offset, nearest, saturated, cycles, held_tap;
    logic expect_range, covered, pass, held_valid;
    real  null_code;
    set_offset(offset_v);
    null_code = 64.0 + offset_v / lsb_v;
    covered = null_code >= 0.5 && null_code < 126.5;
    saturated = null_code < 64.0 ? 0 : 127;
    expected_trim(level, expect_code, expect_range, expect_offset);
    nearest = nearest_code(level);

    run_search(level, cycles, held_tap, held_valid);
    pass = cycles > 0 && code == 5'(expect_code) && range == expect_range && offset == 7'(expect_offset)
           && held_tap == 2 * expect_code && held_valid;
    if (covered)
      pass = pass && magnitude(offset - null_code) <= 0.5 && code == 5'(nearest) && !range;
    else
      pass = pass && offset == 7'(saturated) && range;
    report(name, pass, $sformatf(
      "offset %.3f mV (null at code %.2f): trim code %0d, code %0d range %0d after %0d cycles, tap %0d valid %0d; model code %0d range %0d trim code %0d, nearest code %0d",
      offset_v * 1e3, null_code, offset, code, range, cycles, held_tap, held_valid,
      expect_code, expect_range, expect_offset, nearest));
    set_offset(file_offset_v);
    if (!pass) reset_logic();
  endtask

  task automatic offsets();
    offset_case("offset_end_low_a", (0.7 - 64.0) * lsb_v, tap_v[19] + MARGIN_V);
    offset_case("offset_end_low_b", (0.7 - 64.0) * lsb_v, tap_v[45] - MARGIN_V);
    offset_case("offset_end_high_a", (126.3 - 64.0) * lsb_v, tap_v[19] + MARGIN_V);
    offset_case("offset_end_high_b", (126.3 - 64.0) * lsb_v, tap_v[45] - MARGIN_V);
    offset_case("offset_limit_low", (0.3 - 64.0) * lsb_v, tap_v[19] + MARGIN_V);
    offset_case("offset_limit_high", (126.7 - 64.0) * lsb_v, tap_v[45] - MARGIN_V);
    offset_case("offset_beyond_low", -64.0 * lsb_v - BEYOND_V, 0.5 * (tap_v[38] + tap_v[39]));
    offset_case("offset_beyond_high", 63.0 * lsb_v + BEYOND_V, 0.5 * (tap_v[39] + tap_v[40]));
    offset_case("offset_far_low", -FAR_V, tap_v[32]);
    offset_case("offset_far_high", FAR_V, tap_v[32]);
  endtask

  // CENTRED RESIDUAL
  // After the calibration at most half a trim step of offset is left, of
  // either sign. VTEST half a step beyond the middle of two code taps (and
  // beyond the half tap, where that lies further out) must then return the
  // nearer code. Nulls 0.4 step either side of code 64 leave residuals of
  // 0.4 step each way; an uncentred calibration would leave 0.6 step in one.
  task automatic centred_boundary(input int lower);
    real middle, reach;
    middle = 0.5 * (tap_v[2 * lower] + tap_v[2 * lower + 2]);
    reach = magnitude(tap_v[2 * lower + 1] - middle) + 0.5 * lsb_v;
    offset_case($sformatf("centred_%02d_%02d_low_null_above", lower, lower + 1), RESIDUAL * lsb_v, middle - reach);
    offset_case($sformatf("centred_%02d_%02d_high_null_above", lower, lower + 1), RESIDUAL * lsb_v, middle + reach);
    offset_case($sformatf("centred_%02d_%02d_low_null_below", lower, lower + 1), -RESIDUAL * lsb_v, middle - reach);
    offset_case($sformatf("centred_%02d_%02d_high_null_below", lower, lower + 1), -RESIDUAL * lsb_v, middle + reach);
  endtask

  // A load strobe within the calibration is ignored like one within the
  // search.
  task automatic load_during_calibration();
    int   expect_code, expect_offset, cycles, held_tap;
    logic pass, expect_range;
    real  level;
    level = tap_v[37] + MARGIN_V;
    set_offset(file_offset_v - 30.0 * lsb_v);
    expected_trim(level, expect_code, expect_range, expect_offset);
    vtest = level;
    compares = 0;
    pulse_trim();
    await_compares(2);
    code_in = 5'd3;
    load = 1'b1;
    ticks(3);
    load = 1'b0;
    await_done(0, cycles);
    ticks(6);
    held_tap = tap;
    pass = cycles > 0 && code == 5'(expect_code) && offset == 7'(expect_offset) && held_tap == 2 * expect_code
           && valid && done;
    report("load_within_calibration", pass, $sformatf(
      "LOAD of code 3 during calibration bit 4: code %0d offset %0d tap %0d valid %0d done %0d, expected code %0d offset %0d",
      code, offset, held_tap, valid, done, expect_code, expect_offset));
    set_offset(file_offset_v);
    if (!pass) reset_logic();
  endtask

  // MAIN SEQUENCE
  initial begin
    #1;
    for (int index = 0; index < 64; index++) begin
      probe_index = 6'(index);
      #1 tap_v[index] = probe_vref;
    end
    file_offset_v = model.cmp_offset_v;
    lsb_v = model.cmp_trim_lsb_v;
    check_setup();

    reset_logic();
    por = 1'b0;
    ticks(4);
    codes_and_boundaries();
    out_of_span();

    reset_logic();
    field_loads();
    load_restart();

    trim_before_ready();
    trim_while_restarting();

    ready_drop("ready_drop_bit4", CAL_BITS, tap_v[42], file_offset_v);
    ready_drop("ready_drop_bit3", CAL_BITS + 1, tap_v[42], file_offset_v);
    ready_drop("ready_drop_bit2", CAL_BITS + 2, tap_v[42], file_offset_v);
    ready_drop("ready_drop_bit1", CAL_BITS + 3, tap_v[42], file_offset_v);
    ready_drop("ready_drop_bit0", CAL_BITS + 4, tap_v[42], file_offset_v);
    ready_drop("ready_drop_edge", CAL_BITS + 5, tap_v[0] + MARGIN_V, file_offset_v);

    load_during_search();
    reset_during("reset_during_calibration", 3);
    reset_during("reset_during_search", CAL_BITS + 2);

    offsets();
    centred_boundary(0);
    centred_boundary(15);
    centred_boundary(30);
    for (int after = 0; after < CAL_BITS; after++)
      ready_drop($sformatf("ready_drop_calibration_bit%0d", 6 - after), after, tap_v[42] - MARGIN_V,
                 file_offset_v + (after - 3.4) * 7.0 * lsb_v);
    load_during_calibration();

    report("trim_time", longest_trim > 0 && longest_trim <= TIMEOUT && longest_calibration > 0
           && longest_calibration <= CAL_LIMIT, $sformatf(
      "longest TRIM to DONE %0d cycles (at most %0d), TRIM to CAL release %0d cycles (at most %0d), over every search case",
      longest_trim, TIMEOUT, longest_calibration, CAL_LIMIT));
    report("decision_timing", decisions > 0 && least_low >= PERIOD_NS && least_settled >= PERIOD_NS, $sformatf(
      "%0d decisions, latch clock low at least %.0f ns and tap, CAL, trim code and EN steady at least %.0f ns before each",
      decisions, least_low, least_settled));
    report("drive_exclusive", overlaps == 0 && drive_samples > 0, $sformatf(
      "%0d of %0d cycles with SET and CLR of one shifter high together", overlaps, drive_samples));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(20.0e6);
    $fatal(1, "logic_tb: time limit");
  end

endmodule
