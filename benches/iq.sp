iq bench: supply current after start-up with the comparator clock stopped
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp

* The logic's buffers have a rail of their own, so only the reference's
* current is counted on VDD and VDDL.
Vdd vdd 0 PWL(0 0 10u {vdd})
Vddl vddl 0 PWL(0 0 12u 0 14u {vdd_logic})
Vdrivers vddl_drivers 0 PWL(0 0 12u 0 14u {vdd_logic})
* tester probe not driving
Vtest vtest_source 0 0
Vtap tap 0 32
Xcode vddl_drivers 0 set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5
+ ckset ckclr enset enclr tap bench_static_tap
Xcalhold vddl_drivers 0 calset calclr oset0 oset1 oset2 oset3 oset4 oset5 oset6
+ oclr0 oclr1 oclr2 oclr3 oclr4 oclr5 oclr6 bench_cal_hold

.include benches/lib/transient.sp
.include benches/lib/solver.sp
.control
set num_threads=1
save i(Vdd) i(Vddl)
tran 20n 100u 0 50n
meas tran i_vdd avg i(Vdd) from=80u to=100u
meas tran i_vddl avg i(Vddl) from=80u to=100u
let supply_ua = -(i_vdd + i_vddl) * 1e6
let vdd_ua = -i_vdd * 1e6
let vddl_ua = -i_vddl * 1e6
echo "vdd_ua = $&vdd_ua"
echo "vddl_ua = $&vddl_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
