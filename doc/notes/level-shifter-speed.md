# Level shifter flipped slowly at low VDDL

With latch PMOS of l = 1u, a 0.9 V input took 54 ns to flip the latch, against a 50 ns budget.

Fix: latch PMOS of l = 2u. The latch flips in about 3 ns at 1.08 V and still flips at 0.9 V on VDDL at slow_cold.
