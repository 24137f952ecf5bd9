# Mirror cascodes lost saturation at fast_hot

The first mirror biased its PMOS cascodes from a long PMOS diode. The diode ran in strong inversion while the mirror ran near weak inversion, and the cascodes carried body effect, so the bias did not track over corners. M1C lost saturation at fast_hot (VDS - VDSsat of -0.05 V) while M1 was short of margin at slow_cold.

Fix: each cascode sits in its own well, and the gate comes from a self-cascode bias branch (XMPB and XMPBC) fed by a copy of the core current. The smallest VDS - VDSsat margin is now 121 mV at slow_cold and 2.97 V.
