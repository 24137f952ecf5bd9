// Flat-vector wrapper of vref_trim for ngspice d_cosim under Verilator.

// The outputs take two vectors because the d_cosim shim reads a port bit by
// a 32-bit shift, so a port wider than 32 bits comes out garbled. Verilator
// orders ports by width class and then as declared, so both vectors stay in
// the 17 to 32 bit class and out comes first.
module vref_trim_cosim (
  input  logic [10:0] in,       // {clk, cmp, ready, code_in[4:0], load, trim, rst_n}
  output logic [23:0] out,      // {valid, range, done, code[4:0], en_clr, en_set, clk_clr, clk_set, clr[5:0], set[5:0]}
  output logic [22:0] out_cal   // {offset[6:0], ofs_clr[6:0], ofs_set[6:0], cal_clr, cal_set}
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
    .valid   (out[23]),
    .cal_set (out_cal[0]),
    .cal_clr (out_cal[1]),
    .ofs_set (out_cal[8:2]),
    .ofs_clr (out_cal[15:9]),
    .offset  (out_cal[22:16])
  );

endmodule
