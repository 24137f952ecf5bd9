// Self-checking bench of vref_trim against the real-number model of the reference.

`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD_NS = 1000.0;   // 1 MHz
  localparam real MARGIN_V  = 0.75e-3;  // test points beyond a tap; must exceed the comparator offset
  localparam real TEMP_C    = 27.0;
  localparam real SUPPLY_V  = 3.3;
  localparam int  TIMEOUT   = 60;       // cycles from TRIM to DONE
  localparam int  DROP      = 5;        // cycles of a core restart (por high)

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
  logic       clk_set, clk_clr, en_set, en_clr;
  logic [4:0] code;
  logic       done, range, valid;
  real        vref;

  vref_trim dut (.*);

  vref_model model (
    .temp_c (TEMP_C), .vdd (SUPPLY_V), .vtest (vtest), .por (por),
    .set (set), .clr (clr), .clk_set (clk_set), .clk_clr (clk_clr), .en_set (en_set), .en_clr (en_clr),
    .ready (ready), .cmp (cmp), .tap (tap), .vref (vref)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // PROBE MODEL
  // A second instance, driven directly, gives the tap voltages and the
  // comparator decisions that the expected results are worked out from.
  logic [5:0] probe_index = 6'd0;
  logic       probe_clock = 1'b0;
  real        probe_vtest = 0.0;
  logic       probe_cmp;
  real        probe_vref;

  vref_model probe (
    .temp_c (TEMP_C), .vdd (SUPPLY_V), .vtest (probe_vtest), .por (1'b0),
    .set (probe_index), .clr (~probe_index), .clk_set (probe_clock), .clk_clr (!probe_clock),
    .en_set (1'b1), .en_clr (1'b0), .ready (), .cmp (probe_cmp), .tap (), .vref (probe_vref)
  );

  real tap_v [64];

  task automatic probe_compare(input int index, input real level, output logic decision);
    probe_index = 6'(index);
    probe_vtest = level;
    #1 probe_clock = 1'b1;
    #1 probe_clock = 1'b0;
    #1 decision = probe_cmp;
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
  // tap that the level shifters hold at that edge is kept.
  int         clock_edges = 0;   // every rising CLK_SET, READY or not
  int         compares = 0;
  logic [5:0] compare_tap [64];

  always @(posedge clk_set) begin
    clock_edges++;
    if (ready) begin
      if (compares < 64) compare_tap[compares] = tap;
      compares++;
    end
  end

  int overlaps = 0;
  int drive_samples = 0;

  always @(negedge clk) begin
    drive_samples++;
    if ((set & clr) != 6'd0 || (clk_set && clk_clr) || (en_set && en_clr)) overlaps++;
  end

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

  // VTEST exactly on tap 0 or tap 62 ties the range compare, which the
  // comparator offset then decides, so the probe comparator gives the answer.
  task automatic expected_range(input real level, output logic outside);
    logic decision;
    if (level == tap_v[0]) begin
      probe_compare(0, level, decision);
      outside = !decision;
    end else if (level == tap_v[62]) begin
      probe_compare(62, level, decision);
      outside = decision;
    end else begin
      outside = level < tap_v[0] || level > tap_v[62];
    end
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
  task automatic search(input string name, input real level);
    int   expect_code, cycles, held_tap;
    logic expect_range, pass, held_valid;
    expect_code = nearest_code(level);
    expected_range(level, expect_range);

    vtest = level;
    pulse_trim();
    await_done(2, cycles);
    pass = cycles > 0 && code == 5'(expect_code) && range == expect_range;

    // the shifters take the result and VALID follows
    ticks(3);
    held_tap = tap;
    held_valid = valid;
    pass = pass && held_tap == 2 * expect_code && held_valid;

    report(name, pass, $sformatf(
      "vtest %.6f V, code %0d range %0d done %0d after %0d cycles, tap %0d valid %0d, expected code %0d range %0d",
      level, code, range, done, cycles, held_tap, held_valid, expect_code, expect_range));
    if (!pass) reset_logic();
  endtask

  // CASES
  task automatic check_setup();
    logic decision, decided;
    real  spacing, least;
    decided = 1'b1;
    least = 1.0;
    for (int index = 0; index < 63; index++) begin
      probe_compare(index, tap_v[index] + MARGIN_V, decision);
      decided &= decision;
      probe_compare(index, tap_v[index] - MARGIN_V, decision);
      decided &= !decision;
      spacing = tap_v[index + 1] - tap_v[index];
      if (spacing < least) least = spacing;
    end
    report("setup", decided && 2.0 * MARGIN_V < least, $sformatf(
      "tap 0 %.6f V, tap 62 %.6f V, least tap spacing %.3f mV, margin %.3f mV %0s the comparator at every tap",
      tap_v[0], tap_v[62], least * 1e3, MARGIN_V * 1e3, decided ? "decides" : "does not decide"));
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
    int   cycles, early, held_tap, expect_code;
    logic pass, quiet;
    real  level;
    level = tap_v[26];
    expect_code = nearest_code(level);
    vtest = level;
    por = 1'b1;
    reset_logic();
    early = clock_edges;
    pulse_trim();
    quiet = 1'b1;
    for (int i = 0; i < 20; i++) begin
      quiet &= !en_set && !clk_set && set == 6'd0 && clr == 6'd0 && !done;
      tick();
    end
    early = clock_edges - early;
    held_tap = tap;
    por = 1'b0;
    await_done(0, cycles);
    pass = quiet && early == 0 && held_tap == 32 && cycles > 0 && code == 5'(expect_code) && !range;
    report("trim_before_ready", pass, $sformatf(
      "%0d comparator clocks and drives %0s while READY low, tap %0d; code %0d range %0d done %0d %0d cycles after READY, expected code %0d",
      early, quiet ? "quiet" : "active", held_tap, code, range, done, cycles, expect_code));
  endtask

  // A request made during a core restart clears DONE at once and waits
  // for READY.
  task automatic trim_while_restarting();
    int   cycles, expect_code, early, waited;
    logic pass, cleared;
    real  level;
    level = tap_v[45];
    expect_code = nearest_code(level);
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
    pass = pass && cleared && early == 0 && cycles > 0 && code == 5'(expect_code) && !range;
    report("trim_while_restarting", pass, $sformatf(
      "DONE %0s %0d cycles after TRIM, %0d comparator clocks while READY low; code %0d range %0d done %0d %0d cycles after READY, expected code %0d",
      cleared ? "fell" : "still high", waited, early, code, range, done, cycles, expect_code));
    if (!pass) reset_logic();
  endtask

  // POR is pulsed while the trial after the given number of compares is
  // driven: 0 to 4 for bits 4 to 0, 5 for the edge compare.
  task automatic ready_drop(input string name, input int after, input real level);
    int   expect_code, cycles, restart, taken;
    logic expect_range, pass, low;
    expect_code = nearest_code(level);
    expected_range(level, expect_range);
    vtest = level;
    compares = 0;
    pulse_trim();
    await_search_start();
    await_compares(after);
    ticks(after == 0 ? 1 : 2);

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
    pass = low && cycles > 0 && taken == ((expect_code == 0 || expect_code == 31) ? 6 : 5)
           && compare_tap[restart] == 6'd31 && code == 5'(expect_code) && range == expect_range;
    report(name, pass, $sformatf(
      "DONE %0s during the drop, %0d compares before it, %0d after it from tap %0d; code %0d range %0d, expected code %0d range %0d",
      low ? "low" : "high", restart, taken, compare_tap[restart], code, range, expect_code, expect_range));
    if (!pass) reset_logic();
  endtask

  // LOAD is read only while the logic is idle, so a load strobe that ends
  // within a search is ignored, and one that outlasts it is taken once the
  // search has finished.
  task automatic load_during_search();
    int   expect_code, cycles, held_tap, found;
    logic pass;
    real  level;
    level = tap_v[18];
    expect_code = nearest_code(level);

    vtest = level;
    compares = 0;
    pulse_trim();
    await_compares(2);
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
    await_compares(2);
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

  task automatic reset_during_search();
    logic pass, at_reset, idle;
    int   later;
    vtest = tap_v[42];
    compares = 0;
    pulse_trim();
    await_compares(2);
    tick();
    rst_n = 1'b0;
    #1;
    at_reset = set == 6'd0 && clr == 6'd0 && !clk_set && !clk_clr && !en_set && !en_clr
               && code == 5'd16 && !done && !range && !valid;
    ticks(3);
    rst_n = 1'b1;
    later = clock_edges;
    idle = 1'b1;
    for (int i = 0; i < 40; i++) begin
      tick();
      idle &= set == 6'd0 && clr == 6'd0 && !clk_set && !en_set && !en_clr && code == 5'd16 && !done && !valid;
    end
    later = clock_edges - later;
    pass = at_reset && idle && later == 0;
    report("reset_during_search", pass, $sformatf(
      "outputs %0s at reset; logic %0s with %0d comparator clocks in the 40 cycles after it",
      at_reset ? "at their reset values" : "not reset", idle ? "idle" : "active", later));
  endtask

  // MAIN SEQUENCE
  initial begin
    #1;
    for (int index = 0; index < 64; index++) begin
      probe_index = 6'(index);
      #1 tap_v[index] = probe_vref;
    end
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

    ready_drop("ready_drop_bit4", 0, tap_v[42]);
    ready_drop("ready_drop_bit3", 1, tap_v[42]);
    ready_drop("ready_drop_bit2", 2, tap_v[42]);
    ready_drop("ready_drop_bit1", 3, tap_v[42]);
    ready_drop("ready_drop_bit0", 4, tap_v[42]);
    ready_drop("ready_drop_edge", 5, tap_v[0] + MARGIN_V);

    load_during_search();
    reset_during_search();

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
