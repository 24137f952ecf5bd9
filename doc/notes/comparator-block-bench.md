# Comparator block bench biased the preamplifier six times too hard

The comparator's block bench (`benches/dev/comparator.sp`) stood in for the core with a 4/4 um PMOS diode at 3.5 uA on the mirror gate. The comparator's tail devices are copies of the core's 30/4.7 um mirror devices, so each carried about 22 uA instead of one branch current, 38 uA in all. The preamplifier outputs then sat near the rail: at tt two of the four 1 mV decisions came out wrong and the VREF input was kicked by 34 mV, while the whole-circuit search decided right with a kick under 0.1 mV.

Fix: the stand-in diode has the core's mirror size, so the preamplifier draws 6.7 uA as on the chip. The block bench now decides all four 1 mV and both 0.5 mV steps at tt, slow_cold and fast_hot, with a kick of 0.014 to 0.027 mV. The crossings run includes it again (`doc/crossings.md`).
