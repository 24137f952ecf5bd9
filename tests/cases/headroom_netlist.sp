* Two blocks as the headroom bench reads them: the core with a dummy, the
* comparator with its six preamplifier devices and one latch device.
.subckt vref_core VDD VSS PG NG G4 LTOP LBOT
XM1 S1 PG VDD VDD sg13_hv_pmos w=30u l=4.7u
XM4 D4 G4 A VSS sg13_hv_nmos w=150u
+ l=1u
XDUMMY VSS VSS VSS VSS sg13_hv_nmos w=10u l=1.2u
XR1 A C VSS rsil w=1u l=200u
.ends vref_core

.subckt vref_comparator VDD VDDL VSS PG INP INN CLK EN OUT
XMT1 TAIL PG TS VDD sg13_hv_pmos w=30u l=4.7u
XMT2 TAIL PG TS VDD sg13_hv_pmos w=30u l=4.7u
XM1 DP INP TAIL TAIL sg13_hv_pmos w=120u l=1u
XM2 DN INN TAIL TAIL sg13_hv_pmos w=120u l=1u
XMC1 AP VSS DP DP sg13_hv_pmos w=6u l=2u
XMC2 AN VSS DN DN sg13_hv_pmos w=6u l=2u
XML1 LP AP LT LT sg13_hv_pmos w=16u l=2u
.ends vref_comparator
