line bench: VREF over 2.97 to 3.63 V at codes 0, 16 and 31
.include circuits/vref_top.sp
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

.control
set num_threads=1
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
set line_sweeps = ( )
let i = 0
while i < 3
  let t = 2 * codes[i]
  alter Vtap = $&t
  dc Vdd 2.97 3.63 0.01
  set line_sweeps = ( $line_sweeps $curplot )
  let i = i + 1
end
.include benches/measure/line.sp
.endc
.end
