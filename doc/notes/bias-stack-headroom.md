# M9 short of headroom with ss transistors and bcs resistors

The crossings run gave the core's M9, the PMOS that feeds the cascode bias stack, only 79 mV of VDS - VDSsat with ss transistors at -40 C, bcs resistors and 2.97 V, against the plan's 100 mV. The stack MB3, MB2, MB1 sat at 2.74 V (NC). MB2 and MB3 have their bodies on VSS, and MB3's source sits 1.65 V above it, so body effect gave MB3 a VGS of 1.10 V. The low resistors raise the core current by about 15% at that crossing, which adds to every VGS of the stack.

Fix: MB3 of 60/2 um instead of 20/2 um, drawn as three fingers. Its VGS falls by about 60 mV, which also brings the M4 drain closer to NG, the point the cascode aims for. Headroom bench (schematic, 2.97 V):

| MB3 | ss, -40 C, bcs | slow_cold | fast_hot | tt |
|---|---|---|---|---|
| 20/2 um | 78.6 mV (M9) | 121.1 mV (MPB) | 126.2 mV | 153.7 mV |
| 40/2 um | 101.8 mV (M9) | 121.1 mV | 126.2 mV | 153.6 mV |
| 60/2 um | 113.4 mV (M9) | 121.0 mV | 126.2 mV | 153.6 mV |

Line regulation with MB3 of 60 um stays at 0.006 to 0.009% and the loop gain margin at 8.4 to 8.6 dB at the three corners (schematic).
