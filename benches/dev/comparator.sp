comparator decisions, kick on VREF and supply current

.param vcm=1.0

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vpad vpad 0 {vdd}
Vload vddload 0 {vdd_logic}

* CORE STAND-IN FOR THE MIRROR GATE
* A diode of the core's mirror size, so each tail device copies one branch
* current as it does on the chip.
Xpg pg pg vpad vpad sg13_hv_pmos w=30u l=4.7u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
Ipg pg 0 3.5u

* TESTER VOLTAGE THROUGH THE PAD
Vtest vtest 0 pwl(0 {vcm}
+ 2.1u {vcm} 2.11u {vcm+1m}
+ 4.1u {vcm+1m} 4.11u {vcm-1m}
+ 6.1u {vcm-1m} 6.11u {vcm+1m}
+ 8.1u {vcm+1m} 8.11u {vcm-1m}
+ 10.1u {vcm-1m} 10.11u {vcm+0.5m}
+ 12.1u {vcm+0.5m} 12.11u {vcm-0.5m})
Rtest vtest pad 1k
Xcpad pad 0 cap_cmim w=36.5u l=36.5u
Xesdp vpad pad 0 diodevdd_2kv
Xesdn vpad pad 0 diodevss_2kv

* VREF BEHIND THE LADDER
Vref vref 0 {vcm}
Rref vref inn 150k
Xcref inn 0 cap_cmim w=25.8u l=25.8u

* CLOCK AND ENABLE FROM THE LEVEL SHIFTERS
Vclk clocksource 0 pulse(0 {vdd} 3u 5n 5n 995n 2u)
Rclk clocksource clk 10k
Ven enablesource 0 pwl(0 {vdd} 14.2u {vdd} 14.205u 0)
Ren enablesource en 10k

* CALIBRATION SWITCH OPEN, OFFSET TRIM AT CODE 64
Vcal calsource 0 0
Rcal calsource cal 10k
Vcalb calbsource 0 {vdd}
Rcalb calbsource calb 10k
Vtrimhigh trimhigh 0 {vdd}
Ro0 0 ofs0 10k
Ro1 0 ofs1 10k
Ro2 0 ofs2 10k
Ro3 0 ofs3 10k
Ro4 0 ofs4 10k
Ro5 0 ofs5 10k
Ro6 trimhigh ofs6 10k
Rob0 trimhigh ofsb0 10k
Rob1 trimhigh ofsb1 10k
Rob2 trimhigh ofsb2 10k
Rob3 trimhigh ofsb3 10k
Rob4 trimhigh ofsb4 10k
Rob5 trimhigh ofsb5 10k
Rob6 0 ofsb6 10k

* DEVICE UNDER TEST
Xdut vdd vddl 0 pg pad inn clk en cal calb ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6
+ ofsb0 ofsb1 ofsb2 ofsb3 ofsb4 ofsb5 ofsb6 out vref_comparator
Xload load out vddload 0 sg13g2_buf_1

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* Tighten chgtol from its default of 10 fC, which is coarse for the femtofarad latch nodes.
* With the default the delay moves by up to a quarter, and some mismatch samples stop with
* 'timestep too small' at the pad ESD diode while the latch resolves.
.options method=gear reltol=1e-4 chgtol=1e-16

.csparam sweep_low={vcm-20m}
.csparam sweep_high={vcm+20m}
.csparam common={vcm}
.csparam logic_supply={vdd_logic}

.control
set num_threads=1

* PREAMPLIFIER OFFSET
dc Vtest $&sweep_low $&sweep_high 0.2m
let difference = v(xdut.ap) - v(xdut.an)
meas dc balance when difference=0
let preamp_offset_mv = 1000*(balance - common)
echo "preamp_offset_mv = $&preamp_offset_mv"

* TRANSIENT
save v(inn) v(out) i(vdd) i(vddl)
tran 1n 16.95u 0 2n
let half = logic_supply/2

* SUPPLY CURRENT
meas tran idle_vdd avg i(vdd) from=16.5u to=16.95u
meas tran idle_vddl avg i(vddl) from=16.5u to=16.95u
let idle_ua = abs(idle_vdd + idle_vddl)*1e6
meas tran enabled_vdd avg i(vdd) from=2.6u to=2.95u
meas tran enabled_vddl avg i(vddl) from=2.6u to=2.95u
let enabled_ua = abs(enabled_vdd + enabled_vddl)*1e6
echo "idle_ua = $&idle_ua"
echo "enabled_ua = $&enabled_ua"

* DECISIONS AND KICK
let sign = vector(6)
let sign[0] = 1
let sign[1] = -1
let sign[2] = 1
let sign[3] = -1
let sign[4] = 1
let sign[5] = -1
let pass_1mv = 0
let pass_05mv = 0
let kick = 0
let valid = 0
let k = 0
while k lt 6
  let edge = 3e-6 + k*2e-6
  let before_edge = edge - 5e-9
  let kick_end = edge + 200e-9
  let sample_time = edge + 0.9e-6
  let hold_time = edge + 1.9e-6
  let expected = sign[k]

  meas tran settled find v(inn) at=$&before_edge
  meas tran highest max v(inn) from=$&edge to=$&kick_end
  meas tran lowest min v(inn) from=$&edge to=$&kick_end
  let deviation = 1000*max(highest - settled, settled - lowest)
  if deviation gt kick
    let kick = deviation
  end

  meas tran decided find v(out) at=$&sample_time
  meas tran held find v(out) at=$&hold_time
  let right = (expected gt 0 and decided gt half and held gt half) or (expected lt 0 and decided lt half and held lt half)
  if k lt 4
    let pass_1mv = pass_1mv + right
  else
    let pass_05mv = pass_05mv + right
  end

  * The ramp after sample_time makes the crossing exist even for a wrong decision,
  * so the measure never fails and never keeps a stale value.
  let probe = (time gt edge)*(expected*(v(out) - half) + (time gt sample_time)*(time - sample_time)*1e9) - (time le edge)
  meas tran crossing when probe=0 rise=1 from=$&before_edge to=$&hold_time
  if crossing - edge gt valid
    let valid = crossing - edge
  end
  let k = k + 1
end
let kick_mv = kick
let valid_ns = valid*1e9
echo "pass_1mv = $&pass_1mv"
echo "pass_05mv = $&pass_05mv"
echo "kick_mv = $&kick_mv"
echo "valid_ns = $&valid_ns"
.endc

.end
