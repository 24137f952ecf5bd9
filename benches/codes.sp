codes bench: VREF at each of the 32 codes
.include circuits/vref_top.sp
.include circuits/vref_core.sp
.include circuits/vref_startup.sp
.include circuits/vref_ladder.sp
.include circuits/vref_level_shifter.sp
.include circuits/vref_comparator.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/nodeset.sp
.include benches/lib/shunt.sp

.include benches/lib/dc_newton.sp

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vtest vtest_source 0 {vref_target}
Vtap tap 0 32
Xcode vddl 0 set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5
+ ckset ckclr enset enclr tap bench_static_tap
Xcalhold vddl 0 calset calclr oset0 oset1 oset2 oset3 oset4 oset5 oset6
+ oclr0 oclr1 oclr2 oclr3 oclr4 oclr5 oclr6 bench_cal_hold

* SHEET RESISTANCES
* Printed so that a run with rsil and rhigh set apart records the values it
* used; the kit's corners move the two together.
.csparam rhigh_sheet = {rsh_rhigh}
.csparam rsil_sheet = {rsh_rsil}

.control
set num_threads=1
dc Vtap 0 62 2
echo "rhigh_sheet_ohm = $&rhigh_sheet"
echo "rsil_sheet_ohm = $&rsil_sheet"
.include benches/measure/codes.sp
.endc
.end
