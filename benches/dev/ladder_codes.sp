ladder tap voltages and VREF settling
.options method=gear reltol=1e-4

* SUPPLY AND STRING CURRENT
VDD VDD 0 {vdd}
IBIAS VDD LTOP 3u
VM8 LBOT DIODE 0
XM8 DIODE DIODE 0 0 sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ stand-in for M8, weak inversion at 3 uA
.nodeset v(LBOT)=0.6 v(LTOP)=1.3

* SELECT DRIVE
* Each line is a static level from the tap index on CODE, swept by .dc and held at 0 in the transient,
* plus a PWL part with the transient's edges. The transient steps through codes 0, 31, 0, 15 and 16.
VCODE CODE 0 0
BS0 XS0 0 V = {vdd}*(floor(V(CODE)/1 + 1e-3) - 2*floor(V(CODE)/2 + 1e-3))
BSB0 XSB0 0 V = {vdd} - V(XS0)
VS0 S0 XS0 0
VSB0 SB0 XSB0 0
BS1 XS1 0 V = {vdd}*(floor(V(CODE)/2 + 1e-3) - 2*floor(V(CODE)/4 + 1e-3))
BSB1 XSB1 0 V = {vdd} - V(XS1)
VS1 S1 XS1 dc 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0 11u 0 11.002u {vdd} 16u {vdd} 16.002u 0)
VSB1 SB1 XSB1 dc 0 pwl(0 0 1u 0 1.002u {-vdd} 6u {-vdd} 6.002u 0 11u 0 11.002u {-vdd} 16u {-vdd} 16.002u 0)
BS2 XS2 0 V = {vdd}*(floor(V(CODE)/4 + 1e-3) - 2*floor(V(CODE)/8 + 1e-3))
BSB2 XSB2 0 V = {vdd} - V(XS2)
VS2 S2 XS2 dc 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0 11u 0 11.002u {vdd} 16u {vdd} 16.002u 0)
VSB2 SB2 XSB2 dc 0 pwl(0 0 1u 0 1.002u {-vdd} 6u {-vdd} 6.002u 0 11u 0 11.002u {-vdd} 16u {-vdd} 16.002u 0)
BS3 XS3 0 V = {vdd}*(floor(V(CODE)/8 + 1e-3) - 2*floor(V(CODE)/16 + 1e-3))
BSB3 XSB3 0 V = {vdd} - V(XS3)
VS3 S3 XS3 dc 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0 11u 0 11.002u {vdd} 16u {vdd} 16.002u 0)
VSB3 SB3 XSB3 dc 0 pwl(0 0 1u 0 1.002u {-vdd} 6u {-vdd} 6.002u 0 11u 0 11.002u {-vdd} 16u {-vdd} 16.002u 0)
BS4 XS4 0 V = {vdd}*(floor(V(CODE)/16 + 1e-3) - 2*floor(V(CODE)/32 + 1e-3))
BSB4 XSB4 0 V = {vdd} - V(XS4)
VS4 S4 XS4 dc 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0 11u 0 11.002u {vdd} 16u {vdd} 16.002u 0)
VSB4 SB4 XSB4 dc 0 pwl(0 0 1u 0 1.002u {-vdd} 6u {-vdd} 6.002u 0 11u 0 11.002u {-vdd} 16u {-vdd} 16.002u 0)
BS5 XS5 0 V = {vdd}*(floor(V(CODE)/32 + 1e-3) - 2*floor(V(CODE)/64 + 1e-3))
BSB5 XSB5 0 V = {vdd} - V(XS5)
VS5 S5 XS5 dc 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0 16u 0 16.002u {vdd})
VSB5 SB5 XSB5 dc 0 pwl(0 0 1u 0 1.002u {-vdd} 6u {-vdd} 6.002u 0 16u 0 16.002u {-vdd})
RS0 S0 SEL0 10k
RSB0 SB0 SELB0 10k
RS1 S1 SEL1 10k
RSB1 SB1 SELB1 10k
RS2 S2 SEL2 10k
RSB2 SB2 SELB2 10k
RS3 S3 SEL3 10k
RSB3 SB3 SELB3 10k
RS4 S4 SEL4 10k
RSB4 SB4 SELB4 10k
RS5 S5 SEL5 10k
RSB5 SB5 SELB5 10k

* LADDER AND LOAD
XLADDER LTOP LBOT VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 0 vref_ladder
XCLOAD VREF 0 cap_cmim w=25.8u l=25.8u $ next stage, 1 pF

.control
set num_threads=1
save v(vref) i(vm8)

* TAP VOLTAGES
* The second pass at 3.03 uA gives the source resistance of each tap.
* Tighten the tolerances for the DC runs because the default reltol is about 2% of a 5 mV step.
option reltol=1e-6 vntol=1e-8
dc vcode 0 63 1 ibias 3u 3.03u 0.03u
let vtap = v(vref)
let code = vector(32)
let k = 0
while k < 32
  let code[k] = vtap[2*k]
  let whole = vtap[2*k]
  let half = vtap[2*k+1]
  echo "vref_code$&k = $&whole"
  echo "vref_half$&k = $&half"
  let k = k + 1
end

* STEPS
let step = vector(31)
let k = 0
while k < 31
  let step[k] = 100*(code[k+1]-code[k])/code[k]
  let k = k + 1
end
let step_max_pct = maximum(step)
let step_min_pct = minimum(step)
let step_mean_mv = 1000*(code[31]-code[0])/31
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_mean_mv = $&step_mean_mv"

* LEAKAGE AT THE TOP TAP
* Every tree junction leaks alike, so 17 of the 252 sit on the selected path into VREF and the rest load the string.
let string_current = i(vm8)
let rthev_kohm = (vtap[126] - vtap[62])/30n/1000
let leak_pa = 1e12*(3u - string_current[62])
let leak_vref_uv = leak_pa*1e-12*17/252*rthev_kohm*1e9
let leak_string_uv = leak_pa*1e-12*rthev_kohm*1e9
echo "rthev_kohm = $&rthev_kohm"
echo "leak_pa = $&leak_pa"
echo "leak_vref_uv = $&leak_vref_uv"
echo "leak_string_uv = $&leak_string_uv"
option reltol=1e-4 vntol=1e-6

* SETTLING AFTER A CODE CHANGE
tran 20n 21.1u
let settle = vector(4)
let start = 1u
let n = 0
while n < 4
  let stop = start + 5u
  meas tran vfinal find v(vref) at=$&stop
  let err = abs(v(vref)/vfinal - 1)
  meas tran tlast when err=5e-4 fall=last from=$&start to=$&stop
  let settle[n] = 1e6*(tlast - start)
  let start = stop
  let n = n + 1
end
let up = settle[0]
let down = settle[1]
let midscale = settle[3]
let settle_us = maximum(settle)
echo "settle_up_us = $&up"
echo "settle_down_us = $&down"
echo "settle_midscale_us = $&midscale"
echo "settle_us = $&settle_us"
.endc
.end
