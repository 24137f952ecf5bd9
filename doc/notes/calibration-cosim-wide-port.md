# The co-simulated logic drove garbled offset-trim codes

With the offset calibration the trim logic has 47 outputs. The first wrapper for d_cosim carried them in one 47-bit output vector, as it had carried the 24 outputs before. In a digital ngspice run of the library that vlnggen built, the lower 26 bits were right and every bit above them was wrong: after reset the OFS drive read 32 and the calibrated code 0, where both should be 64. ngspice's Verilator shim tests each port bit with a 32-bit shift (`1 << i`), so a port wider than 32 bits, which Verilator keeps in a 64-bit word, loses its upper part.

Fix: the wrapper keeps the 24-bit `out` as it was and carries the new outputs in a second vector, `out_cal` (23 bits). Verilator orders the ports of its model by width class and then as declared, so both vectors stay in the 17 to 32 bit class and reach d_cosim as `out`, then `out_cal`. The same digital run then read every bit as the logic bench expects.

| netlist position (output list) | bits |
|---|---|
| 1 to 24 | out[23] down to out[0]: valid, range, done, code[4:0], en_clr, en_set, clk_clr, clk_set, clr[5:0], set[5:0] |
| 25 to 47 | out_cal[22] down to out_cal[0]: offset[6:0], ofs_clr[6:0], ofs_set[6:0], cal_clr, cal_set |

A netlist that lists only the first 24 outputs still runs, with a warning about mismatched output counts.
