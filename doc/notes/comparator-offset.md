# Latch offset dominated the comparator offset

With a full-strength latch tail, the latch pair ran at about 2.8 V of overdrive and its offset came to about 1.8 mV at the comparator input even after the preamplifier gain. With the cascode wells tied to VDD, the preamplifier drains also sat at 1.45 V and the input pair entered triode at a 0.85 V input.

Fix: a starved latch tail (1/6), larger regeneration devices, and each preamplifier cascode in a well tied to its own source. The total offset over 40 fixed-seed mismatch samples of the block bench has a 3-sigma of about 2.6 mV.
