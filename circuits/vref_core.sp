.subckt vref_core VDD VSS PG NG G4 LTOP LBOT

* PMOS MIRROR
XM1 S1 PG VDD VDD sg13_hv_pmos w=30u l=4.7u as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 141 um2 for match, VSG near 1 V at slow_cold
XM2 S2 PG VDD VDD sg13_hv_pmos w=30u l=4.7u as=10.2p ad=10.2p ps=60.68u pd=60.68u $ same as M1
XM3 S3 PG VDD VDD sg13_hv_pmos w=30u l=4.7u as=10.2p ad=10.2p ps=60.68u pd=60.68u $ same as M1
XM1C PG PCB S1 S1 sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for a low VDSsat, own well so VT tracks M1
XM2C NG PCB S2 S2 sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for a low VDSsat, own well so VT tracks M1
XM3C LTOP PCB S3 S3 sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for a low VDSsat, own well so VT tracks M1

* BRANCH 1
XM4C PG NC D4 VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ cascode, keeps M4 drain at NG over the supply
XM4 D4 G4 A VSS sg13_hv_nmos w=150u l=1u as=51p ad=51p ps=300.7u pd=300.7u $ inversion coefficient under 0.1 at fast_hot, 150 um2 for offset

* R1
XR1S1 A R1 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S2 R1 R2 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S3 R2 R3 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S4 R3 R4 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S5 R4 R5 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S6 R5 R6 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S7 R6 R7 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S8 R7 R8 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S9 R8 R9 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S10 R9 R10 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S11 R10 R11 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S12 R11 R12 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S13 R12 R13 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1S14 R13 R14 VSS rsil w=1u l=200u $ R1 rsil unit, 60% rsil share as in the R2 base
XR1H1 R14 R15 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H2 R15 R16 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H3 R16 R17 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H4 R17 R18 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H5 R18 R19 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H6 R19 R20 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H7 R20 R21 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H8 R21 R22 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H9 R22 R23 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H10 R23 R24 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H11 R24 R25 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H12 R25 R26 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H13 R26 R27 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H14 R27 R28 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H15 R28 R29 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H16 R29 R30 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H17 R30 R31 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H18 R31 R32 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H19 R32 R33 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H20 R33 R34 VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half
XR1H21 R34 C VSS rhigh w=2u l=0.75u $ R1 rhigh unit, same as a trim segment half

* M6 ARRAY
XM6U1 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U2 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U3 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U4 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U5 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U6 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U7 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U8 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U9 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U10 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U11 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U12 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U13 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U14 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U15 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U16 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U17 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U18 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U19 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U20 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U21 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U22 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U23 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each
XM6U24 C C VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one of K = 24 units, 144 um2 each

* BRANCH 2
XM5 NG NG B VSS sg13_hv_nmos w=150u l=1u as=51p ad=51p ps=300.7u pd=300.7u $ same as M4
XM7 B B VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ one unit, centre of the 5 x 5 array

* OUTPUT BRANCH
XM8 LBOT LBOT VSS VSS sg13_hv_nmos w=120u l=1.2u as=40.8p ad=40.8p ps=240.7u pd=240.7u $ weak inversion for a steep CTAT slope, 144 um2

* CASCODE BIAS
XM9 NC PG VDD VDD sg13_hv_pmos w=15u l=4.7u as=5.1p ad=5.1p ps=30.68u pd=30.68u $ half of M1, feeds the cascode bias stack
XMB3 NC NC X2 VSS sg13_hv_nmos w=60u l=2u as=20.4p ad=20.4p ps=120.68u pd=120.68u $ sets the M4C gate, M4 drain near NG; wide, because its body effect left M9 short of headroom at ss with bcs resistors
XMB2 X2 X2 X1 VSS sg13_hv_nmos w=20u l=3.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ stacks a VGS like M5
XMB1 X1 X1 VSS VSS sg13_hv_nmos w=20u l=3.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ stacks a VGS like M7
XMNB PCB X1 VSS VSS sg13_hv_nmos w=20u l=3.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copies MB1 into the PMOS cascode bias
XMPB Q PCB VDD VDD sg13_hv_pmos w=5u l=4.7u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ its VDS sets the VDS of M1 to M3
XMPBC PCB PCB Q Q sg13_hv_pmos w=80u l=1u as=27.2p ad=27.2p ps=160.7u pd=160.7u $ wide, so its VSG stays below that of M1C

.ends vref_core
