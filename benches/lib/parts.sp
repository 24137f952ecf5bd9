* TESTER PAD
* The kit's bondpad subcircuit is empty, so the pad is its ESD pair with
* 2 pF of pad and probe capacitance behind the 1 kOhm source.
.subckt bench_pad SOURCE PAD VDD VSS
Rprobe SOURCE PAD 1k
Xcpad PAD VSS cap_cmim w=36.5u l=36.5u
Xesdup VDD PAD VSS diodevdd_2kv
Xesddown VDD PAD VSS diodevss_2kv
.ends bench_pad

* NEXT STAGE ON VREF
.subckt bench_load VREF VSS
Xcload VREF VSS cap_cmim w=25.8u l=25.8u
.ends bench_load

* LOGIC DRIVERS
* Output buffers of the trim logic, from the 1.2 V rail.
.subckt bench_drivers VDDL VSS
+ D0 D1 D2 D3 D4 D5 DC0 DC1 DC2 DC3 DC4 DC5 DCKSET DCKCLR DENSET DENCLR
+ SET0 SET1 SET2 SET3 SET4 SET5 CLR0 CLR1 CLR2 CLR3 CLR4 CLR5 CKSET CKCLR ENSET ENCLR
Xbset0 SET0 D0 VDDL VSS sg13g2_buf_1
Xbset1 SET1 D1 VDDL VSS sg13g2_buf_1
Xbset2 SET2 D2 VDDL VSS sg13g2_buf_1
Xbset3 SET3 D3 VDDL VSS sg13g2_buf_1
Xbset4 SET4 D4 VDDL VSS sg13g2_buf_1
Xbset5 SET5 D5 VDDL VSS sg13g2_buf_1
Xbclr0 CLR0 DC0 VDDL VSS sg13g2_buf_1
Xbclr1 CLR1 DC1 VDDL VSS sg13g2_buf_1
Xbclr2 CLR2 DC2 VDDL VSS sg13g2_buf_1
Xbclr3 CLR3 DC3 VDDL VSS sg13g2_buf_1
Xbclr4 CLR4 DC4 VDDL VSS sg13g2_buf_1
Xbclr5 CLR5 DC5 VDDL VSS sg13g2_buf_1
Xbckset CKSET DCKSET VDDL VSS sg13g2_buf_1
Xbckclr CKCLR DCKCLR VDDL VSS sg13g2_buf_1
Xbenset ENSET DENSET VDDL VSS sg13g2_buf_1
Xbenclr ENCLR DENCLR VDDL VSS sg13g2_buf_1
.ends bench_drivers

* CALIBRATION DRIVERS
* Output buffers of the trim logic for the calibration switch and the
* comparator's offset trim.
.subckt bench_cal_drivers VDDL VSS
+ DCALSET DCALCLR DO0 DO1 DO2 DO3 DO4 DO5 DO6 DOC0 DOC1 DOC2 DOC3 DOC4 DOC5 DOC6
+ CALSET CALCLR OSET0 OSET1 OSET2 OSET3 OSET4 OSET5 OSET6 OCLR0 OCLR1 OCLR2 OCLR3 OCLR4 OCLR5 OCLR6
Xbcalset CALSET DCALSET VDDL VSS sg13g2_buf_1
Xbcalclr CALCLR DCALCLR VDDL VSS sg13g2_buf_1
Xboset0 OSET0 DO0 VDDL VSS sg13g2_buf_1
Xboset1 OSET1 DO1 VDDL VSS sg13g2_buf_1
Xboset2 OSET2 DO2 VDDL VSS sg13g2_buf_1
Xboset3 OSET3 DO3 VDDL VSS sg13g2_buf_1
Xboset4 OSET4 DO4 VDDL VSS sg13g2_buf_1
Xboset5 OSET5 DO5 VDDL VSS sg13g2_buf_1
Xboset6 OSET6 DO6 VDDL VSS sg13g2_buf_1
Xboclr0 OCLR0 DOC0 VDDL VSS sg13g2_buf_1
Xboclr1 OCLR1 DOC1 VDDL VSS sg13g2_buf_1
Xboclr2 OCLR2 DOC2 VDDL VSS sg13g2_buf_1
Xboclr3 OCLR3 DOC3 VDDL VSS sg13g2_buf_1
Xboclr4 OCLR4 DOC4 VDDL VSS sg13g2_buf_1
Xboclr5 OCLR5 DOC5 VDDL VSS sg13g2_buf_1
Xboclr6 OCLR6 DOC6 VDDL VSS sg13g2_buf_1
.ends bench_cal_drivers

* CALIBRATION HELD
* As the logic holds them outside a calibration: the switch cleared and the
* offset trim driven at code 64, each level through 1 kOhm.
.subckt bench_cal_hold VDDL VSS
+ CALSET CALCLR OSET0 OSET1 OSET2 OSET3 OSET4 OSET5 OSET6 OCLR0 OCLR1 OCLR2 OCLR3 OCLR4 OCLR5 OCLR6
Vhigh high VSS {vdd_logic}
Rcalset VSS dcalset 1k
Rcalclr high dcalclr 1k
Ro0 VSS do0 1k
Ro1 VSS do1 1k
Ro2 VSS do2 1k
Ro3 VSS do3 1k
Ro4 VSS do4 1k
Ro5 VSS do5 1k
Ro6 high do6 1k
Roc0 high doc0 1k
Roc1 high doc1 1k
Roc2 high doc2 1k
Roc3 high doc3 1k
Roc4 high doc4 1k
Roc5 high doc5 1k
Roc6 VSS doc6 1k
Xdrivers VDDL VSS dcalset dcalclr do0 do1 do2 do3 do4 do5 do6 doc0 doc1 doc2 doc3 doc4 doc5 doc6
+ CALSET CALCLR OSET0 OSET1 OSET2 OSET3 OSET4 OSET5 OSET6 OCLR0 OCLR1 OCLR2 OCLR3 OCLR4 OCLR5 OCLR6 bench_cal_drivers
.ends bench_cal_hold

* STATIC TAP
* Logic levels for the tap index (2 x code + half) given in volts on TAP,
* held as the logic holds them after a load: every set or clear input
* driven, comparator clock and enable cleared. A DC sweep of TAP walks the
* codes with each point starting from the last. The levels feed the
* buffers through 1 kOhm.
.subckt bench_static_tap VDDL VSS
+ SET0 SET1 SET2 SET3 SET4 SET5 CLR0 CLR1 CLR2 CLR3 CLR4 CLR5 CKSET CKCLR ENSET ENCLR TAP
Bb0 b0 VSS V={vdd_logic}*(floor(v(TAP)/1+0.25)-2*floor(v(TAP)/2+0.125))
Bb1 b1 VSS V={vdd_logic}*(floor(v(TAP)/2+0.125)-2*floor(v(TAP)/4+0.0625))
Bb2 b2 VSS V={vdd_logic}*(floor(v(TAP)/4+0.0625)-2*floor(v(TAP)/8+0.03125))
Bb3 b3 VSS V={vdd_logic}*(floor(v(TAP)/8+0.03125)-2*floor(v(TAP)/16+0.015625))
Bb4 b4 VSS V={vdd_logic}*(floor(v(TAP)/16+0.015625)-2*floor(v(TAP)/32+0.0078125))
Bb5 b5 VSS V={vdd_logic}*(floor(v(TAP)/32+0.0078125)-2*floor(v(TAP)/64+0.00390625))
Bn0 n0 VSS V={vdd_logic}-v(b0)
Bn1 n1 VSS V={vdd_logic}-v(b1)
Bn2 n2 VSS V={vdd_logic}-v(b2)
Bn3 n3 VSS V={vdd_logic}-v(b3)
Bn4 n4 VSS V={vdd_logic}-v(b4)
Bn5 n5 VSS V={vdd_logic}-v(b5)
Vhigh high VSS {vdd_logic}
R0 b0 d0 1k
R1 b1 d1 1k
R2 b2 d2 1k
R3 b3 d3 1k
R4 b4 d4 1k
R5 b5 d5 1k
Rn0 n0 dc0 1k
Rn1 n1 dc1 1k
Rn2 n2 dc2 1k
Rn3 n3 dc3 1k
Rn4 n4 dc4 1k
Rn5 n5 dc5 1k
Rckset VSS dckset 1k
Rckclr high dckclr 1k
Renset VSS denset 1k
Renclr high denclr 1k
Xdrivers VDDL VSS d0 d1 d2 d3 d4 d5 dc0 dc1 dc2 dc3 dc4 dc5 dckset dckclr denset denclr
+ SET0 SET1 SET2 SET3 SET4 SET5 CLR0 CLR1 CLR2 CLR3 CLR4 CLR5 CKSET CKCLR ENSET ENCLR bench_drivers
.ends bench_static_tap
