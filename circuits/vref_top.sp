.subckt vref_top VDD VDDL VSS VREF VTEST
+ SET0 SET1 SET2 SET3 SET4 SET5 CLR0 CLR1 CLR2 CLR3 CLR4 CLR5
+ CKSET CKCLR ENSET ENCLR CALSET CALCLR
+ OSET0 OSET1 OSET2 OSET3 OSET4 OSET5 OSET6 OCLR0 OCLR1 OCLR2 OCLR3 OCLR4 OCLR5 OCLR6 CMP READY

* CORE AND START-UP
* The M4 gate port joins NG here, and the loop bench opens it with a probe.
Xcore VDD VSS PG NG NG LTOP LBOT vref_core
Xstartup VDD VDDL VSS PG NG POR READY vref_startup

* LADDER AND TAP TREE
Xladder LTOP LBOT VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 VSS vref_ladder

* TAP LEVEL SHIFTERS
* Power-up tap 32 (code 16) is preset by POR. Shifter 5 presets high, so its
* set and clear inputs and its outputs are swapped at the instance.
Xshift0 VDD VDDL VSS SET0 CLR0 POR SEL0 SELB0 vref_level_shifter
Xshift1 VDD VDDL VSS SET1 CLR1 POR SEL1 SELB1 vref_level_shifter
Xshift2 VDD VDDL VSS SET2 CLR2 POR SEL2 SELB2 vref_level_shifter
Xshift3 VDD VDDL VSS SET3 CLR3 POR SEL3 SELB3 vref_level_shifter
Xshift4 VDD VDDL VSS SET4 CLR4 POR SEL4 SELB4 vref_level_shifter
Xshift5 VDD VDDL VSS CLR5 SET5 POR SELB5 SEL5 vref_level_shifter

* COMPARATOR CLOCK AND ENABLE
Xshiftclk VDD VDDL VSS CKSET CKCLR POR CLK CLKB vref_level_shifter
Xshiften VDD VDDL VSS ENSET ENCLR POR EN ENB vref_level_shifter

* CALIBRATION AND OFFSET TRIM LEVEL SHIFTERS
* POR presets offset code 64, so shifter 6 presets high and its set and
* clear inputs and its outputs are swapped at the instance.
Xshiftcal VDD VDDL VSS CALSET CALCLR POR CAL CALB vref_level_shifter
Xshiftofs0 VDD VDDL VSS OSET0 OCLR0 POR OFS0 OFSB0 vref_level_shifter
Xshiftofs1 VDD VDDL VSS OSET1 OCLR1 POR OFS1 OFSB1 vref_level_shifter
Xshiftofs2 VDD VDDL VSS OSET2 OCLR2 POR OFS2 OFSB2 vref_level_shifter
Xshiftofs3 VDD VDDL VSS OSET3 OCLR3 POR OFS3 OFSB3 vref_level_shifter
Xshiftofs4 VDD VDDL VSS OSET4 OCLR4 POR OFS4 OFSB4 vref_level_shifter
Xshiftofs5 VDD VDDL VSS OSET5 OCLR5 POR OFS5 OFSB5 vref_level_shifter
Xshiftofs6 VDD VDDL VSS OCLR6 OSET6 POR OFSB6 OFS6 vref_level_shifter

* COMPARATOR
Xcomparator VDD VDDL VSS PG VTEST VREF CLK EN CAL CALB
+ OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 OFS6 OFSB0 OFSB1 OFSB2 OFSB3 OFSB4 OFSB5 OFSB6 CMP vref_comparator

* WIRE LOADS
Cw_clk CLK VSS 10f       $ wire load
Cw_en EN VSS 10f         $ wire load
Cw_por POR VSS 20f       $ wire load
Cw_pg PG VSS 15f         $ wire load
Cw_cal CAL VSS 10f       $ wire load
Cw_calb CALB VSS 10f     $ wire load
.ends vref_top
