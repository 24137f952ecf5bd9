# Comparator kicked VREF by up to 10 mV

The first comparator had no capacitance on the preamplifier outputs. Each rising clock lifted those outputs by about 1 V through the latch pair, pushed the preamplifier cascodes out of saturation, and the input pair's drain kicked VREF by 3 to 10 mV. One decision in the block bench came out wrong.

Fix: 0.8 pF of MIM capacitance on each preamplifier output keeps the step below 0.2 V. The kick is under 0.1 mV at every corner in the block bench, and 0.035 mV in the whole-circuit `search` run at tt.
