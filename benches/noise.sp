noise bench: VREF noise from 10 Hz to 100 kHz at code 16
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

.control
set num_threads=1
noise v(vref) Vdd dec 20 10 100k
setplot noise2
let output_uv = onoise_total * 1e6
echo "output_uv = $&output_uv"
.endc
.end
