// Trims one model part with the trim logic and lists its VREF over temperature and supply.

`timescale 1ns/1ps

module record_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim = 1'b0;
  logic       por = 1'b1;
  real        temp_c = 27.0;
  real        vdd = 3.3;
  real        vtest;
  logic [5:0] set, clr, tap;
  logic       clk_set, clk_clr, en_set, en_clr, cal_set, cal_clr;
  logic [6:0] ofs_set, ofs_clr, offset;
  logic       ready, cmp;
  logic [4:0] code;
  logic       done, range, valid;
  real        vref;

  vref_trim dut (
    .clk, .rst_n, .trim, .load(1'b0), .code_in(5'd0), .ready, .cmp,
    .set, .clr, .clk_set, .clk_clr, .en_set, .en_clr, .cal_set, .cal_clr, .ofs_set, .ofs_clr,
    .code, .done, .range, .valid, .offset
  );

  vref_model model (
    .temp_c, .vdd, .vtest, .por, .set, .clr, .clk_set, .clk_clr, .en_set, .en_clr,
    .cal_set, .cal_clr, .ofs_set, .ofs_clr, .ready, .cmp, .tap, .vref
  );

  always #500 clk = ~clk;

  // TRIM AT 27 C AND 3.3 V, THEN THE SWEEP
  initial begin
    if (!$value$plusargs("vtest=%f", vtest)) $fatal(1, "record_tb: no +vtest=VOLTS");
    repeat (3) @(negedge clk);
    por = 1'b0;
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    trim = 1'b1;
    for (int cycle = 0; !done; cycle++) begin
      if (cycle > 200) $fatal(1, "record_tb: no DONE within 200 cycles");
      @(negedge clk);
    end
    repeat (4) @(negedge clk);
    if (!valid) $fatal(1, "record_tb: code not held after DONE");
    $display("code = %0d", code);
    $display("range = %0d", range);
    $display("offset = %0d", offset);
    $display("vref_trimmed = %.9f", vref);

    for (int supply = 0; supply < 3; supply++) begin
      for (int step = 0; step < 12; step++) begin
        vdd = (supply == 0) ? 2.97 : (supply == 1) ? 3.3 : 3.63;
        temp_c = -40.0 + 15.0 * step;
        #1;
        $display("vref%0d = %.9f", 12 * supply + step, vref);
      end
    end
    $finish;
  end

endmodule
