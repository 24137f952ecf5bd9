# Loop gain margin of 6.5 dB with small M4/M5

With 40/3.5 devices, M4, M5 and M7 ran in moderate inversion (inversion coefficient about 1.3 at fast_hot), and the loop gain margin fell to 6.5 dB, close to the 6 dB limit.

Fix: M4 and M5 are 150/1, the M6/M7 units 120/1.2. The margin is 8.4 to 8.6 dB at tt, slow_cold and fast_hot in the block runs.
