// Reset test of vref_trim: every output known while and after rst_n is low.

`timescale 1ns/1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic       ready = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] set, clr;
  logic       clk_set, clk_clr, en_set, en_clr, cal_set, cal_clr;
  logic [6:0] ofs_set, ofs_clr, offset;
  logic [4:0] code;
  logic       done, range, valid;

  vref_trim dut (.*);

  always #500 clk = ~clk;

  wire [46:0] outputs = {set, clr, clk_set, clk_clr, en_set, en_clr, cal_set, cal_clr, ofs_set, ofs_clr,
                         code, done, range, valid, offset};

  int unknown = 0;
  int checks = 0;

  task automatic check_outputs();
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    end
    checks++;
  endtask

  // Registers start unknown. The reset falls from unknown at time 0, before
  // the first clock edge, and is held for three cycles with the core running.
  initial begin
    rst_n = 1'b0;
    #1 check_outputs();
    ready = 1'b1;
    repeat (3) begin
      @(negedge clk);
      check_outputs();
    end

    rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk);
      check_outputs();
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
