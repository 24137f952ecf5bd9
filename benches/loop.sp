loop bench: loop gain of the self-biased core at the M4 gate
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/nodeset.sp

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vtest vtest_source 0 {vref_target}
Vtap tap 0 32
Xcode vddl 0 set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5
+ ckset ckclr enset enclr tap bench_static_tap

* CURRENT INJECTION AT NG
* With the probe Vloop between NG and the M4 gate, voltage injection gives
* V(NG) and current injection gives I(Vloop); their difference is T/(1+T)
* for the loaded loop (double injection).
Iinj 0 xdut.ng DC 0 AC 0

.control
set num_threads=1
alter @v.xdut.xcore.vloop[acmag] = 1
ac dec 20 1 1g
alter @v.xdut.xcore.vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
let ratio = ac1.v(xdut.ng) - ac2.v.xdut.xcore.vloop#branch
let loop_gain = ratio / (1 - ratio)
let gain_peak = vecmax(abs(loop_gain))
let gain_margin = -20 * log10(gain_peak)
let gain_dc = real(loop_gain[0])
echo "loop_gain_dc = $&gain_dc"
echo "gain_margin_db = $&gain_margin"
.endc
.end
