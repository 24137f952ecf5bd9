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

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vtest vtest_source 0 {vref_target}
Vtap tap 0 32
Xcode vddl 0 set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5
+ ckset ckclr enset enclr tap bench_static_tap

* SHEET RESISTANCES
* Printed so that a run with rsil and rhigh set apart records the values it
* used; the kit's corners move the two together.
.csparam rhigh_sheet = {rsh_rhigh}
.csparam rsil_sheet = {rsh_rsil}

.control
set num_threads=1
dc Vtap 0 62 2
let vcode = v(vref)

* STEPS
let step = (vcode[1,31] - vcode[0,30]) / vcode[0,30] * 100
let step_max = vecmax(step)
let step_min = vecmin(step)
let v0 = vcode[0]
let v16 = vcode[16]
let v31 = vcode[31]

* COVERAGE
* Lesser distance of the code span's ends from the chosen VREF, as a share
* of the chosen VREF; the trim_coverage definition when run at 27 C, 3.3 V.
let below = (vref_target - v0) / vref_target * 100
let above = (v31 - vref_target) / vref_target * 100
let cover = below
if above lt below
  let cover = above
end
echo "rhigh_sheet_ohm = $&rhigh_sheet"
echo "rsil_sheet_ohm = $&rsil_sheet"
echo "vref_code0 = $&v0"
echo "vref_code16 = $&v16"
echo "vref_code31 = $&v31"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "cover_margin_pct = $&cover"
.endc
.end
