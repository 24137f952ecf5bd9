psrr bench: supply rejection of VREF at code 16
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/shunt.sp
.include benches/lib/dut.sp
.include benches/lib/nodeset.sp

Vdd vdd 0 DC {vdd} AC 1
Vddl vddl 0 {vdd_logic}
Vtest vtest_source 0 {vref_target}
Vtap tap 0 32
Xcode vddl 0 set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5
+ ckset ckclr enset enclr tap bench_static_tap
Xcalhold vddl 0 calset calclr oset0 oset1 oset2 oset3 oset4 oset5 oset6
+ oclr0 oclr1 oclr2 oclr3 oclr4 oclr5 oclr6 bench_cal_hold

.control
set num_threads=1
ac dec 10 10 1meg
meas ac gain_1khz find vdb(vref) at=1k
let psrr_1khz = -gain_1khz
echo "psrr_1khz_db = $&psrr_1khz"
.endc
.end
