noise bench: VREF noise from 10 Hz to 100 kHz at code 16, and in the comparator's band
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
noise v(vref) Vdd dec 20 10 100k
setplot noise2
let output_uv = onoise_total * 1e6
echo "output_uv = $&output_uv"

* NOISE IN THE SEARCH'S DECISIONS
* The comparator sees VREF through its preamplifier, whose output pole
* (104 kOhm and 0.8 pF, about 1.9 MHz) sets the band of the noise that each
* decision carries. A transient has no noise, so this stands beside the
* search's residual.
noise v(vref) Vdd dec 20 10 100meg
setplot noise3
let band_pole_hz = 1.9e6
.include benches/measure/band_noise.sp
.endc
.end
