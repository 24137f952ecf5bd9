// Flat-vector wrapper of vref_trim for ngspice d_cosim under Verilator.

module vref_trim_cosim (
  input  logic [10:0] in,   // {clk, cmp, ready, code_in[4:0], load, trim, rst_n}
  output logic [23:0] out   // {valid, range, done, code[4:0], en_clr, en_set, clk_clr, clk_set, clr[5:0], set[5:0]}
);

  vref_trim trim_logic (
    .clk     (in[10]),
    .rst_n   (in[0]),
    .trim    (in[1]),
    .load    (in[2]),
    .code_in (in[7:3]),
    .ready   (in[8]),
    .cmp     (in[9]),
    .set     (out[5:0]),
    .clr     (out[11:6]),
    .clk_set (out[12]),
    .clk_clr (out[13]),
    .en_set  (out[14]),
    .en_clr  (out[15]),
    .code    (out[20:16]),
    .done    (out[21]),
    .range   (out[22]),
    .valid   (out[23])
  );

endmodule
