* Two blocks as the headroom bench reads them: the core with a dummy, the
* comparator with its preamplifier devices, a calibration switch, a trim
* switch and one latch device.
.subckt vref_core VDD VSS PG NG G4 LTOP LBOT
XM1 S1 PG VDD VDD sg13_hv_pmos w=30u l=4.7u
XM4 D4 G4 A VSS sg13_hv_nmos w=150u
+ l=1u
XDUMMY VSS VSS VSS VSS sg13_hv_nmos w=10u l=1.2u
XR1 A C VSS rsil w=1u l=200u
.ends vref_core

.subckt vref_comparator VDD VDDL VSS PG INP INN CLK EN CAL CALB
+ OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFSB0 OFSB1 OFSB2 OFSB3 OFSB4 OFSB5 OFSB6 OUT
XMT1 TAIL PG TS VDD sg13_hv_pmos w=30u l=4.7u
XMCS GP CALB INP VSS sg13_hv_nmos w=2u l=0.45u
XM1 DP GP SP SP sg13_hv_pmos w=120u l=1u
XM2 DN INN SN SN sg13_hv_pmos w=120u l=1u
XRS1 TAIL SP VSS rhigh w=2u l=4.6u b=0
XMOF SP PG TS VDD sg13_hv_pmos w=0.6u l=12u
XMO0 XO0 PG TS VDD sg13_hv_pmos w=0.6u l=12u
XMO1 XO1 PG TS VDD sg13_hv_pmos w=1.2u l=12u ng=2
XMO2 XO2 PG TS VDD sg13_hv_pmos w=2.4u l=12u ng=4
XMO3 XO3 PG TS VDD sg13_hv_pmos w=4.8u l=12u ng=8
XMO4 XO4 PG TS VDD sg13_hv_pmos w=9.6u l=12u ng=16
XMO5 XO5 PG TS VDD sg13_hv_pmos w=19.2u l=12u ng=32
XMO6 XO6 PG TS VDD sg13_hv_pmos w=38.4u
+ l=12u ng=64
XMP6 SP OFS6 XO6 VDD sg13_hv_pmos w=0.5u l=0.45u
XMC1 AP VSS DP DP sg13_hv_pmos w=6u l=2u
XMC2 AN VSS DN DN sg13_hv_pmos w=6u l=2u
XML1 LP AP LT LT sg13_hv_pmos w=16u l=2u
.ends vref_comparator
