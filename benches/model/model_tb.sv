// Evaluates the reference model at the points of a list.

`timescale 1ns/1ps

module model_tb;

  real        temp_c = 27.0;
  real        vdd = 3.3;
  real        vtest = 0.0;
  logic       por = 1'b1;
  logic [5:0] set = 6'd0;
  logic [5:0] clr = 6'd0;
  logic       ready, cmp;
  logic [5:0] tap;
  real        vref;

  vref_model model (
    .temp_c, .vdd, .vtest, .por, .set, .clr,
    .clk_set(1'b0), .clk_clr(1'b0), .en_set(1'b0), .en_clr(1'b0),
    .cal_set(1'b0), .cal_clr(1'b0), .ofs_set(7'd0), .ofs_clr(7'd0),
    .ready, .cmp, .tap, .vref
  );

  // POINTS
  // One "tap temperature supply" a line; each is driven through the level
  // shifter inputs as the trim logic would drive it.
  initial begin
    string path;
    int file, index, code, count;
    real celsius, supply;
    count = 0;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "model_tb: no +points=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
    #1 por = 1'b0;
    while ($fscanf(file, "%d %f %f", code, celsius, supply) == 3) begin
      temp_c = celsius;
      vdd = supply;
      set = code[5:0];
      clr = ~code[5:0];
      #1;
      set = 6'd0;
      clr = 6'd0;
      #1;
      if (tap !== code[5:0]) $fatal(1, "model_tb: tap %0d held as %0d", code, tap);
      $display("model%0d = %.9f", count, vref);
      count++;
    end
    $fclose(file);
    $display("points = %0d", count);
    $finish;
  end

endmodule
