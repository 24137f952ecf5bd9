loop bench: loop gain of the self-biased core, opened at the M4 gate
.include circuits/vref_core.sp
.include circuits/vref_startup.sp
.include circuits/vref_ladder.sp
.include circuits/vref_comparator.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/shunt.sp

* CORE WITH THE LOOP PROBE
* The core's NG and M4-gate ports are joined in vref_top; here the probe
* Vloop joins them, so the loop opens without moving the operating point.
Xcore vdd 0 pg ng g4 ltop lbot vref_core
Vloop ng g4 DC 0 AC 0
Xstartup vdd vddl 0 pg ng por ready vref_startup
Xladder ltop lbot vref sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 0 vref_ladder
Xcomparator vdd vddl 0 pg vtest vref clk en 0 vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 cmp vref_comparator
Xpad vtest_source vtest vdd 0 bench_pad
Xload vref 0 bench_load

* SUPPLIES AND HELD INPUTS
* Tap 32 (code 16) as the level shifters hold it, comparator idle with
* the calibration switch open and the offset trim at code 64.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vtest vtest_source 0 {vref_target}
Vsel sel5 0 {vdd}
Vselb selb5 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vselb0 selb0 0 {vdd}
Vselb1 selb1 0 {vdd}
Vselb2 selb2 0 {vdd}
Vselb3 selb3 0 {vdd}
Vselb4 selb4 0 {vdd}
Vclk clk 0 0
Ven en 0 0

.nodeset v(pg)={vdd-0.8} v(ng)=1.1 v(g4)=1.1 v(ltop)=0.95 v(lbot)=0.5
.options itl1=300 itl2=200

* CURRENT INJECTION AT NG
* Voltage injection through Vloop gives V(NG) and current injection gives
* I(Vloop); their difference is T/(1+T) for the loaded loop (double
* injection).
Iinj 0 ng DC 0 AC 0

.control
set num_threads=1
alter @vloop[acmag] = 1
ac dec 20 1 1g
alter @vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
.include benches/measure/loop.sp
.endc
.end
