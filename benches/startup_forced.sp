startup_forced bench: core held at zero current at steady VDD, then released
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/nodeset.sp
.include benches/lib/shunt.sp

Vdd vdd 0 {vdd}

* ZERO-CURRENT CLAMPS
* Mirror gate held at VDD and NG at ground until 5 us, so the transient
* starts from the zero-current state with the supply already up. The
* operating point sees the clamps released (DC values).
Vhold hold 0 DC 0 PWL(0 {vdd} 5u {vdd} 5.1u 0)
Vholdb holdb 0 DC {vdd} PWL(0 0 5u 0 5.1u {vdd})
Xclampng xdut.ng hold 0 0 sg13_hv_nmos w=10u l=0.45u
Xclamppg xdut.pg holdb vdd vdd sg13_hv_pmos w=10u l=0.45u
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

* RELEASE
* Only VREF at 300 us is judged, so the step is capped at 1 us rather than
* 200 ns; the error control still resolves the start after the release.
tran 50n 300u 0 1u
set final_error_name = error_pct
.include benches/measure/startup_final.sp
.endc
.end
