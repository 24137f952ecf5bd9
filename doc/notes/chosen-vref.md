# Chosen VREF is 0.890 V, not 1 V

The plan expected VREF near 1 V with Rbase/R1 of about 3.7. In the first core the weak-inversion Delta-VGS of M6/M7 came out larger than the hand estimate (slope factor n of about 1.37), so the same temperature balance needs Rbase/R1 of only 2.29. With M8 in weak inversion, code 16 is flattest at 0.89 to 0.91 V. Pushing M8 into moderate inversion to raise VGS(M8) made VREF strongly PTAT, because the CTAT slope of a diode-connected MOS falls as its inversion level rises.

Fix: the chosen VREF is 0.890 V, close to code 16 at tt (0.8918 V in the `codes` run at tt). It is given once, in `benches/lib/target.sp`, and every bench trims to it.
