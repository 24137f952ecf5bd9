startup_slow bench: 10 ms supply ramp with the 1.2 V rail off
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/nodeset.sp
.include benches/lib/shunt.sp

Vdd vdd 0 DC {vdd} PWL(0 0 10m {vdd})
* VDDL is off in the transient; the operating point for the reference sees
* it up, so the logic levels hold tap 32 in every level shifter.
Vddl vddl 0 DC {vdd_logic} PWL(0 0 1 0)
* tester probe not driving
Vtest vtest_source 0 0
Vtap tap 0 32
Xcode vddl 0 set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5
+ ckset ckclr enset enclr tap bench_static_tap
Xcalhold vddl 0 calset calclr oset0 oset1 oset2 oset3 oset4 oset5 oset6
+ oclr0 oclr1 oclr2 oclr3 oclr4 oclr5 oclr6 bench_cal_hold

.include benches/lib/transient.sp
.include benches/lib/solver.sp
.control
set num_threads=1
save v(vref)

* CONDUCTING REFERENCE
* The operating point, started from the conducting state, is the code-16
* value. A run that ends elsewhere has stayed in the zero-current state.
op

* RAMP
* The core starts over about 3 ms of the ramp and nothing moves faster, so
* the step is capped at 5 us. At 10 us the run stopped with "timestep too
* small" at the pad's ESD diode at slow_cold; 5 us keeps VREF within 2 mV
* of a 1 us run throughout and equal at the end.
tran 5u 11m 0 5u
set final_error_name = error_pct
.include benches/measure/startup_final.sp
.endc
.end
